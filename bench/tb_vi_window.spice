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
* Newton can end on a false operating point with vmid below ground, so
* vmid is set near its working level for the operating point.
.nodeset v(vmid)={0.4722*vdd}
* ammeter for the current the comparator takes from vmid
vmeter   vmid     vmid_win  0

* reference clock, 50 ohm source with 300 ps edges through a kit buffer
.param period=20n first=1n edge=300p
vclk     clk_src  0  pulse(0 {vdd} {first-edge/2} {edge} {edge} {period/2-edge} {period})
rclk     clk_src  clk_drv  50
xbuf_clk clk_drv  0 0 vdd vdd clk  sky130_fd_sc_hd__buf_2

* vi on the loop filter capacitor, set as an offset from vmid
* The integral pump drives vi from a high impedance, so 1 MOhm to the source
* leaves every kick of the comparator on C_I for the whole run.
emid     mid_copy 0  vmid 0  1
voffset  vi_src   mid_copy  dc 0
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

* operating point straight by gmin stepping
* The string's first Newton step overflows the kit resistor's expression in
* some mismatch samples, and ngspice's error voids the run.
.option noopiter

* two decisions, the second read 6 ns after its edge
.tran 10p 27n 0 100p

.control
set num_threads=1

* ----------------------------------------------------------------------------
* power and kick with vi at vmid, three cycles
* ----------------------------------------------------------------------------
tran 10p 61n 0 50p
meas tran supply find v(vdd_win) at=0.5n
let half = supply / 2
set threshold = "$&half"
let power_win = -v(vdd_win) * i(vwin)
let power_mid = v(vmid) * i(vmeter)
meas tran win_power avg power_win from=21n to=61n
meas tran mid_power avg power_mid from=21n to=61n
let power_mw = (win_power + mid_power) * 1e3
set power = "$&power_mw"
meas tran vi_edge find v(vi) at=40.9n
meas tran vi_top max v(vi) from=40.9n to=61n
meas tran vi_bottom min v(vi) from=40.9n to=61n
let kick_mv = (vi_top - vi_edge) * 1e3
if (vi_edge - vi_bottom) gt (vi_top - vi_edge)
  let kick_mv = (vi_edge - vi_bottom) * 1e3
end
set kick = "$&kick_mv"
let inside_high = v(vi_high)[length(v(vi_high)) - 1]
let inside_low = v(vi_low)[length(v(vi_low)) - 1]
set inside = 1
if (inside_high gt $threshold) or (inside_low gt $threshold)
  echo "error: window reads vi outside at vi = vmid"
  set inside = 0
end

* ----------------------------------------------------------------------------
* thresholds
* ----------------------------------------------------------------------------
* Bisection of vi - vmid to 0.3 mV over 160 mV about each intended
* threshold, every run from the operating point. alter keeps the circuit,
* and with it the sample's mismatch, and avoids a reload a run. Vectors do
* not outlive a run, so the bounds are kept as variables. A search that
* stays at an end of its range has no crossing and prints no figure.
* side is 1 for the high threshold and -1 for the low one
foreach side 1 -1
  if $side gt 0
    set lower = 0.07
    set upper = 0.23
    set intended = 0.15
  else
    set lower = -0.23
    set upper = -0.07
    set intended = -0.15
  end
  let gap = $upper - $lower
  while gap gt 0.0003
    let middle = ($lower + $upper) / 2
    set trial = "$&middle"
    alter voffset dc = $trial
    run
    if $side gt 0
      let probe = v(vi_high)[length(v(vi_high)) - 1]
      let above = probe gt $threshold
    else
      let probe = v(vi_low)[length(v(vi_low)) - 1]
      let above = probe lt $threshold
    end
    if above
      set upper = $trial
    else
      set lower = $trial
    end

    * kick on vi over the second decision, at the trial nearest the threshold
    meas tran vi_edge find v(vi) at=20.9n
    meas tran vi_top max v(vi) from=20.9n to=27n
    meas tran vi_bottom min v(vi) from=20.9n to=27n
    let kick_now = (vi_top - vi_edge) * 1e3
    if (vi_edge - vi_bottom) gt (vi_top - vi_edge)
      let kick_now = (vi_edge - vi_bottom) * 1e3
    end
    if kick_now gt $kick
      set kick = "$&kick_now"
    end
    let gap = $upper - $lower
  end
  let found = ($lower + $upper) / 2
  let margin = 0.0006
  if (found lt ($intended - 0.08 + margin)) or (found gt ($intended + 0.08 - margin))
    echo "error: no threshold between vmid + $intended -/+ 80 mV"
  else
    if $side gt 0
      let high_error_mv = (found - $intended) * 1e3
      print high_error_mv
    else
      let low_error_mv = (found - $intended) * 1e3
      print low_error_mv
    end
  end
end

* ----------------------------------------------------------------------------
* figures
* ----------------------------------------------------------------------------
* A window that reads vmid as outside prints neither figure.
if $inside eq 1
  let power_mw = $power
  let kick_mv = $kick
  print power_mw kick_mv
end
.endc
.end
