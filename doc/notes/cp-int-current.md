# Integral pump current: 4.375 uA

## 1. Design

The integral pump sources and sinks 4.375 uA into C_I of 8 pF (four cap_mim_m3_1 plates). The bandwidth trim holds a shape of the loop's response, not the bandwidth, so the trimmed bandwidth rises with the integral path's share of the loop (design review, R9). The current is chosen on the model bench fitted at each corner, with the ring's linearised vi device in place.

The models are binned in width, so every ratio is set by the multiplier of one unit device. Eight pmos units share the 5 uA reference (0.625 uA a unit). The sink has its own nmos diode, fed by seven pmos units, so that both sources are seven units of the same density. Each reference leg carries one enable switch replica, and the buffer's pmos tail is ten units (6.25 uA), above the 4.375 uA that the buffer carries while one pump is on.

| Device | Unit | Multiplier | Current |
|---|---|---|---|
| xmn_ref | nfet w=1 l=2 on ibias | 5 | 5 uA |
| xmp_ref | pfet w=4 l=2, diode | 8 | 5 uA |
| xmp_src | pfet w=4 l=2, up source | 7 | 4.375 uA |
| xmp_nrf | pfet w=4 l=2, feeds xmn_dio | 7 | 4.375 uA |
| xmn_dio | nfet w=1 l=2, diode | 7 | 4.375 uA |
| xmn_src | nfet w=1 l=2, down source | 7 | 4.375 uA |
| xmb_ptl | pfet w=4 l=2, buffer tail | 10 | 6.25 uA |

## 2. Choice of the current

The first repair halved the pump to 2.5 uA. With the ring's vi device on nfet_01v8_lvt (Kv_i/f 0.42 to 0.51 per volt at every corner), the model bench then trimmed ff to 1.51 to 1.60 MHz at N = 16 and 1.54 to 1.65 MHz at N = 8, below the specification's 1.6 MHz. The table gives the trimmed bandwidth at both codes of the final cycle against the integral current, from the model with the gains fitted by the model bench at ss and ff (scripts/model_bench.py, schematic, ring at its R9 commit, 2.5 uA pump fits with only ii changed), and at tt from the vco bench's operating-point gains on the same ring.

| I_i | tt, N = 8 | tt, N = 16 | ss, N = 8 | ss, N = 16 | ff, N = 8 | ff, N = 16 |
|---|---|---|---|---|---|---|
| 2.5 uA | | | 1.93 to 2.09 | 2.02 to 2.18 | 1.55 to 1.65 | 1.52 to 1.61 |
| 3.75 uA | 1.87 to 1.99 | 1.90 to 2.02 | 2.02 to 2.17 | 2.11 to 2.26 | 1.64 to 1.74 | 1.70 to 1.79 |
| 4.375 uA | 1.91 to 2.03 | 1.94 to 2.07 | 2.06 to 2.21 | 2.15 to 2.30 | 1.78 to 1.88 | 1.75 to 1.84 |
| 5 uA | 1.96 to 2.08 | 1.98 to 2.11 | 2.11 to 2.25 | 2.19 to 2.34 | 1.82 to 1.92 | 1.79 to 1.88 |

4.375 uA leaves about 0.15 MHz to the lower limit and 0.10 MHz to the upper one. The weight g moved none of these figures (TARGET 14 to 28 at 5 uA).

## 3. Results

Held currents from operating points (bench/tb_loop_pumps.spice through scripts/belq_bench.py fit_loop_pumps, schematic):

| Corner | vi | Up | Down | Mismatch |
|---|---|---|---|---|
| tt | 0.5 V | 4.372 uA | 4.323 uA | 1.1% |
| tt | 0.85 V | 4.368 uA | 4.449 uA | -1.8% |
| tt | 1.2 V | 4.346 uA | 4.472 uA | -2.9% |
| ss | 0.5 V | 4.318 uA | 4.281 uA | 0.9% |
| ss | 0.85 V | 4.313 uA | 4.368 uA | -1.3% |
| ss | 1.2 V | 4.285 uA | 4.379 uA | -2.2% |
| ff | 0.5 V | 4.326 uA | 4.258 uA | 1.6% |
| ff | 0.85 V | 4.323 uA | 4.418 uA | -2.2% |
| ff | 1.2 V | 4.304 uA | 4.473 uA | -3.9% |

The mismatch stays within 4% against the 10% budget. The transient bench (bench/tb_cp_int.spice: lock-pulse charge, leakage, preset settling) was run at 2.5 uA and not again at 4.375 uA. At 2.5 uA the lock-pulse static phase of the pump alone reached -15.6 ps at tt and -17.0 ps at ss at vi = 1.2 V, over its 15 ps share of the static phase budget. The loop's own static phase row is judged on the settling run.
