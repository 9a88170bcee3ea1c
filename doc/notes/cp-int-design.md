# Integral charge pump (cp_int.spice)

## 1. Design

The pump sources and sinks 2.5 uA into C_I, four cap_mim_m3_1 plates of 31.5 um (8.0 pF at tt) from vi to vss. A local pmos reference leg of four w=4 l=2 units carries five ibias units (5 uA). The source is two of its units. The sink is two w=1 l=2 units on a local nmos diode of two units, which a two-unit leg of the pmos reference feeds, because 2.5 uA is not a whole number of ibias units. Both currents are steered by pairs of minimum switches, into vi while up or dn is asserted and otherwise into the buffer output vbuf. The buffer holds vbuf at vi, so the switch nodes do not move when a pulse starts and no charge is shared with vi.

The buffer is a unity-gain follower built from two 5T transconductors on one output. The nfet pair serves the upper part of the vi range and the pfet pair the lower part, because the pfet threshold of about 1 V leaves neither pair working alone from 0.5 to 1.2 V. Each tail carries about 6 uA, more than twice the 2.5 uA that the buffer takes while only one pump is on. A 0.5 pF cap_mim_m3_1 on vbuf sets the dominant pole. With both pumps idle the output error is within -5.1 to +4.3 mV over 0.5 to 1.2 V at every corner, from an operating-point deck that holds vi.

preset disables both current sources through switches on the rail side of the sources and closes a transmission gate from vi to vmid. Near vmid the pmos of the gate is off, so the nfet is the wider device (w=8). The gate measures 0.65 kOhm at tt and 1.0 kOhm at ss with vi 5 mV from vmid. The rail-side position keeps the enable switches' junctions off the switch nodes, and every reference leg holds a replica of its enable switch at the same current per switch, so that the mirror ratios are unchanged.

## 2. Ports

The port order of the subcircuit is as listed.

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.71 to 1.89 V |
| up, up_b | input | up = 1 sources 2.5 uA into vi (PFD output) |
| dn, dn_b | input | dn = 1 sinks 2.5 uA from vi (PFD output) |
| preset | input | 1 turns both currents off and connects vi to vmid (driven by buf_2) |
| vmid | input | preset level, from bias |
| ibias | input | bias gate, mirrored with the w=1 l=2 unit |
| vi | output | integral control voltage, 0.5 to 1.2 V |

## 3. Results

tb_cp_int.spice holds vi at vctl through 100 Ohm and drives the pump from 50 Ohm sources with 50 ps edges through sky130_fd_sc_hd__inv_2. The bias block and an idle cp_prop share ibias and vmid. iup and idn are the held currents less the idle current. The net charge is taken over one 20 ns cycle after five cycles in which up and dn are both asserted for 120 ps, and static phase is that charge divided by the mean of iup and idn (positive means net charge into vi). Leakage is the current into vi at the operating point with both pumps idle and preset low. Preset settling is the time for a second pump, released from vi = 1.2 V, to come within 5 mV of vmid. The table gives the schematic results, from the bench run through scripts/spice.py at each corner with the netlists of analog/.

| Corner | vctl (V) | iup (uA) | idn (uA) | Mismatch (%) | Static phase (ps) | Leakage (pA) |
|---|---|---|---|---|---|---|
| tt | 0.5 | 2.467 | 2.433 | 1.4 | 13.2 | 1.6 |
| tt | 0.85 | 2.465 | 2.496 | -1.2 | 2.6 | 0.2 |
| tt | 1.2 | 2.452 | 2.509 | -2.3 | -15.6 | -1.2 |
| ss | 0.5 | 2.436 | 2.407 | 1.2 | 18.0 | -10.5 |
| ss | 0.85 | 2.433 | 2.454 | -0.9 | 1.8 | -11.9 |
| ss | 1.2 | 2.416 | 2.460 | -1.8 | -17.0 | -13.3 |
| ff | 0.5 | 2.441 | 2.400 | 1.7 | 8.8 | 1.8 |
| ff | 0.85 | 2.440 | 2.476 | -1.5 | -1.2 | 0.4 |
| ff | 1.2 | 2.429 | 2.504 | -3.1 | -13.9 | -1.0 |

Preset settling from 1.2 V is 70 ns at tt, 113 ns at ss and 44 ns at ff. At ss the larger C_I (about 9 pF) and a vmid excursion of about 0.1 V set the time, not the gate resistance. Leakage of 13 pA at 105 C moves the lock point by about 0.1 ps at 2.5 uA, which is negligible.

Up/down mismatch stays within 3.1% over the control range at every corner. Static phase stays within 15 ps at ff and over the middle of the range, and reaches 18.0 ps at ss with vi at 0.5 V, -17.0 ps at ss with vi at 1.2 V and -15.6 ps at tt with vi at 1.2 V. Those cases are described in the note on the integral pump's lock-pulse charge.

## 4. Running the bench

```
python3 scripts/spice.py bench/tb_cp_int.spice --corner tt --param vctl=0.85 --workdir build/pump/runs/cpi_tt_0.85
```

vctl must be given. The corners use `--corner ss` and `--corner ff`.

## 5. Device count

The block has 29 MOSFET instances (70 with multipliers counted) and 5 cap_mim_m3_1 instances.
