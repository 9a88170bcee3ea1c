track_pump steps across vt, preset settling and power, on the real bias
* ============================================================================
* tb_track_pump.spice         Tracking pump steps, preset and power
* ============================================================================
* Parameters from the runner: vt0 to vt4 (start of each step pump's vt, V),
* vt_high and vt_low (start of the two preset pumps, V), cring0 to cring4
* (the ring core's vt capacitance at each position, F).
* Schedule: 8 up pulses of one reference cycle every 40 ns from 100 ns, 8 down
* pulses from 500 ns, one cycle with up and dn both high at 900 ns, preset of
* the first preset pump from 1 us and of the second from 2 us, each for 1 us.

* supplies
vdd    vdd    0  {vdd}
vsup2  vdd2   0  {vdd}
vdrv   vdrv   0  {vdd}

* bias with its enable buffer
ven    en_s   0  {vdd}
ren    en_s   en_a  50
xben   en_a   0 0 vdrv vdrv en  sky130_fd_sc_hd__buf_2
xbias  vdd 0 en ibias vmid  bias
* Newton can end on a false operating point with vmid below ground, so
* vmid is set near its working level for the operating point.
.nodeset v(vmid)={0.4722*vdd}

* ----------------------------------------------------------------------------
* logic levels, 50 Ohm sources with 100 ps edges into buf_2
* ----------------------------------------------------------------------------
vup_s  up_s   0  pwl(0 0
+  100n 0 100.1n {vdd} 120n {vdd} 120.1n 0  140n 0 140.1n {vdd} 160n {vdd} 160.1n 0
+  180n 0 180.1n {vdd} 200n {vdd} 200.1n 0  220n 0 220.1n {vdd} 240n {vdd} 240.1n 0
+  260n 0 260.1n {vdd} 280n {vdd} 280.1n 0  300n 0 300.1n {vdd} 320n {vdd} 320.1n 0
+  340n 0 340.1n {vdd} 360n {vdd} 360.1n 0  380n 0 380.1n {vdd} 400n {vdd} 400.1n 0
+  900n 0 900.1n {vdd} 920n {vdd} 920.1n 0)
rup    up_s   up_a  50
xbup   up_a   0 0 vdrv vdrv track_up  sky130_fd_sc_hd__buf_2

vdn_s  dn_s   0  pwl(0 0
+  500n 0 500.1n {vdd} 520n {vdd} 520.1n 0  540n 0 540.1n {vdd} 560n {vdd} 560.1n 0
+  580n 0 580.1n {vdd} 600n {vdd} 600.1n 0  620n 0 620.1n {vdd} 640n {vdd} 640.1n 0
+  660n 0 660.1n {vdd} 680n {vdd} 680.1n 0  700n 0 700.1n {vdd} 720n {vdd} 720.1n 0
+  740n 0 740.1n {vdd} 760n {vdd} 760.1n 0  780n 0 780.1n {vdd} 800n {vdd} 800.1n 0
+  900n 0 900.1n {vdd} 920n {vdd} 920.1n 0)
rdn    dn_s   dn_a  50
xbdn   dn_a   0 0 vdrv vdrv track_dn  sky130_fd_sc_hd__buf_2

vlo_s  lo_s   0  0
rlo    lo_s   lo_a  50
xblo   lo_a   0 0 vdrv vdrv low  sky130_fd_sc_hd__buf_2

vpa_s  pa_s   0  pwl(0 0 1000n 0 1000.1n {vdd} 2000n {vdd} 2000.1n 0)
rpa    pa_s   pa_a  50
xbpa   pa_a   0 0 vdrv vdrv preset_a  sky130_fd_sc_hd__buf_2

vpb_s  pb_s   0  pwl(0 0 2000n 0 2000.1n {vdd} 3000n {vdd} 3000.1n 0)
rpb    pb_s   pb_a  50
xbpb   pb_a   0 0 vdrv vdrv preset_b  sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
* ring core as the load on vt
* ----------------------------------------------------------------------------
* The pump's next stage is the vt gate of a ring core, band 0, with vi and vp
* at vmid through the loop filter's impedance. The operating-point run holds
* the rings at their operating point, and a ring alone at each position gives
* its vt capacitance. The step run, where seven rings cost nine times the
* pumps alone, replaces them by that capacitance (cring<k>).
vctl   ctl_s    0  {0.4722*vdd}
rctl   ctl_s    ctl_ring  1k
cctl   ctl_ring 0  1p
rlor   lo_s     lo_ring_a 50
xblor  lo_ring_a 0 0 vdrv vdrv lo_ring  sky130_fd_sc_hd__buf_2

.subckt ring_load vdd band ctl vt
xring  vdd 0 ctl ctl vt band band band band p0 p1 p2 p3 p4 p5 p6 p7  ring_core
.ends

* ----------------------------------------------------------------------------
* step pumps across vt, each on its ring load
* ----------------------------------------------------------------------------
* The third pump has its own supply for the power figure.
xp0    vdd  0 track_up track_dn low vmid ibias vt0  track_pump
xp1    vdd  0 track_up track_dn low vmid ibias vt1  track_pump
xp2    vdd2 0 track_up track_dn low vmid ibias vt2  track_pump
xp3    vdd  0 track_up track_dn low vmid ibias vt3  track_pump
xp4    vdd  0 track_up track_dn low vmid ibias vt4  track_pump

* ring cores on vt, operating-point run
xr0    vdd lo_ring ctl_ring vt0  ring_load
xr1    vdd lo_ring ctl_ring vt1  ring_load
xr2    vdd lo_ring ctl_ring vt2  ring_load
xr3    vdd lo_ring ctl_ring vt3  ring_load
xr4    vdd lo_ring ctl_ring vt4  ring_load

* ring cores alone, operating-point run
xq0    vdd lo_ring ctl_ring vq0  ring_load
xq1    vdd lo_ring ctl_ring vq1  ring_load
xq2    vdd lo_ring ctl_ring vq2  ring_load
xq3    vdd lo_ring ctl_ring vq3  ring_load
xq4    vdd lo_ring ctl_ring vq4  ring_load

* their vt capacitance, step run
cr0    vt0  0  {cring0}
cr1    vt1  0  {cring1}
cr2    vt2  0  {cring2}
cr3    vt3  0  {cring3}
cr4    vt4  0  {cring4}

* ----------------------------------------------------------------------------
* preset pumps from the ends of vt
* ----------------------------------------------------------------------------
xpa    vdd  0 low low preset_a vmid ibias vta  track_pump
xpb    vdd  0 low low preset_b vmid ibias vtb  track_pump
xra    vdd lo_ring ctl_ring vta  ring_load
xrb    vdd lo_ring ctl_ring vtb  ring_load
cra    vta  0  {cring4}
crb    vtb  0  {cring0}

* pump wire from the pump to the ring core, about 100 um
cw0    vt0  0  10f
cw1    vt1  0  10f
cw2    vt2  0  10f
cw3    vt3  0  10f
cw4    vt4  0  10f
cwa    vta  0  10f
cwb    vtb  0  10f

.ic v(vt0)={vt0} v(vt1)={vt1} v(vt2)={vt2} v(vt3)={vt3} v(vt4)={vt4} v(vta)={vt_high} v(vtb)={vt_low}

.end
