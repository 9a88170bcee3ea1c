* ============================================================================
* cp_prop.spice               Proportional charge pump with 5-bit DAC
* ============================================================================
.subckt cp_prop vdd vss up up_b dn dn_b pcode4 pcode3 pcode2 pcode1 pcode0 ibias vmid vp

* code inverters
xmi_p4   pcode_b4 pcode4   vdd   vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmi_n4   pcode_b4 pcode4   vss   vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmi_p3   pcode_b3 pcode3   vdd   vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmi_n3   pcode_b3 pcode3   vss   vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmi_p2   pcode_b2 pcode2   vdd   vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmi_n2   pcode_b2 pcode2   vss   vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmi_p1   pcode_b1 pcode1   vdd   vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmi_n1   pcode_b1 pcode1   vss   vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmi_p0   pcode_b0 pcode0   vdd   vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmi_n0   pcode_b0 pcode0   vss   vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* unit references, 2.2 uA a unit
* ----------------------------------------------------------------------------
* ibias is mirrored with the w=1 l=2 unit of the bias diode.
* Ratios are set by multipliers, because the models are binned in width.
xmn_ref  vpb   ibias    vss   vss  sky130_fd_pr__nfet_01v8  w=1     l=2    ad=0.29 as=0.29 pd=2.58 ps=2.58  m=11

* Replicas of five enable units and of the up switch at mid-code density put
* each reference pmos at the drain voltage of the branches.
xmp_ref  pref  vpb      vdd   vdd  sky130_fd_pr__pfet_01v8  w=4     l=2    ad=1.16 as=1.16 pd=8.58 ps=8.58  m=5
xmp_rene psw   vss      pref  vdd  sky130_fd_pr__pfet_01v8  w=0.5   l=0.15 ad=0.14 as=0.14 pd=1.58 ps=1.58  m=5
xmp_rsw  vpb   vss      psw   vdd  sky130_fd_pr__pfet_01v8  w=1.25  l=0.15 ad=0.36 as=0.36 pd=3.08 ps=3.08

xmp_nref nref  vpb      vdd   vdd  sky130_fd_pr__pfet_01v8  w=4     l=2    ad=1.16 as=1.16 pd=8.58 ps=8.58  m=5
xmp_nene nsw   vss      nref  vdd  sky130_fd_pr__pfet_01v8  w=0.5   l=0.15 ad=0.14 as=0.14 pd=1.58 ps=1.58  m=5
xmp_nsw  vnb   vss      nsw   vdd  sky130_fd_pr__pfet_01v8  w=1.25  l=0.15 ad=0.36 as=0.36 pd=3.08 ps=3.08
xmn_dio  vnb   vnb      vss   vss  sky130_fd_pr__nfet_01v8  w=2     l=2    ad=0.58 as=0.58 pd=4.58 ps=4.58  m=5

* ----------------------------------------------------------------------------
* binary-weighted branches
* ----------------------------------------------------------------------------
* bit 4
xmp_s4   pd4   vpb      vdd   vdd  sky130_fd_pr__pfet_01v8  w=4     l=2    ad=1.16 as=1.16 pd=8.58 ps=8.58  m=16
xmp_e4   sp    pcode_b4 pd4   vdd  sky130_fd_pr__pfet_01v8  w=0.5   l=0.15 ad=0.14 as=0.14 pd=1.58 ps=1.58  m=16
xmn_s4   nd4   vnb      vss   vss  sky130_fd_pr__nfet_01v8  w=2     l=2    ad=0.58 as=0.58 pd=4.58 ps=4.58  m=16
xmn_e4   sn    pcode4   nd4   vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  m=16

* bit 3
xmp_s3   pd3   vpb      vdd   vdd  sky130_fd_pr__pfet_01v8  w=4     l=2    ad=1.16 as=1.16 pd=8.58 ps=8.58  m=8
xmp_e3   sp    pcode_b3 pd3   vdd  sky130_fd_pr__pfet_01v8  w=0.5   l=0.15 ad=0.14 as=0.14 pd=1.58 ps=1.58  m=8
xmn_s3   nd3   vnb      vss   vss  sky130_fd_pr__nfet_01v8  w=2     l=2    ad=0.58 as=0.58 pd=4.58 ps=4.58  m=8
xmn_e3   sn    pcode3   nd3   vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  m=8

