ring_core device noise with its nodes held at one point of the cycle
* ============================================================================
* tb_noise_ring.spice         Ring device noise at a held bias point
* ============================================================================
* Parameters from the runner: band, vi, vp, vt, the ring node voltages v0 to v7
* and the source rail voltage vrail, taken from the twin ring of
* tb_ring_isf.spice at one point of its cycle.

.param bit3={floor(band/8)}
.param bit2={floor(band/4)-2*floor(band/8)}
.param bit1={floor(band/2)-2*floor(band/4)}
.param bit0={band-2*floor(band/2)}

* supplies and controls
* vi, vp, vt and the band bits are ideal, because their noise is counted with the
* bias and the pumps.
vcore  vdd    0  {vdd}
vvi    vi     0  dc {vi} ac 1
vvp    vp     0  {vp}
vvt    vt     0  {vt}
vb3    band3  0  {bit3*vdd}
vb2    band2  0  {bit2*vdd}
vb1    band1  0  {bit1*vdd}
vb0    band0  0  {bit0*vdd}

* The output buffers are left off: with p0 to p7 held they add only gate
* leakage noise.
xring  vdd 0 vi vp vt band3 band2 band1 band0 p0 p1 p2 p3 p4 p5 p6 p7  ring_core

* held nodes
* With every node held, a device's channel noise flows straight into the
* sources on its drain and source.
vh0    p0            0  {v0}
vh1    p1            0  {v1}
vh2    p2            0  {v2}
vh3    p3            0  {v3}
vh4    p4            0  {v4}
vh5    p5            0  {v5}
vh6    p6            0  {v6}
vh7    p7            0  {v7}
vhr    xring.vsn     0  {vrail}

* current sensors, 1 V per A
hnode  node_sense  0      vh0  1
hrail  rail_sense  0      vhr  1
hrest1 rest1       0      vh1  1
hrest2 rest2       rest1  vh2  1
hrest3 rest3       rest2  vh3  1
hrest4 rest4       rest3  vh4  1
hrest5 rest5       rest4  vh5  1
hrest6 rest6       rest5  vh6  1
hrest7 rest_sense  rest6  vh7  1

* KLU gives wrong noise results, so the sparse solver is forced.
.options sparse

.control
set num_threads=1
set filetype=ascii
noise v(node_sense) vvi dec 6 1e3 3e9 1
setplot noise1
write ring_node.raw
destroy all
noise v(rail_sense) vvi dec 6 1e3 3e9 1
setplot noise1
write ring_rail.raw
destroy all
noise v(rest_sense) vvi dec 6 1e3 3e9 1
setplot noise1
write ring_rest.raw
destroy all
.endc
.end
