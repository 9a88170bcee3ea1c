# Integral pump current: 2.5 uA

## 1. Design

The integral pump now sources and sinks 2.5 uA into the same C_I of 8 pF (four cap_mim_m3_1 plates), half its former current. The loop zero moves from about 0.21 MHz to about 0.1 MHz. The bandwidth trim holds a shape of the loop's response, and a larger integral share raises the bandwidth that it settles on, so the integral weight is halved to keep that share near the plan at the slow corner (design review, R9).

The models are binned in width, so every ratio is set by the multiplier of one unit device. The changed devices are listed in the table below.

| Device | Unit | Before | Now | Current |
|---|---|---|---|---|
| xmn_ref | nfet w=1 l=2 on ibias | m=5 | m=5 | 5 uA |
| xmp_ref | pfet w=4 l=2, diode | m=4 | m=4 | 5 uA |
| xmp_ren | enable replica, pfet w=4 l=0.15 | m=1 | m=2 | 5 uA |
| xmp_src | pfet w=4 l=2, up source | m=4 | m=2 | 2.5 uA |
| xmp_nrf | pfet w=4 l=2, feeds xmn_dio | none | m=2 | 2.5 uA |
| xmp_nen | enable replica, pfet w=4 l=0.15 | none | m=1 | 2.5 uA |
| xmn_dio | nfet w=1 l=2, diode | none | m=2 | 2.5 uA |
| xmn_den | enable replica, nfet w=4 l=0.15 | none | m=1 | 2.5 uA |
| xmn_src | nfet w=1 l=2, down source | m=5 on ibias | m=2 on xmn_dio | 2.5 uA |

The up source is half of the pmos reference leg. The down source cannot be 2.5 units of ibias, so it mirrors a local nmos diode of two units, which a two-unit leg of the pmos reference feeds. Both sources run at the current density of their reference, and every reference leg carries a replica of its enable switch at the same current per switch. The supply current of an idle pump is 19.3 uA at tt, the same as at 5 uA within 0.1%, from an operating-point deck with vi held at 0.85 V.

The switch-node buffer, the steering switches, the rail-side enable switches and the preset gate are unchanged. Each buffer tail still carries about 6 uA (six ibias units on the nfet pair, five pmos units at 1.25 uA on the pfet pair), more than twice the 2.5 uA that the buffer carries while one pump is on.

## 2. Results

tb_cp_int.spice was run through scripts/spice.py at each corner (tt 1.80 V 27 C, ss 1.71 V 105 C, ff 1.89 V -40 C) with the schematic netlists of analog/. The table gives the held currents, their mismatch and the static phase of the lock pulses.

| Corner | vctl (V) | iup (uA) | idn (uA) | Mismatch (%) | Static phase (ps) |
|---|---|---|---|---|---|
| tt | 0.5 | 2.467 | 2.433 | 1.38 | 13.2 |
| tt | 0.85 | 2.465 | 2.496 | -1.25 | 2.6 |
| tt | 1.2 | 2.452 | 2.509 | -2.30 | -15.6 |
| ss | 0.5 | 2.436 | 2.407 | 1.20 | 18.0 |
| ss | 0.85 | 2.433 | 2.454 | -0.85 | 1.8 |
| ss | 1.2 | 2.416 | 2.460 | -1.81 | -17.0 |
| ff | 0.5 | 2.441 | 2.400 | 1.73 | 8.8 |
| ff | 0.85 | 2.440 | 2.476 | -1.45 | -1.2 |
| ff | 1.2 | 2.429 | 2.504 | -3.08 | -13.9 |

Mismatch stays between -3.1% and +1.7% over 0.5 to 1.2 V at every corner, against the 10% budget. The held up current falls by 0.8% from vi = 0.5 V to 1.2 V at ss, so the source stays saturated. An operating-point deck with up held on gave the up source 0.46 V from drain to source against a vdsat of 0.15 V at ss and vi = 1.2 V, and the down source 0.48 V against 0.17 V at vi = 0.5 V.

Leakage on vi (-13.3 to 1.8 pA) and preset settling (70 ns at tt, 113 ns at ss, 44 ns at ff) are the same as at 5 uA, because neither depends on the pump current.

The lock-pulse charge did not halve with the current. At vi = 0.5 V it fell with the current and the static phase stayed near its former value, but at vi = 1.2 V it stayed near 0.04 fC, so the static phase there grew from -9.0 to -15.6 ps at tt, from -7.5 to -17.0 ps at ss and from -9.4 to -13.9 ps at ff. Both ends at ss and the 1.2 V end at tt now exceed the pump's 15 ps share of the static phase budget. The cause is given in the note on the integral pump's lock-pulse charge.
