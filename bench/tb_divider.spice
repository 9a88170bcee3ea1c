BELQ feedback divider, prescaler and counter from a ring-rate clock
* ============================================================================
* tb_divider.spice            Ratio, duty, delay and power of the divider
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies and parameters
* ----------------------------------------------------------------------------

* fin (Hz), m, m2 and tchange (s) have no defaults, and m2 = m runs without a
* change. The change is armed at tchange and registered on the next falling fb
* edge, half a period from the load, as the logic registers it on the falling
* reference edge. tchange must leave eight fb periods before it.

* The deck starts from zero with uic and ramps the supplies, because the op
* point of the floating dynamic nodes needs gmin stepping.
vdd_bench  vdd      0  pwl(0 0 1n {vdd})
vdd_div    vdd_div  0  pwl(0 0 1n {vdd})

* period on a 1 fs grid to avoid breakpoint collisions in the clock source
.param period  = {1e-15*floor(1e15/fin + 0.5)}
.param m_b3    = {floor(m/8)  - 2*floor(m/16)}
.param m_b2    = {floor(m/4)  - 2*floor(m/8)}
.param m_b1    = {floor(m/2)  - 2*floor(m/4)}
.param m_b0    = {m           - 2*floor(m/2)}
.param m2_b3   = {floor(m2/8) - 2*floor(m2/16)}
.param m2_b2   = {floor(m2/4) - 2*floor(m2/8)}
.param m2_b1   = {floor(m2/2) - 2*floor(m2/4)}
.param m2_b0   = {m2          - 2*floor(m2/2)}
.param tstop   = {tchange + 16*max(m, m2)*period}

* parameter probes for the measurements
vprobe_fin  probe_fin  0  {1/period}
vprobe_m    probe_m    0  {m}
vprobe_m2   probe_m2   0  {m2}
vprobe_tch  probe_tch  0  {tchange}
vprobe_vdd  probe_vdd  0  {vdd}
rprobe_fin  probe_fin  0  1meg
rprobe_m    probe_m    0  1meg
rprobe_m2   probe_m2   0  1meg
rprobe_tch  probe_tch  0  1meg
rprobe_vdd  probe_vdd  0  1meg

* ----------------------------------------------------------------------------
* Ring clock stand-in
* ----------------------------------------------------------------------------

* 50 Ohm source with 60 ps edges into the two-inverter stand-in for outbuf
vclock    clock_source  0  pulse(0 {vdd} {0.25*period} 60p 60p {0.5*period-60p} {period})
rclock    clock_source  clock_in  50
xdrive1   clock_in   0 0 vdd vdd  clock_mid  sky130_fd_sc_hd__inv_2
xdrive2   clock_mid  0 0 vdd vdd  ring_clk   sky130_fd_sc_hd__inv_4

* ----------------------------------------------------------------------------
* Divider
* ----------------------------------------------------------------------------

xprescaler  vdd_div 0 ring_clk q q_b  prescaler
xcounter    vdd_div 0 q mod3 mod2 mod1 mod0 fb  counter

* fb load: PFD, sampler and logic bridge stand-ins
cfb       fb  0  10f
xload1    fb  0 0 vdd vdd  fb_n      sky130_fd_sc_hd__inv_1
xload2    fb  0 0 vdd vdd  fb_spare  sky130_fd_sc_hd__inv_1

* ----------------------------------------------------------------------------
* Modulus register stand-in
* ----------------------------------------------------------------------------

* select bits step from m to m2 at tchange
vsel3   sel3_source  0  pwl(0 {m_b3*vdd} {tchange} {m_b3*vdd} {tchange+100p} {m2_b3*vdd})
vsel2   sel2_source  0  pwl(0 {m_b2*vdd} {tchange} {m_b2*vdd} {tchange+100p} {m2_b2*vdd})
vsel1   sel1_source  0  pwl(0 {m_b1*vdd} {tchange} {m_b1*vdd} {tchange+100p} {m2_b1*vdd})
vsel0   sel0_source  0  pwl(0 {m_b0*vdd} {tchange} {m_b0*vdd} {tchange+100p} {m2_b0*vdd})
vselm   selm_source  0  pwl(0 0 {tchange} 0 {tchange+100p} {vdd})
rsel3   sel3_source  sel3  50
rsel2   sel2_source  sel2  50
rsel1   sel1_source  sel1  50
rsel0   sel0_source  sel0  50
rselm   selm_source  selm  50

