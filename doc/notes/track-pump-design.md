# Tracking pump (track_pump.spice)

## 1. Design

The pump moves the ring's tracking input vt by one small step for each reference cycle in which track_up or track_dn is asserted. A source of 40 nA and a sink of 40 nA run all the time. Minimum switches steer each into vt while its input is high and otherwise into a dummy node. A 5T follower holds the dummy node at vt, so the switch nodes stay where they are when a pulse starts and no charge is shared with vt. The follower has an lvt nfet pair, so that it still follows at vt = 0.35 V, and lvt pfet loads, so that it reaches the top of the range at ss. With the pump idle its output is within +20 to -12 mV of vt from 0.4 to 1.5 V at tt, ss and ff, and 24 to 39 mV high at 0.3 V, from a development deck that holds vt through a DC sweep. That is close enough, because each switch node carries about 2 fF.

The currents come from one ibias unit (1 uA) into a pmos diode of 25 w=1 l=2 units, so each unit carries 40 nA. The source is one pmos unit. The sink is a w=1 l=4 nfet on its own diode, fed by one more pmos unit, because at l=2 the sink's current rose by 12% over the vt range. The capacitor on vt is ten cap_mim_m3_1 plates of 31.5 um. With the block's wiring they give 20.1 pF at tt, 22.5 pF at ss and 17.8 pF at ff, read from the AC point of the bench's leakage run less the ring's share. MIM is used rather than a MOS capacitor, because a MOS capacitor loses most of its capacitance below threshold at the low end of vt and would make the step uneven there, and because its gate current would add to the leakage. The plates sit in metal above the devices.

The step is set by the ring. Its relative vt gain (1/f) df/dvt peaks about 0.05 V below vmid, with vi at the window's low 3-sigma edge, at 3.1 per volt at tt, 3.0 at ss and 3.3 at ff (bands 0 and 8 of the schematic ring). One pulse may then move vt by at most 0.06 mV, and 40 nA for 20 ns into 20 pF gives about 0.04 mV. The ring's own vt gate adds 0.11 to 0.24 pF over the range.

An idle pump leaks only through the junctions on vt. Each off switch on vt has its gate at least 0.35 V beyond its channel over the whole vt range, and its channel sees only the follower's error. The preset switch is a transmission gate of a w=2 lvt nfet and a w=2 pfet, in series with a res_high_po of about 3.5 kOhm to vmid. Off, both of its gates are also at least 0.35 V beyond the channel. The resistor holds the current drawn from vmid to about 0.15 mA. With both inputs high the two currents meet in vt and cancel to within their mismatch, so the supplies are never shorted.

## 2. Ports

The port order of the subcircuit is as listed.

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.71 to 1.89 V |
| track_up | input | 1 sources 40 nA into vt (buf_2 of the logic) |
| track_dn | input | 1 sinks 40 nA from vt (buf_2 of the logic) |
| preset | input | 1 connects vt to vmid (buf_2 of the logic) |
| vmid | input | preset level, from bias |
| ibias | input | bias gate, mirrored with the w=1 l=2 unit |
| vt | output | tracking control of the ring core, 0.35 V to vdd - 0.45 V |

## 3. Results

bench/tb_track_pump.spice places five pumps with vt starting at 0.35 V, halfway to vmid, vmid, halfway to vdd - 0.45 V and vdd - 0.45 V, on the bias block, driven through buf_2 cells from 50 Ohm sources. Each gets eight up pulses, eight down pulses and one cycle with both inputs high. The step of a position is its burst's move over eight. Two more pumps are preset from the two ends of the range. The leakage run holds every vt through 100 Ohm at 105 C with every input low, with a ring core on each vt at its operating point, and converts the current with the capacitance on vt from an AC point. A ring core alone at each position gives its vt capacitance, which stands in for the ring in the step run. The gain runs take bands 0, 8 and 15 through the vco bench's deck at vt = vmid - 0.075 V and vmid - 0.025 V, with vi = vmid - 0.18 V. step_pct is the largest step times the largest gain, and leak_pct_ms the largest drift times the same gain.

The table gives the figures of `signoff sim signoff/belq.toml track_pump --corner X -j 1 --out build/h/track_pump_X` at each corner, with the ring core extracted from its layout and the other blocks from their schematics (commit a4738ef). cpu_minutes is the bench's own count of its ngspice runs.

| Figure | tt | ss | ff |
|---|---|---|---|
| step_up_min_mv, step_up_max_mv | 0.0363, 0.0402 | 0.0324, 0.0356 | 0.0394, 0.0449 |
| step_dn_min_mv, step_dn_max_mv | 0.0419, 0.0456 | 0.0366, 0.0394 | 0.0475, 0.0517 |
| step_mismatch_pct | 14.7 | 12.3 | 19.0 |
| step_spread_pct | 25.7 | 21.5 | 31.3 |
| gain_per_v | 3.13 | 2.94 | 3.30 |
| step_pct (max 0.02) | 0.0143 | 0.0116 | 0.0171 |
| leak_mv_ms | 0.064 | 0.057 | 0.085 |
| leak_pct_ms (max 0.1) | 0.020 | 0.017 | 0.028 |
| ring_vt_cap_pf (largest) | 0.246 | 0.242 | 0.250 |
| preset_settle_ns (to 1 mV of vmid) | 661 | 988 | 451 |
| vmid_excursion_mv | 133 | 112 | 166 |
| power_mw | 0.0038 | 0.0036 | 0.0040 |
| cpu_minutes | 0.77 | 0.77 | 0.86 |

The same script outside signoff on the schematic ring (commit 1619d54) gave step_pct 0.0143, 0.0117 and 0.0171% and leak_pct_ms 0.020, 0.017 and 0.028 %/ms at tt, ss and ff.

The up step falls by about 10% toward the top of the range and the down step by about 7%, and the down step is up to 19% above the up step at ff. The DC currents move by only 1% (source) and 7% (sink) over the range, so most of this is charge that the steering switches inject, which at 0.8 fC a pulse is no longer small. Both rows keep at least 14% of margin at every corner. The preset takes up to 1 us at ss, so the logic must hold preset that long before the first count of a band search relies on vt. vmid moves by up to 0.17 V meanwhile, as it does for the integral pump's preset.

The step run replaces each ring by its vt capacitance at the operating point, because seven ring cores made the run cost 1.34 CPU minutes at tt against 0.15. The rings in the leakage run are at their DC operating point, not oscillating.

## 4. Running the bench

```
signoff sim signoff/belq.toml track_pump --corner tt -j 1 --out build/h/track_pump_tt
SIGNOFF_CORNER=tt python3 scripts/track_pump_bench.py
```

The second form runs outside signoff on the schematic blocks and writes to build/track_pump_tt.

## 5. Device count

The block has 23 MOSFET instances (47 with multipliers counted), 11 cap_mim_m3_1 instances and one res_high_po.
