* ============================================================================
* bias.spice                  Beta-multiplier reference and vmid buffer
* ============================================================================
.subckt bias vdd vss en ibias vmid

* enable inverter
xmen_p   en_b  en    vdd   vdd   sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmen_n   en_b  en    vss   vss   sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* beta-multiplier core
* ----------------------------------------------------------------------------
xmp_a    vng   vpg   vdd   vdd   sky130_fd_pr__pfet_01v8  w=4    l=2    ad=1.16 as=1.16 pd=8.58  ps=8.58  m=4
xmp_b    vpg   vpg   vdd   vdd   sky130_fd_pr__pfet_01v8  w=4    l=2    ad=1.16 as=1.16 pd=8.58  ps=8.58  m=4
xmn_a    vng   vng   vss   vss   sky130_fd_pr__nfet_01v8  w=1    l=2    ad=0.29 as=0.29 pd=2.58  ps=2.58  m=4
* Four times xmn_a, so that 10 uA develops about 90 mV on xr_deg.
xmn_b    vpg   vng   deg   vss   sky130_fd_pr__nfet_01v8  w=1    l=2    ad=0.29 as=0.29 pd=2.58  ps=2.58  m=16
* Set for 10 uA at tt, ss and ff, where the positive coefficient of high_po
* cancels the mobility drift of the devices.
xr_deg   deg   vss   vss         sky130_fd_pr__res_high_po  w=0.69 l=18.64

* start-up
* Long device so the start-up leg draws well under 1 uA once the core runs.
xms_pull st    en_b  vdd   vdd   sky130_fd_pr__pfet_01v8  w=0.42 l=16   ad=0.12 as=0.12 pd=1.42  ps=1.42
xms_sens st    vng   vss   vss   sky130_fd_pr__nfet_01v8  w=1    l=1    ad=0.29 as=0.29 pd=2.58  ps=2.58
* The kick pulls the pmos gates to vss, so that the pmos leg conducts and
* lifts vng past the sense device's threshold even at -40 C on 1.71 V.
xms_kick vpg   st    vss   vss   sky130_fd_pr__nfet_01v8  w=1    l=0.5  ad=0.29 as=0.29 pd=2.58  ps=2.58

* power-down clamps
xmd_vpg  vpg   en    vdd   vdd   sky130_fd_pr__pfet_01v8  w=1    l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58
xmd_vng  vng   en_b  vss   vss   sky130_fd_pr__nfet_01v8  w=1    l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58
xmd_st   st    en_b  vss   vss   sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42
xmd_ib   ibias en_b  vss   vss   sky130_fd_pr__nfet_01v8  w=1    l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58
xmd_mid  vmid  en_b  vss   vss   sky130_fd_pr__nfet_01v8  w=1    l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58

* ----------------------------------------------------------------------------
* ibias output
* ----------------------------------------------------------------------------
* Pumps mirror ibias with the w=1 l=2 unit of xmn_ib (same length).
xmp_ib   ibias vpg   vdd   vdd   sky130_fd_pr__pfet_01v8  w=4    l=2    ad=1.16 as=1.16 pd=8.58  ps=8.58  m=4
xmn_ib   ibias ibias vss   vss   sky130_fd_pr__nfet_01v8  w=1    l=2    ad=0.29 as=0.29 pd=2.58  ps=2.58  m=10

* ----------------------------------------------------------------------------
* vmid reference and buffer
* ----------------------------------------------------------------------------
* divider, 0.4722 of the supply
xr_top   vdd   vref  vss         sky130_fd_pr__res_xhigh_po w=0.69 l=57.06
xr_bot   vref  rtail vss         sky130_fd_pr__res_xhigh_po w=0.69 l=51.04
xmd_div  rtail en    vss   vss   sky130_fd_pr__nfet_01v8  w=1    l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58

* symmetrical OTA, output mirrors ten to one
xmo_tail otail vng   vss   vss   sky130_fd_pr__nfet_01v8  w=1    l=2    ad=0.29 as=0.29 pd=2.58  ps=2.58  m=4
xmo_inp  od1   vref  otail vss   sky130_fd_pr__nfet_01v8  w=8    l=1    ad=2.32 as=2.32 pd=16.58 ps=16.58  m=5
xmo_inn  od2   vmid  otail vss   sky130_fd_pr__nfet_01v8  w=8    l=1    ad=2.32 as=2.32 pd=16.58 ps=16.58  m=5
xmo_ld1  od1   od1   vdd   vdd   sky130_fd_pr__pfet_01v8  w=4    l=0.5  ad=1.16 as=1.16 pd=8.58  ps=8.58
xmo_ld2  od2   od2   vdd   vdd   sky130_fd_pr__pfet_01v8  w=4    l=0.5  ad=1.16 as=1.16 pd=8.58  ps=8.58
xmo_src  vmid  od1   vdd   vdd   sky130_fd_pr__pfet_01v8  w=4    l=0.5  ad=1.16 as=1.16 pd=8.58  ps=8.58  m=10
xmo_x    od3   od2   vdd   vdd   sky130_fd_pr__pfet_01v8  w=4    l=0.5  ad=1.16 as=1.16 pd=8.58  ps=8.58
xmo_d3   od3   od3   vss   vss   sky130_fd_pr__nfet_01v8  w=2    l=0.5  ad=0.58 as=0.58 pd=4.58  ps=4.58
xmo_snk  vmid  od3   vss   vss   sky130_fd_pr__nfet_01v8  w=2    l=0.5  ad=0.58 as=0.58 pd=4.58  ps=4.58  m=10

* Decoupling sized to hold vmid within a few mV under a 68 uA, 300 ps pump
* pulse, and to keep the buffer's output pole dominant.
xc_mid   vmid  vss               sky130_fd_pr__cap_mim_m3_1 w=70.56 l=70.56

* wire loads
cw_en_b   en_b   vss  1.0f
cw_vpg    vpg    vss  3.0f
cw_vng    vng    vss  3.0f
cw_deg    deg    vss  1.0f
cw_st     st     vss  0.8f
cw_ibias  ibias  vss  20f
cw_vref   vref   vss  2.0f
cw_rtail  rtail  vss  0.5f
cw_otail  otail  vss  1.0f
cw_od1    od1    vss  2.0f
cw_od2    od2    vss  1.5f
cw_od3    od3    vss  1.5f
cw_vmid   vmid   vss  20f
.ends