* bit 2
xmp_s2   pd2   vpb      vdd   vdd  sky130_fd_pr__pfet_01v8  w=4     l=2    ad=1.16 as=1.16 pd=8.58 ps=8.58  m=4
xmp_e2   sp    pcode_b2 pd2   vdd  sky130_fd_pr__pfet_01v8  w=0.5   l=0.15 ad=0.14 as=0.14 pd=1.58 ps=1.58  m=4
xmn_s2   nd2   vnb      vss   vss  sky130_fd_pr__nfet_01v8  w=2     l=2    ad=0.58 as=0.58 pd=4.58 ps=4.58  m=4
xmn_e2   sn    pcode2   nd2   vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  m=4

* bit 1
xmp_s1   pd1   vpb      vdd   vdd  sky130_fd_pr__pfet_01v8  w=4     l=2    ad=1.16 as=1.16 pd=8.58 ps=8.58  m=2
xmp_e1   sp    pcode_b1 pd1   vdd  sky130_fd_pr__pfet_01v8  w=0.5   l=0.15 ad=0.14 as=0.14 pd=1.58 ps=1.58  m=2
xmn_s1   nd1   vnb      vss   vss  sky130_fd_pr__nfet_01v8  w=2     l=2    ad=0.58 as=0.58 pd=4.58 ps=4.58  m=2
xmn_e1   sn    pcode1   nd1   vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  m=2

* bit 0
xmp_s0   pd0   vpb      vdd   vdd  sky130_fd_pr__pfet_01v8  w=4     l=2    ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp_e0   sp    pcode_b0 pd0   vdd  sky130_fd_pr__pfet_01v8  w=0.5   l=0.15 ad=0.14 as=0.14 pd=1.58 ps=1.58
xmn_s0   nd0   vnb      vss   vss  sky130_fd_pr__nfet_01v8  w=2     l=2    ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_e0   sn    pcode0   nd0   vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* steering switches
* ----------------------------------------------------------------------------
* The idle current is dumped into vmid, where vp rests, so the switch nodes
* swing little when a pulse starts.
xmp_up   vp    up_b     sp    vdd  sky130_fd_pr__pfet_01v8  w=4     l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp_upi  vmid  up       sp    vdd  sky130_fd_pr__pfet_01v8  w=4     l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn_dn   vp    dn       sn    vss  sky130_fd_pr__nfet_01v8  w=2     l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_dni  vmid  dn_b     sn    vss  sky130_fd_pr__nfet_01v8  w=2     l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ----------------------------------------------------------------------------
* loop filter
* ----------------------------------------------------------------------------
xr_p     vp    vmid  vss               sky130_fd_pr__res_xhigh_po w=0.69 l=6.34
* C_p returns to vss, so pump charge reaches vmid only through R_p, slowly.
xc_p     vp    vss                     sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* wire loads
cw_pcode_b4 pcode_b4 vss 1.0f
cw_pcode_b3 pcode_b3 vss 1.0f
cw_pcode_b2 pcode_b2 vss 1.0f
cw_pcode_b1 pcode_b1 vss 1.0f
cw_pcode_b0 pcode_b0 vss 1.0f
cw_vpb      vpb      vss 4.0f
cw_pref     pref     vss 0.5f
cw_psw      psw      vss 0.5f
cw_nref     nref     vss 0.5f
cw_nsw      nsw      vss 0.5f
cw_vnb      vnb      vss 3.0f
cw_pd4      pd4      vss 0.8f
cw_pd3      pd3      vss 0.8f
cw_pd2      pd2      vss 0.5f
cw_pd1      pd1      vss 0.5f
cw_pd0      pd0      vss 0.5f
cw_nd4      nd4      vss 0.8f
cw_nd3      nd3      vss 0.8f
cw_nd2      nd2      vss 0.5f
cw_nd1      nd1      vss 0.5f
cw_nd0      nd0      vss 0.5f
cw_sp       sp       vss 2.0f
cw_sn       sn       vss 2.0f
cw_vp       vp       vss 5.0f
.ends
