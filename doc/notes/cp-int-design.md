# Integral charge pump (cp_int.spice)

## 1. Design

The pump sources and sinks 5 uA into C_I, four cap_mim_m3_1 plates of 31.5 um (8.0 pF at tt) from vi to vss. The sink is five w=1 l=2 units on ibias. The source is a pmos mirror (four w=4 l=2 units) of a local reference leg that carries five ibias units. Both currents are steered by pairs of minimum switches, into vi while up or dn is asserted and otherwise into the buffer output vbuf. The buffer holds vbuf at vi, so the switch nodes do not move when a pulse starts and no charge is shared with vi.

The buffer is a unity-gain follower built from two 5T transconductors on one output. The nfet pair serves the upper part of the vi range and the pfet pair the lower part, because the pfet threshold of about 1 V leaves neither pair working alone from 0.5 to 1.2 V. Each tail carries 6 uA, enough for the 5 uA that the buffer takes while only one pump is on. A 0.5 pF cap_mim_m3_1 on vbuf sets the dominant pole. The output error is within -6 to +4 mV over 0.5 to 1.2 V at every corner.

preset disables both current sources through switches on the rail side of the sources and closes a transmission gate from vi to vmid. Near vmid the pmos of the gate is off, so the nfet is the wider device (w=8). The gate measures 0.65 kOhm at tt and 1.0 kOhm at ss with vi 5 mV from vmid. The rail-side position keeps the enable switches' junctions off the switch nodes, and a replica of the pmos enable switch sits in the pmos reference leg so that the mirror ratio is unchanged.

## 2. Ports

The port order of the subcircuit is as listed.

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.71 to 1.89 V |
| up, up_b | input | up = 1 sources 5 uA into vi (PFD output) |
| dn, dn_b | input | dn = 1 sinks 5 uA from vi (PFD output) |
| preset | input | 1 turns both currents off and connects vi to vmid (driven by buf_2) |
| vmid | input | preset level, from bias |
| ibias | input | bias gate, mirrored with the w=1 l=2 unit |
| vi | output | integral control voltage, 0.5 to 1.2 V |

## 3. Results

tb_cp_int.spice holds vi at vctl through 100 Ohm and drives the pump from 50 Ohm sources with 50 ps edges through sky130_fd_sc_hd__inv_2. The bias block and an idle cp_prop share ibias and vmid. iup and idn are the held currents less the idle current. The net charge is taken over one 20 ns cycle after five cycles in which up and dn are both asserted for 120 ps, and static phase is that charge divided by the mean of iup and idn (positive means net charge into vi). Leakage is the current into vi at the operating point with both pumps idle and preset low. Preset settling is the time for a second pump, released from vi = 1.2 V, to come within 5 mV of vmid. The table gives the schematic results.

| Corner | vctl (V) | iup (uA) | idn (uA) | Mismatch (%) | Static phase (ps) | Leakage (pA) |
|---|---|---|---|---|---|---|
| tt | 0.5 | 4.93 | 4.80 | 2.5 | 13.5 | 1.6 |
| tt | 0.85 | 4.92 | 4.93 | -0.1 | 4.9 | 0.2 |
| tt | 1.2 | 4.90 | 4.95 | -1.0 | -9.0 | -1.2 |
| ss | 0.5 | 4.86 | 4.72 | 3.0 | 18.6 | -10.5 |
| ss | 0.85 | 4.86 | 4.81 | 1.0 | 4.6 | -11.9 |
| ss | 1.2 | 4.82 | 4.81 | 0.3 | -7.5 | -13.3 |
| ff | 0.5 | 4.88 | 4.76 | 2.5 | 9.1 | 1.8 |
| ff | 0.85 | 4.87 | 4.91 | -0.8 | -0.4 | 0.4 |
| ff | 1.2 | 4.85 | 4.97 | -2.4 | -9.4 | -1.0 |

Preset settling from 1.2 V is 70 ns at tt, 113 ns at ss and 44 ns at ff. At ss the larger C_I (about 9 pF) and a vmid excursion of about 0.1 V set the time, not the gate resistance. Leakage of 13 pA at 105 C moves the lock point by about 0.05 ps, which is negligible.

Up/down mismatch stays within 3% over the control range at every corner. Static phase stays within 15 ps except at ss with vi at 0.5 V (18.6 ps). That case is described in cp-int-static-phase.md.

## 4. Running the bench

```
cd /work/main && python3 scripts/spice.py bench/tb_cp_int.spice --corner tt --param vctl=0.85 --workdir /tmp/belq/pump/runs/cpi_tt_0.85
```

vctl must be given. The corners use `--corner ss` and `--corner ff`.

## 5. Device count

The block has 25 MOSFET instances (68 with multipliers counted) and 5 cap_mim_m3_1 instances.
