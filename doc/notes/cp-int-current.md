# Integral pump current: 1.875 uA

## 1. Design

The integral pump sources and sinks 1.875 uA by its ratios into C_I of 8 pF (four cap_mim_m3_1 plates). The bandwidth trim holds a shape of the loop's response, not the bandwidth, so the trimmed bandwidth rises with the integral path's share of the loop (design review, R9). The current is chosen on the model bench fitted at each corner and at the crossings of the supply and temperature ranges, together with the LMS weight g (note "Loop: trimmed bandwidth above 2.4 MHz at ss and -40 C").

The models are binned in width, so every ratio is set by the multiplier of one unit device. Eight pmos units share the 5 uA reference (0.625 uA a unit). The sink has its own nmos diode, fed by three pmos units, so that both sources are three units of the same density. Each reference leg carries one enable switch replica, and the buffer's pmos tail is ten units (6.25 uA), well above the 1.875 uA that the buffer carries while one pump is on.

| Device | Unit | Multiplier | Current |
|---|---|---|---|
| xmn_ref | nfet w=1 l=2 on ibias | 5 | 5 uA |
| xmp_ref | pfet w=4 l=2, diode | 8 | 5 uA |
| xmp_src | pfet w=4 l=2, up source | 3 | 1.875 uA |
| xmp_nrf | pfet w=4 l=2, feeds xmn_dio | 3 | 1.875 uA |
| xmn_dio | nfet w=1 l=2, diode | 3 | 1.875 uA |
| xmn_src | nfet w=1 l=2, down source | 3 | 1.875 uA |
| xmb_ptl | pfet w=4 l=2, buffer tail | 10 | 6.25 uA |

## 2. Choice of the current

The first cut had seven units (4.375 uA). With the capacitors of each corner in the model, it trimmed to 2.61 and 2.56 MHz at ss and 2.81 and 2.62 MHz with ss devices at -40 C on 1.71 V, and four other choices were tried before three units with TARGET at 8; the note on the trimmed bandwidth at ss and -40 C gives them and the figures.

## 3. Results

Held currents from operating points (bench/tb_loop_pumps.spice at pcode 16 through scripts/spice.py with the limits file's corners, schematic, on the circuit of three units). They run 3 to 4% above the ratio's 1.875 uA, because the sources' enable switches carry less current than their replicas in the 5 uA reference leg.

| Corner | vi | Up | Down | Mismatch |
|---|---|---|---|---|
| tt | 0.5 V | 1.949 uA | 1.926 uA | 1.2% |
| tt | 0.85 V | 1.947 uA | 1.985 uA | -1.9% |
| tt | 1.2 V | 1.936 uA | 1.998 uA | -3.2% |
| ss | 0.5 V | 1.936 uA | 1.919 uA | 0.9% |
| ss | 0.85 V | 1.934 uA | 1.963 uA | -1.5% |
| ss | 1.2 V | 1.920 uA | 1.968 uA | -2.5% |
| ff | 0.5 V | 1.932 uA | 1.900 uA | 1.6% |
| ff | 0.85 V | 1.931 uA | 1.974 uA | -2.2% |
| ff | 1.2 V | 1.921 uA | 2.003 uA | -4.2% |

The mismatch stays within 4.2% against the 10% budget. The transient bench (bench/tb_cp_int.spice: lock-pulse charge, leakage, preset settling) was run at 2.5 uA and not again at 1.875 uA. At 2.5 uA the lock-pulse static phase of the pump alone reached -15.6 ps at tt and -17.0 ps at ss at vi = 1.2 V, over its 15 ps share of the static phase budget. The loop's own static phase row is judged on the settling run.
