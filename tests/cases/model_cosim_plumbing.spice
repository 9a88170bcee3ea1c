BELQ logic through d_cosim, register writes to the outputs
* ============================================================================
* model_cosim_plumbing.spice  Register port and outputs of the co-simulated logic
* ============================================================================
* Writes on the rising edges at 90, 110, 130, 150 and 170 ns: MODULUS 6,
* BAND 11 and PCODE 21 with their override bits, CTRL 1 (enable) and
* TARGET 5. The library is built
* with CTRL reset to 0, so the loop stays open until the CTRL write. Every bridge and the
* logic itself are set to 10 ps.
.param tr=100p dly=10p

* reference, reset and port
vref  ref    0  pulse(0 1.8 10n {tr} {tr} 9.9n 20n)
vfb   fb     0  0
vbb   bb     0  0
vhigh vi_high 0  0
vlow  vi_low  0  0
vrst  rst_n  0  pwl(0 0 45n 0 {45n+tr} 1.8)
vwe   we     0  pwl(0 0 80n 0 {80n+tr} 1.8 180n 1.8 {180n+tr} 0)
va3   a3     0  0
va2   a2     0  pwl(0 0 160n 0 {160n+tr} 1.8 180n 1.8 {180n+tr} 0)
va1   a1     0  pwl(0 0 100n 0 {100n+tr} 1.8 140n 1.8 {140n+tr} 0)
va0   a0     0  pwl(0 0 80n 0 {80n+tr} 1.8 100n 1.8 {100n+tr} 0 120n 0 {120n+tr} 1.8 140n 1.8 {140n+tr} 0)
vd7   d7     0  pwl(0 0 100n 0 {100n+tr} 1.8 140n 1.8 {140n+tr} 0)
vd6   d6     0  0
vd5   d5     0  0
vd4   d4     0  pwl(0 0 120n 0 {120n+tr} 1.8 140n 1.8 {140n+tr} 0)
vd3   d3     0  pwl(0 0 100n 0 {100n+tr} 1.8 120n 1.8 {120n+tr} 0)
vd2   d2     0  pwl(0 0 80n 0 {80n+tr} 1.8 100n 1.8 {100n+tr} 0 120n 0 {120n+tr} 1.8 140n 1.8 {140n+tr} 0 160n 0 {160n+tr} 1.8 180n 1.8 {180n+tr} 0)
vd1   d1     0  pwl(0 0 80n 0 {80n+tr} 1.8 120n 1.8 {120n+tr} 0)
vd0   d0     0  pwl(0 0 100n 0 {100n+tr} 1.8 180n 1.8 {180n+tr} 0)

* logic and bridges
abridge_in [vi_high vi_low ref fb bb rst_n we a3 a2 a1 a0 d7 d6 d5 d4 d3 d2 d1 d0]
+ [dhigh dlow dref dfb dbb drst dwe da3 da2 da1 da0 dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0] to_digital
alogic [dhigh dlow dref dfb dbb drst dwe da3 da2 da1 da0 dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0]
+ [dup ddn dtp dlock dloss dm3 dm2 dm1 dm0 db3 db2 db1 db0 dp4 dp3 dp2 dp1 dp0 dpreset dbias dfail] logic
abridge_out [dup ddn dtp dlock dloss dm3 dm2 dm1 dm0 db3 db2 db1 db0 dp4 dp3 dp2 dp1 dp0 dpreset dbias dfail]
+ [track_up track_dn track_preset lock loss mod3 mod2 mod1 mod0 band3 band2 band1 band0
+ pcode4 pcode3 pcode2 pcode1 pcode0 preset bias_en cal_failed] to_analog
.model to_digital adc_bridge(in_low=0.9 in_high=0.9 rise_delay={dly} fall_delay={dly})
.model logic      d_cosim(simulation="./belq_cosim.so" delay={dly})
.model to_analog  dac_bridge(out_low=0 out_high=1.8 t_rise={dly} t_fall={dly})

.tran 10p 240n
.control
set num_threads=1
run
let modulus = (v(mod3)*8 + v(mod2)*4 + v(mod1)*2 + v(mod0))/1.8
let bandv   = (v(band3)*8 + v(band2)*4 + v(band1)*2 + v(band0))/1.8
let code    = (v(pcode4)*16 + v(pcode3)*8 + v(pcode2)*4 + v(pcode1)*2 + v(pcode0))/1.8
foreach t 30n 70n 95n 110n 130n 150n 165n 190n 230n
  meas tran mod_$t    find modulus      at=$t
  meas tran band_$t   find bandv        at=$t
  meas tran pcode_$t  find code         at=$t
  meas tran preset_$t find v(preset)    at=$t
  meas tran bias_$t   find v(bias_en)   at=$t
  meas tran failed_$t find v(cal_failed) at=$t
  meas tran lock_$t   find v(lock)       at=$t
  meas tran loss_$t   find v(loss)       at=$t
  meas tran up_$t     find v(track_up)   at=$t
  meas tran down_$t   find v(track_dn)   at=$t
  meas tran vtpre_$t  find v(track_preset) at=$t
end
meas tran mod_delay    trig v(ref) val=0.9 fall=5 targ v(mod3)   val=0.9 fall=1
meas tran band_delay   trig v(ref) val=0.9 rise=6 targ v(band0)  val=0.9 rise=1
meas tran preset_delay trig v(ref) val=0.9 rise=8 targ v(preset) val=0.9 fall=1
.endc
.end
