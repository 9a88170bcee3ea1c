# ============================================================================
# belq_logic.sdc              Timing constraints of the loop logic
# ============================================================================
source /opt/signoff/sdc.tcl

# ----------------------------------------------------------------------------
# Clocks
# ----------------------------------------------------------------------------
set ref_period 20.0
set fb_period  4.0

create_clock -name ref_clk -period $ref_period [get_ports ref_clk]

# Timed at 250 MHz, above any band at M = 4.
create_clock -name fb -period $fb_period [get_ports fb]

# ----------------------------------------------------------------------------
# Drivers, loads and derates
# ----------------------------------------------------------------------------
set port_outputs [all_outputs]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]

# Every output drives one sky130_fd_sc_hd__buf_2 in the analog blocks.
set_load 0.005 $port_outputs

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------------------
# Ports, all in the reference domain
# ----------------------------------------------------------------------------
set reference [at_mean_arrival ref_clk]

set_input_delay  {*}$reference -max 6.0 [get_ports {rst_n reg_we reg_addr[*] reg_wdata[*]}]
set_input_delay  {*}$reference -min 0.5 [get_ports {rst_n reg_we reg_addr[*] reg_wdata[*]}]

# The window comparator decides on the rising reference edge and holds its
# flags until the next, where the logic takes them.
set_input_delay  {*}$reference -max 6.0 [get_ports {vi_high vi_low}]
set_input_delay  {*}$reference -min 0.2 [get_ports {vi_high vi_low}]

# bb comes from the bang-bang sampler on the rising reference edge and is
# taken on the falling one.
set_input_delay  {*}$reference -max 2.0 [get_ports bb]
set_input_delay  {*}$reference -min 0.2 [get_ports bb]

set_output_delay {*}$reference -max 6.0 $port_outputs
set_output_delay {*}$reference -min 0.0 $port_outputs

# ----------------------------------------------------------------------------
# Crossings between the reference and feedback domains
# ----------------------------------------------------------------------------
# The two clocks are asynchronous. Every crossing is either a Gray count
# (window counter fb to ref, watchdog's reference count ref to fb) or a
# single bit into two flops, so each path keeps a bound of one feedback
# period, which also bounds the skew between the bits of a Gray count to
# less than one code step. Hold has no meaning across the crossing.
set_max_delay -ignore_clock_latency $fb_period -from [get_clocks fb]      -to [get_clocks ref_clk]
set_max_delay -ignore_clock_latency $fb_period -from [get_clocks ref_clk] -to [get_clocks fb]
set_false_path -hold -from [get_clocks fb]      -to [get_clocks ref_clk]
set_false_path -hold -from [get_clocks ref_clk] -to [get_clocks fb]

# The phase window samples each clock with the other one's delayed edge, so
# its two first flops take a clock edge as data by design. Their outcome is
# the measurement, and the flag is taken half a reference period later.
set_false_path -from [get_ports fb]      -to [get_clocks ref_clk]
set_false_path -from [get_ports ref_clk] -to [get_clocks fb]

# The watchdog's stopped flag reaches preset, pcode, lock, loss_of_lock and the
# tracking pulses without a reference-domain register, because it acts while
# the reference is stopped. No reference edge then times it, so it is a level
# to the analog blocks.
set_false_path -from [get_clocks fb] -to $port_outputs

# rst_n also clears the feedback domain's reset synchronizer, whose release
# is retimed there by two flops. The reference domain times it as usual.
set_false_path -from [get_ports rst_n] -to [get_clocks fb]
