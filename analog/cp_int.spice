* ============================================================================
* cp_int.spice                Integral charge pump with switch-node buffer
* ============================================================================
.subckt cp_int vdd vss up up_b dn dn_b preset vmid ibias vi

* preset inverter
xmpr_p   preset_b preset vdd vdd sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26  ps=2.26
xmpr_n   preset_b preset vss vss sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42

* ----------------------------------------------------------------------------
* current sources
* ----------------------------------------------------------------------------
* ibias is mirrored with the w=1 l=2 unit of the bias diode.
* Ratios are set by multipliers, because the models are binned in width.
xmn_ref  vpb   ibias vss   vss   sky130_fd_pr__nfet_01v8  w=1    l=2    ad=0.29 as=0.29 pd=2.58  ps=2.58  m=5
* Eight pmos units share the 5 uA reference, 0.625 uA a unit, so the
* sources and the buffer tail are whole multiples of it.
xmp_ref  vpb   vpb   pref  vdd   sky130_fd_pr__pfet_01v8  w=4    l=2    ad=1.16 as=1.16 pd=8.58  ps=8.58  m=8
xmp_ren  pref  vss   vdd   vdd   sky130_fd_pr__pfet_01v8  w=4    l=0.15 ad=1.16 as=1.16 pd=8.58  ps=8.58

* nmos reference
* The sink needs 1.875 uA, so it gets its own diode, fed by three pmos
* units. Each leg carries a replica of its enable switch at the source's
* current.
xmp_nrf  vnb   vpb   nref  vdd   sky130_fd_pr__pfet_01v8  w=4    l=2    ad=1.16 as=1.16 pd=8.58  ps=8.58  m=3
xmp_nen  nref  vss   vdd   vdd   sky130_fd_pr__pfet_01v8  w=4    l=0.15 ad=1.16 as=1.16 pd=8.58  ps=8.58
xmn_dio  vnb   vnb   ndio  vss   sky130_fd_pr__nfet_01v8  w=1    l=2    ad=0.29 as=0.29 pd=2.58  ps=2.58  m=3
xmn_den  ndio  vdd   vss   vss   sky130_fd_pr__nfet_01v8  w=4    l=0.15 ad=1.16 as=1.16 pd=8.58  ps=8.58

* Enable switches sit on the rail side, with replicas in the reference legs,
* to keep their junctions off the switch nodes. Sources are long and run at
* the reference's current density (1.875 uA on three units), so they stay
* saturated with vi at 1.2 V on a 1.71 V supply. Three units, not the seven
* of the first cut, keep the integral path's share of the loop small enough
* that the LMS null holds the trimmed bandwidth over the corners and the
* crossings (note "Loop: trimmed bandwidth above 2.4 MHz at ss and -40 C").
xmp_en   psrc  preset vdd  vdd   sky130_fd_pr__pfet_01v8  w=4    l=0.15 ad=1.16 as=1.16 pd=8.58  ps=8.58
xmp_src  sp    vpb   psrc  vdd   sky130_fd_pr__pfet_01v8  w=4    l=2    ad=1.16 as=1.16 pd=8.58  ps=8.58  m=3
xmn_en   nsrc  preset_b vss vss  sky130_fd_pr__nfet_01v8  w=4    l=0.15 ad=1.16 as=1.16 pd=8.58  ps=8.58
xmn_src  sn    vnb   nsrc  vss   sky130_fd_pr__nfet_01v8  w=1    l=2    ad=0.29 as=0.29 pd=2.58  ps=2.58  m=3

* ----------------------------------------------------------------------------
* steering switches
* ----------------------------------------------------------------------------
* Minimum switches keep the channel charge dumped on vi per pulse small.
xmp_up   vi    up_b  sp    vdd   sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42
xmp_upi  vbuf  up    sp    vdd   sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42
xmn_dn   vi    dn    sn    vss   sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42
xmn_dni  vbuf  dn_b  sn    vss   sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42

