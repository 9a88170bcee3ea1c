# Loop bench script without its entry point

After the loop bench was split into modules by step (commit dd65ae6), `signoff sim signoff/belq.toml loop --corner tt` ended within seconds and left every loop row unmeasured, with the message that the bench's command never read $SIGNOFF_NETLIST. The command had printed nothing and exited with status 0.

Cause. The split left scripts/belq_bench.py without its `if __name__ == "__main__"` call, so Python defined the functions and returned without running the bench. A command that prints no figure and exits 0 is not a failure to the script itself, and only signoff's check on the netlist caught it.

Fix. The call is back, and the bench's tests run the script as a command: an unknown bench name must exit with argparse's status 2, and `--help` must list both benches.
