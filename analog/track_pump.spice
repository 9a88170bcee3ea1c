* ============================================================================
* track_pump.spice            Tracking charge pump onto vt
* ============================================================================
.subckt track_pump vdd vss track_up track_dn preset vmid ibias vt

* input inverters
xmi_up_p up_b     track_up vdd vdd sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmi_up_n up_b     track_up vss vss sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmi_dn_p dn_b     track_dn vdd vdd sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmi_dn_n dn_b     track_dn vss vss sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmi_pr_p preset_b preset   vdd vdd sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmi_pr_n preset_b preset   vss vss sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* references, 40 nA a unit
* ----------------------------------------------------------------------------
* One ibias unit (1 uA) feeds 25 pmos units, so that a pulse moves vt by
* about 0.04 mV on 20 pF. The ring's largest vt gain is about 3.3 per volt
* (ff, vt near vmid - 0.05 V, vi at the window's low edge), which allows
* 0.06 mV. The sink is l=4 because at l=2 its current rose by 12% over the vt
* range.
xmn_ref  vpb   ibias vss   vss   sky130_fd_pr__nfet_01v8  w=1    l=2    ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_dio  vpb   vpb   vdd   vdd   sky130_fd_pr__pfet_01v8  w=1    l=2    ad=0.29 as=0.29 pd=2.58 ps=2.58  m=25
xmp_nrf  vnb   vpb   vdd   vdd   sky130_fd_pr__pfet_01v8  w=1    l=2    ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn_dio  vnb   vnb   vss   vss   sky130_fd_pr__nfet_01v8  w=1    l=4    ad=0.29 as=0.29 pd=2.58 ps=2.58

* ----------------------------------------------------------------------------
* up source and down sink, steered into vt or the dummy node
* ----------------------------------------------------------------------------
* The sources run all the time and are steered by minimum switches. The
* follower holds the dummy node at vt, so the switch nodes do not move when
* a pulse starts or ends and no charge is shared with vt. An off switch on
* vt has its gate at least 0.35 V beyond its channel, so only its junction
* leaks.
xmp_src  sp    vpb      vdd  vdd sky130_fd_pr__pfet_01v8  w=1    l=2    ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_up   vt    up_b     sp   vdd sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmp_upd  vdum  track_up sp   vdd sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

xmn_src  sn    vnb      vss  vss sky130_fd_pr__nfet_01v8  w=1    l=4    ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn_dn   vt    track_dn sn   vss sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmn_dnd  vdum  dn_b     sn   vss sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* dummy node follower
* ----------------------------------------------------------------------------
* A 5T follower with an lvt pair, which still follows at vt = 0.35 V. It
* needs only to come within some tens of mV, because the switch nodes carry
* about 2 fF.
xmb_tl   btail ibias vss   vss   sky130_fd_pr__nfet_01v8     w=1  l=2  ad=0.29 as=0.29 pd=2.58 ps=2.58
xmb_in   bd1   vt    btail vss   sky130_fd_pr__nfet_01v8_lvt w=2  l=1  ad=0.58 as=0.58 pd=4.58 ps=4.58
xmb_fb   vdum  vdum  btail vss   sky130_fd_pr__nfet_01v8_lvt w=2  l=1  ad=0.58 as=0.58 pd=4.58 ps=4.58
xmb_l1   bd1   bd1   vdd   vdd   sky130_fd_pr__pfet_01v8_lvt w=1  l=2  ad=0.29 as=0.29 pd=2.58 ps=2.58
xmb_l2   vdum  bd1   vdd   vdd   sky130_fd_pr__pfet_01v8_lvt w=1  l=2  ad=0.29 as=0.29 pd=2.58 ps=2.58
xc_dum   vdum  vss               sky130_fd_pr__cap_mim_m3_1  w=10 l=10

* ----------------------------------------------------------------------------
* preset switch and capacitor
* ----------------------------------------------------------------------------
* The resistor holds the current drawn from vmid to about 0.15 mA, so vmid
* moves by about 0.13 V at tt when vt is preset from 0.35 V. Off, both gates
* sit at least 0.35 V beyond their channel over the whole vt range, so only
* the junctions on vt leak. The nfet is lvt because a regular w=1 nfet left
* vt 12 mV short of vmid 1 us after a preset from the top at ss.
xmt_n    vt    preset   pm   vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt_p    vt    preset_b pm   vdd sky130_fd_pr__pfet_01v8     w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xr_pre   pm    vmid  vss        sky130_fd_pr__res_high_po w=0.69 l=4

* MIM rather than a MOS capacitor, which loses most of its capacitance below
* threshold at the low end of vt and would make the step uneven.
xc_t0    vt    vss               sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xc_t1    vt    vss               sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xc_t2    vt    vss               sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xc_t3    vt    vss               sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xc_t4    vt    vss               sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xc_t5    vt    vss               sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xc_t6    vt    vss               sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xc_t7    vt    vss               sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xc_t8    vt    vss               sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xc_t9    vt    vss               sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

* wire loads
cw_up_b     up_b     vss 1.0f
cw_dn_b     dn_b     vss 1.0f
cw_preset_b preset_b vss 1.0f
cw_vpb      vpb      vss 2.0f
cw_vnb      vnb      vss 1.5f
cw_sp       sp       vss 0.5f
cw_sn       sn       vss 0.5f
cw_vdum     vdum     vss 1.0f
cw_btail    btail    vss 0.5f
cw_bd1      bd1      vss 0.5f
cw_pm       pm       vss 0.5f
cw_vt       vt       vss 10f
.ends