* ----------------------------------------------------------------------------
* unity-gain buffer
* ----------------------------------------------------------------------------
* Two 5T transconductors share the output: the nmos pair covers the upper
* part of the vi range and the pmos pair the lower part. Wide pairs run in
* weak inversion to overlap the two ranges at ff and -40 C. Each tail
* (about 6 uA) exceeds the 1.875 uA that the buffer carries while only one
* pump is on.
xmb_ntl  bnt   ibias vss   vss   sky130_fd_pr__nfet_01v8  w=1    l=2    ad=0.29 as=0.29 pd=2.58  ps=2.58  m=6
xmb_nip  bnd   vi    bnt   vss   sky130_fd_pr__nfet_01v8  w=20   l=2    ad=5.80 as=5.80 pd=40.58 ps=40.58  m=4
xmb_nin  vbuf  vbuf  bnt   vss   sky130_fd_pr__nfet_01v8  w=20   l=2    ad=5.80 as=5.80 pd=40.58 ps=40.58  m=4
xmb_nl1  bnd   bnd   vdd   vdd   sky130_fd_pr__pfet_01v8  w=4    l=0.5  ad=1.16 as=1.16 pd=8.58  ps=8.58  m=8
xmb_nl2  vbuf  bnd   vdd   vdd   sky130_fd_pr__pfet_01v8  w=4    l=0.5  ad=1.16 as=1.16 pd=8.58  ps=8.58  m=8

xmb_ptl  bpt   vpb   vdd   vdd   sky130_fd_pr__pfet_01v8  w=4    l=2    ad=1.16 as=1.16 pd=8.58  ps=8.58  m=10
xmb_pip  bpd   vi    bpt   vdd   sky130_fd_pr__pfet_01v8  w=40   l=0.5  ad=11.6 as=11.6 pd=80.58 ps=80.58
xmb_pin  vbuf  vbuf  bpt   vdd   sky130_fd_pr__pfet_01v8  w=40   l=0.5  ad=11.6 as=11.6 pd=80.58 ps=80.58
xmb_pl1  bpd   bpd   vss   vss   sky130_fd_pr__nfet_01v8  w=2    l=2    ad=0.58 as=0.58 pd=4.58  ps=4.58
xmb_pl2  vbuf  bpd   vss   vss   sky130_fd_pr__nfet_01v8  w=2    l=2    ad=0.58 as=0.58 pd=4.58  ps=4.58

xc_buf   vbuf  vss               sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7

* ----------------------------------------------------------------------------
* preset switch and integrating capacitor
* ----------------------------------------------------------------------------
* The nmos carries the preset near vmid, where the pmos is off, so it is the
* wider device: about 1 kOhm at ss, well below the 5 kOhm that 8 pF allows.
xmt_n    vi    preset   vmid vss sky130_fd_pr__nfet_01v8  w=8    l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmt_p    vi    preset_b vmid vdd sky130_fd_pr__pfet_01v8  w=4    l=0.15 ad=1.16 as=1.16 pd=8.58  ps=8.58

xc_i0    vi    vss               sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xc_i1    vi    vss               sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xc_i2    vi    vss               sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xc_i3    vi    vss               sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

* wire loads
cw_preset_b preset_b vss 1.0f
cw_vpb      vpb      vss 2.0f
cw_pref     pref     vss 0.5f
cw_vnb      vnb      vss 1.5f
cw_nref     nref     vss 0.5f
cw_ndio     ndio     vss 0.5f
cw_psrc     psrc     vss 0.5f
cw_sp       sp       vss 0.5f
cw_nsrc     nsrc     vss 0.5f
cw_sn       sn       vss 0.5f
cw_vbuf     vbuf     vss 1.5f
cw_bnt      bnt      vss 1.0f
cw_bnd      bnd      vss 0.8f
cw_bpt      bpt      vss 1.0f
cw_bpd      bpd      vss 0.8f
cw_vi       vi       vss 10f
.ends
