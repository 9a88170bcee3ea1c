Tracking pump noise into held vt, every input low, and the admittance of vt
* ============================================================================
* tb_noise_track.spice        Tracking pump noise into held vt
* ============================================================================
* Parameters from the runner: vt_hold (vt at the lock point).

* supply and enable
vdd    vdd     0  {vdd}
ven    en      0  dc {vdd} ac 0

* tracking inputs, all low as between pulses in lock
vup    track_up  0  0
vdn    track_dn  0  0
vpre   preset    0  0

* blocks
xbias  vdd 0 en ibias vmid  bias
* Newton can end on a false operating point with vmid below ground, so
* vmid is set near its working level for the operating point.
.nodeset v(vmid)={0.4722*vdd}
xtp    vdd 0 track_up track_dn preset vmid ibias vt  track_pump

* ring core's vt gate, the largest the pump bench reads over vt's range
cring_t  vt  0  0.25p

* AC probe into the vmid divider's tap
* The divider's xhigh_po bodies are silent in .noise, so its path to vt is
* read in an AC run instead.
ivref  0  xbias.vref  dc 0 ac 0

* held vt and its current sensor, 1 V per A
vht    vt        0  dc {vt_hold} ac 0
hvt    vt_sense  0  vht  1

* KLU gives wrong noise results, so the sparse solver is forced.
.options sparse

.control
set num_threads=1
set filetype=ascii

* admittance of vt, for the impedance that turns the noise into a voltage
alter @vht[acmag] = 1
ac dec 8 1e3 4e9
let y_vt = -i(vht)
write track_ac_vt.raw y_vt
destroy all
alter @vht[acmag] = 0
alter @ivref[acmag] = 1
ac dec 8 1e3 4e9
let t_vt = -i(vht)
let t_vref = v(xbias.vref)
write track_ac_vref.raw t_vt t_vref
destroy all
alter @ivref[acmag] = 0

* The enable is the nominal noise input, which sets no output noise.
alter @ven[acmag] = 1
noise v(vt_sense) ven dec 8 1e3 4e9 1
setplot noise1
write track_noise_vt.raw
destroy all
.endc
.end
