Pump, bias and R_p noise into held vi and vp, and the filter admittances
* ============================================================================
* tb_noise_pump.spice         Pump and bias noise into held vi and vp
* ============================================================================
* Parameters from the runner: vi_hold (the lock vi), vp_hold (vp at rest)
* and pcode.

.csparam v_dd={vdd}

* supply, enable and preset
vdd    vdd     0  {vdd}
ven    en      0  dc {vdd} ac 0
vpre   preset  0  0

* up and dn, idle to start with
vup    up      0  0
vupb   up_b    0  {vdd}
vdn    dn      0  0
vdnb   dn_b    0  {vdd}

* pcode
vc4    pc4     0  {vdd*(floor(pcode/16) - 2*floor(pcode/32))}
vc3    pc3     0  {vdd*(floor(pcode/8)  - 2*floor(pcode/16))}
vc2    pc2     0  {vdd*(floor(pcode/4)  - 2*floor(pcode/8))}
vc1    pc1     0  {vdd*(floor(pcode/2)  - 2*floor(pcode/4))}
vc0    pc0     0  {vdd*(floor(pcode)    - 2*floor(pcode/2))}

* blocks
xbias  vdd 0 en ibias vmid  bias
* Newton can end on a false operating point with vmid below ground, so
* vmid is set near its working level for the operating point.
.nodeset v(vmid)={0.4722*vdd}
xcpi   vdd 0 up up_b dn dn_b preset vmid ibias vi  cp_int
xcpp   vdd 0 up up_b dn dn_b pc4 pc3 pc2 pc1 pc0 ibias vmid vp  cp_prop

* ring gate loads, as in the pump benches
cring_i  vi  0  50f
cring_p  vp  0  50f

* AC probe into the vmid divider's tap
* The divider's xhigh_po bodies are silent in .noise, so its source
* resistance and its path to vi and vp are read in an AC run instead.
ivref  0  xbias.vref  dc 0 ac 0

* held nodes and their current sensors, 1 V per A
vhi    vi        0  dc {vi_hold} ac 0
vhp    vp        0  dc {vp_hold} ac 0
hvi    vi_sense  0  vhi  1
hvp    vp_sense  0  vhp  1

* KLU gives wrong noise results, so the sparse solver is forced.
.options sparse

.control
set num_threads=1
set filetype=ascii

* admittances of vi and vp with the pumps idle, for C_I, C_p and R_p
alter @vhi[acmag] = 1
ac dec 8 1e3 4e9
let y_vi = -i(vhi)
write pump_ac_vi.raw y_vi
destroy all
alter @vhi[acmag] = 0
alter @vhp[acmag] = 1
ac dec 8 1e3 4e9
let y_vp = -i(vhp)
write pump_ac_vp.raw y_vp
destroy all
alter @vhp[acmag] = 0
alter @ivref[acmag] = 1
ac dec 8 1e3 4e9
let t_vi = -i(vhi)
let t_vp = -i(vhp)
let t_vref = v(xbias.vref)
write pump_ac_vref.raw t_vi t_vp t_vref
destroy all
alter @ivref[acmag] = 0

* The enable is the nominal noise input, which sets no output noise.
alter @ven[acmag] = 1

* idle
noise v(vi_sense) ven dec 8 1e3 4e9 1
setplot noise1
write pump_idle_vi.raw
destroy all
noise v(vp_sense) ven dec 8 1e3 4e9 1
setplot noise1
write pump_idle_vp.raw
destroy all

* both pumps on, as during the PFD reset pulse in lock
alter @vup[dc] = $&v_dd
alter @vupb[dc] = 0
alter @vdn[dc] = $&v_dd
alter @vdnb[dc] = 0
noise v(vi_sense) ven dec 8 1e3 4e9 1
setplot noise1
write pump_on_vi.raw
destroy all
noise v(vp_sense) ven dec 8 1e3 4e9 1
setplot noise1
write pump_on_vp.raw
destroy all
.endc
.end