* registered on the falling fb edge, then buffered as in the loop
xreg3   fb_n sel3 0 0 vdd vdd  code3   sky130_fd_sc_hd__dfxtp_1
xreg2   fb_n sel2 0 0 vdd vdd  code2   sky130_fd_sc_hd__dfxtp_1
xreg1   fb_n sel1 0 0 vdd vdd  code1   sky130_fd_sc_hd__dfxtp_1
xreg0   fb_n sel0 0 0 vdd vdd  code0   sky130_fd_sc_hd__dfxtp_1
xregm   fb_n selm 0 0 vdd vdd  codem   sky130_fd_sc_hd__dfxtp_1
xbuf3   code3  0 0 vdd vdd  mod3    sky130_fd_sc_hd__buf_2
xbuf2   code2  0 0 vdd vdd  mod2    sky130_fd_sc_hd__buf_2
xbuf1   code1  0 0 vdd vdd  mod1    sky130_fd_sc_hd__buf_2
xbuf0   code0  0 0 vdd vdd  mod0    sky130_fd_sc_hd__buf_2
xbufm   codem  0 0 vdd vdd  changed sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
* Analysis and figures
* ----------------------------------------------------------------------------

* 50 steps an input cycle
.tran {period/50} {tstop} 0 {period/50} uic

.control
set num_threads=1
run

let fin     = vecmax(v(probe_fin))
let m       = vecmax(v(probe_m))
let m2      = vecmax(v(probe_m2))
let tchange = vecmax(v(probe_tch))
let vsupply = vecmax(v(probe_vdd))
let half    = vsupply/2
let cycle   = 1/fin

* steady ratio over fb rises 4 to 8
let t_first = -1
let t_last  = -1
meas tran t_first when v(fb)=$&half rise=4 > /dev/null
meas tran t_last  when v(fb)=$&half rise=8 > /dev/null
let ratio       = (t_last - t_first)*fin/4
let count_error = floor(ratio - 2*m + 0.5)

* duty and power over the same window
let fb_mean = -1
let i_mean  = 1
meas tran fb_mean avg v(fb)          from=$&t_first to=$&t_last > /dev/null
meas tran i_mean  avg i(vdd_div)     from=$&t_first to=$&t_last > /dev/null
let fb_high_pct = 100*fb_mean/vsupply
let power_mw    = -1000*i_mean*vsupply

* feedback delay from the ring clock edge that ends the count
let q_window   = t_last - 2*cycle
let t_q        = -1
meas tran t_q   when v(q)=$&half rise=1 td=$&q_window > /dev/null
let clk_window = t_q - cycle
let t_clock    = -1
meas tran t_clock when v(ring_clk)=$&half rise=1 td=$&clk_window > /dev/null
let fb_delay_ps        = 1e12*(t_last - t_clock)
let prescaler_delay_ps = 1e12*(t_q - t_clock)
let counter_delay_ps   = 1e12*(t_last - t_q)

* modulus change: the period in which mod changes, the next one, then steady
let t_change = -1
meas tran t_change when v(changed)=$&half rise=1 td=$&tchange > /dev/null
let prev_window = t_change - 2*m*cycle + 0.5*cycle
let t_prev  = -1
let t_next1 = -1
let t_next2 = -1
let t_next4 = -1
meas tran t_prev  when v(fb)=$&half rise=1 td=$&prev_window > /dev/null
meas tran t_next1 when v(fb)=$&half rise=1 td=$&t_change    > /dev/null
meas tran t_next2 when v(fb)=$&half rise=2 td=$&t_change    > /dev/null
meas tran t_next4 when v(fb)=$&half rise=4 td=$&t_change    > /dev/null
let period_at_change    = (t_next1 - t_prev)*fin
let period_after_change = (t_next2 - t_next1)*fin
let error_at_change     = floor(period_at_change - 2*m + 0.5)
let error_after_change  = floor(period_after_change - 2*m2 + 0.5)
let ratio_changed       = (t_next4 - t_next2)*fin/2
let count_error_changed = floor(ratio_changed - 2*m2 + 0.5)
let change_lead_ns      = 1e9*(t_next1 - t_change)
let change_lag_ns       = 1e9*(t_change - t_prev)

* guards: a missing crossing keeps the -1 preset
if t_first < 0 | t_last < 0 | t_q < 0 | t_clock < 0 | fb_mean < 0 | i_mean > 0
  echo "error: steady-state crossing missing"
end
if t_change < 0 | t_prev < 0 | t_next1 < 0 | t_next2 < 0 | t_next4 < 0
  echo "error: modulus change crossing missing"
end
if t_change < t_last
  echo "error: tchange falls inside the steady-state window"
end

echo "ratio = $&ratio"
echo "count_error = $&count_error"
echo "fb_high_pct = $&fb_high_pct"
echo "fb_delay_ps = $&fb_delay_ps"
echo "prescaler_delay_ps = $&prescaler_delay_ps"
echo "counter_delay_ps = $&counter_delay_ps"
echo "power_mw = $&power_mw"
echo "period_at_change = $&period_at_change"
echo "error_at_change = $&error_at_change"
echo "period_after_change = $&period_after_change"
echo "error_after_change = $&error_after_change"
echo "ratio_changed = $&ratio_changed"
echo "count_error_changed = $&count_error_changed"
echo "change_lag_ns = $&change_lag_ns"
echo "change_lead_ns = $&change_lead_ns"
.endc

.end
