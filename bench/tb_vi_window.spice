vi window comparator thresholds, kick and power on the bias block's vmid
* ============================================================================
* tb_vi_window.spice          Window thresholds, kick on vi and power
* ============================================================================

* supplies
* The comparator sits on its own source so that its power can be read.
vdd      vdd      0  {vdd}
vwin     vdd_win  0  {vdd}

* bias block, enabled through a kit buffer as the logic drives it
ven      en_src   0  {vdd}
ren      en_src   en_drv  50
xbuf_en  en_drv   0 0 vdd vdd en  sky130_fd_sc_hd__buf_2
xbias    vdd 0 en ibias vmid  bias
* ammeter for the current the comparator takes from vmid
vmeter   vmid     vmid_win  0

* reference clock, 50 ohm source with 300 ps edges through a kit buffer
.param period=20n first=2n edge=300p
vclk     clk_src  0  pulse(0 {vdd} {first-edge/2} {edge} {edge} {period/2-edge} {period})
rclk     clk_src  clk_drv  50
xbuf_clk clk_drv  0 0 vdd vdd clk  sky130_fd_sc_hd__buf_2

* vi on the loop filter capacitor, set as an offset from vmid
* The integral pump drives vi from a high impedance, so 1 MOhm to the source
* leaves every kick of the comparator on C_I for the whole run.
.param offset=0
emid     mid_copy 0  vmid 0  1
voffset  vi_src   mid_copy  {offset}
rvi      vi_src   vi  1meg
cvi      vi       0  7.9p

* block under test and the logic's inputs
xdut     vdd_win 0 clk vi vmid_win vi_high vi_low  vi_window
xload_h  vi_high  0 0 vdd vdd high_ld  sky130_fd_sc_hd__buf_2
xload_l  vi_low   0 0 vdd vdd low_ld   sky130_fd_sc_hd__buf_2

* wire loads
cw_clk     clk      0  5f
cw_vi_high vi_high  0  5f
cw_vi_low  vi_low   0  5f
cw_high_ld high_ld  0  1f
cw_low_ld  low_ld   0  1f
cw_vmid    vmid     0  5f

* two decisions, the second read 13 ns after its edge
.tran 10p 36n 0 50p

.control
set num_threads=1

* ----------------------------------------------------------------------------
* power and kick with vi at vmid, four cycles
* ----------------------------------------------------------------------------
alterparam offset = 0
reset
tran 10p 82n 0 50p
meas tran supply find v(vdd_win) at=1n
let half = supply / 2
set threshold = "$&half"
let power_win = -v(vdd_win) * i(vwin)
let power_mid = v(vmid) * i(vmeter)
meas tran win_power avg power_win from=22n to=82n
meas tran mid_power avg power_mid from=22n to=82n
let power_mw = (win_power + mid_power) * 1e3
set power = "$&power_mw"
meas tran vi_edge find v(vi) at=61.9n
meas tran vi_top max v(vi) from=61.9n to=82n
meas tran vi_bottom min v(vi) from=61.9n to=82n
let kick_mid_mv = (vi_top - vi_edge) * 1e3
if (vi_edge - vi_bottom) gt (vi_top - vi_edge)
  let kick_mid_mv = (vi_edge - vi_bottom) * 1e3
end
set kick_mid = "$&kick_mid_mv"
let inside_high = v(vi_high)[length(v(vi_high)) - 1]
let inside_low = v(vi_low)[length(v(vi_low)) - 1]
if (inside_high gt $threshold) or (inside_low gt $threshold)
  echo "error: window reads vi outside at vi = vmid"
end

* ----------------------------------------------------------------------------
* high threshold
* ----------------------------------------------------------------------------
* Bisection of vi - vmid to 0.3 mV over 160 mV about vmid + 0.15 V, each run
* from the operating point. Vectors do not outlive a run, so the bounds are
* kept as variables.
set bracket = 1
foreach trial 0.07 0.23
  alterparam offset = $trial
  reset
  run
  let probe = v(vi_high)[length(v(vi_high)) - 1]
  if $trial lt 0.15
    if probe gt $threshold
      echo "error: vi_high reads high at vmid + 0.07 V"
      set bracket = 0
    end
  else
    if probe lt $threshold
      echo "error: vi_high reads low at vmid + 0.23 V"
      set bracket = 0
    end
  end
end
set lower = 0.07
set upper = 0.23
let gap = 0.16
while gap gt 0.0003
  let middle = ($lower + $upper) / 2
  set trial = "$&middle"
  alterparam offset = $trial
  reset
  run
  let probe = v(vi_high)[length(v(vi_high)) - 1]
  if probe gt $threshold
    set upper = $trial
  else
    set lower = $trial
  end
  let gap = $upper - $lower
end
meas tran vi_edge find v(vi) at=21.9n
meas tran vi_top max v(vi) from=21.9n to=36n
meas tran vi_bottom min v(vi) from=21.9n to=36n
let kick_high_mv = (vi_top - vi_edge) * 1e3
if (vi_edge - vi_bottom) gt (vi_top - vi_edge)
  let kick_high_mv = (vi_edge - vi_bottom) * 1e3
end
set kick_high = "$&kick_high_mv"
let high_error_mv = (($lower + $upper) / 2 - 0.15) * 1e3
if $bracket eq 1
  print high_error_mv
end

* ----------------------------------------------------------------------------
* low threshold
* ----------------------------------------------------------------------------
set bracket = 1
foreach trial -0.23 -0.07
  alterparam offset = $trial
  reset
  run
  let probe = v(vi_low)[length(v(vi_low)) - 1]
  if $trial lt -0.15
    if probe lt $threshold
      echo "error: vi_low reads low at vmid - 0.23 V"
      set bracket = 0
    end
  else
    if probe gt $threshold
      echo "error: vi_low reads high at vmid - 0.07 V"
      set bracket = 0
    end
  end
end
set lower = -0.23
set upper = -0.07
let gap = 0.16
while gap gt 0.0003
  let middle = ($lower + $upper) / 2
  set trial = "$&middle"
  alterparam offset = $trial
  reset
  run
  let probe = v(vi_low)[length(v(vi_low)) - 1]
  if probe gt $threshold
    set lower = $trial
  else
    set upper = $trial
  end
  let gap = $upper - $lower
end
meas tran vi_edge find v(vi) at=21.9n
meas tran vi_top max v(vi) from=21.9n to=36n
meas tran vi_bottom min v(vi) from=21.9n to=36n
let kick_low_mv = (vi_top - vi_edge) * 1e3
if (vi_edge - vi_bottom) gt (vi_top - vi_edge)
  let kick_low_mv = (vi_edge - vi_bottom) * 1e3
end
set kick_low = "$&kick_low_mv"
let low_error_mv = (($lower + $upper) / 2 + 0.15) * 1e3
if $bracket eq 1
  print low_error_mv
end

* ----------------------------------------------------------------------------
* figures
* ----------------------------------------------------------------------------
let power_mw = $power
let kick_mv = $kick_mid
if $kick_high gt kick_mv
  let kick_mv = $kick_high
end
if $kick_low gt kick_mv
  let kick_mv = $kick_low
end
meas tran vmid_v find v(vmid) at=21.9n
print power_mw kick_mv vmid_v
.endc
.end
