BELQ loop operating point at the preset codes
* ============================================================================
* tb_loop_op.spice            Operating point that starts the loop runs
* ============================================================================
* The logic's outputs are held at their preset levels by the runner, and vi
* is held at its preset by an initial condition.

.control
set num_threads=1
op
print all
.endc
.end
