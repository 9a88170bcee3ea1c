#!/usr/bin/env bash
# ============================================================================
# signoff_all.sh              Every configuration's signoff run at once
# ============================================================================
# usage: scripts/signoff_all.sh LOGDIR CONFIG...
#
# Each configuration runs into its own log. While they run, the newest line
# of each log is shown once a minute, so that a long run shows which bench
# and corner it is on. The logs are then printed in turn, and the exit code
# is non-zero when any run's was.
set -uo pipefail

logs=${1:?usage: signoff_all.sh LOGDIR CONFIG...}
shift
command -v signoff >/dev/null || { echo "missing tool: signoff (the sign-off command of the design machine)" >&2; exit 1; }
mkdir -p "$logs"

declare -A pids
for config in "$@"; do
  name=$(basename "$config" .toml)
  rm -f "$logs/$name.status"
  ( signoff run "$config" > "$logs/$name.log" 2>&1; echo $? > "$logs/$name.status" ) &
  pids[$name]=$!
  echo "signoff run $config started, log $logs/$name.log"
done

# progress
started=$SECONDS
while true; do
  running=()
  for name in "${!pids[@]}"; do
    [ -f "$logs/$name.status" ] || running+=("$name")
  done
  [ ${#running[@]} -eq 0 ] && break
  sleep 60
  for name in "${running[@]}"; do
    [ -f "$logs/$name.status" ] && continue
    last=$(grep -v '^\s*$' "$logs/$name.log" 2>/dev/null | tail -n 1 | cut -c1-110)
    printf '%4d min  %-10s %s\n' $(( (SECONDS - started) / 60 )) "$name" "${last:-(no output yet)}"
  done
done
wait

status=0
for config in "$@"; do
  name=$(basename "$config" .toml)
  echo "=== signoff run $config"
  cat "$logs/$name.log"
  [ "$(cat "$logs/$name.status" 2>/dev/null)" = 0 ] || status=1
done
exit $status
