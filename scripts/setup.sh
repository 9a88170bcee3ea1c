#!/usr/bin/env bash
# ============================================================================
# setup.sh                    Python and tools that the build needs
# ============================================================================
# usage: scripts/setup.sh BIN [TOOL...]
#
# Links BIN/python3 to the first Python that has every module the build and
# tests import, installing the system's packages where none has them, and
# stops with the name of any TOOL that is not on the PATH. The Makefile puts
# BIN first on the PATH, so signoff's bench commands run on the same Python;
# the pyenv shims would need a HOME, which CI does not give.
set -euo pipefail

bin=${1:?usage: setup.sh BIN [TOOL...]}
shift
packages="make g++ patch python3 python3-numpy python3-pytest python3-matplotlib"
modules="numpy matplotlib pytest klayout.db"

# first Python with every module
find_python() {
  local candidate path
  for candidate in ${PYTHON:-} /usr/bin/python3 python3 ${PYTHON_EXE:-}; do
    path=$(command -v "$candidate" 2>/dev/null) || continue
    [ "$path" = "$bin/python3" ] && continue
    if "$path" -c "import ${modules// /, }" 2>/dev/null; then
      echo "$path"
      return 0
    fi
  done
  return 1
}

install_packages() {
  local apt=(apt-get)
  [ "$(id -u)" = 0 ] || apt=(sudo -n apt-get)
  command -v apt-get >/dev/null || return 1
  export DEBIAN_FRONTEND=noninteractive
  "${apt[@]}" install -y -q --no-install-recommends $packages >&2 \
    || { "${apt[@]}" update -q >&2 && "${apt[@]}" install -y -q --no-install-recommends $packages >&2; }
}

if ! python=$(find_python); then
  echo "setup: no Python with $modules; installing $packages" >&2
  install_packages || { echo "setup: cannot install $packages (apt-get as root or sudo is needed)" >&2; exit 1; }
  python=$(find_python) || { echo "setup: still no Python with $modules after installing $packages" >&2; exit 1; }
fi

# tools that come with the machine
for tool in "$@"; do
  command -v "$tool" >/dev/null || { echo "setup: missing tool: $tool" >&2; exit 1; }
done

mkdir -p "$bin"
ln -sfn "$python" "$bin/python3"
echo "setup: Python $python"
