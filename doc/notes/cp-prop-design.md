# Proportional charge pump (cp_prop.spice)

## 1. Design

The pump is a 5-bit current DAC of 2.2 uA units (0 to 68.2 uA, 35.2 uA at pcode 16), steered into vp while up or dn is asserted and into vmid otherwise. vp rests at vmid, so the switch nodes stay within a few hundred mV of their idle level when a pulse starts. R_p is a res_xhigh_po of w=0.69 l=6.34 (20.0 kOhm at tt) from vp to vmid. C_p is a 1 pF cap_mim_m3_1 from vp to vss rather than to vmid, so the pump charge reaches vmid only through R_p, spread over the 20 ns time constant, and vmid does not take the pulse edges.

An ibias mirror of eleven w=1 l=2 units feeds a pmos diode of five units (w=4 l=2), which sets 2.2 uA a unit for the source branches. A second five-unit pmos leg feeds a five-unit nfet diode (w=2 l=2) for the sink branches, so both halves derive from the same pmos reference. Bit k has 2^k units of each, every ratio set by the multiplier (see cp-model-bins.md). Each branch has an enable switch scaled with it, and both reference legs carry replicas of five enable units and of the up switch at mid-code density, so that the reference pmos sees the drain voltage of the branches.

## 2. Ports

The port order of the subcircuit is as listed.

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.71 to 1.89 V |
| up, up_b | input | up = 1 sources the DAC current into vp (PFD output) |
| dn, dn_b | input | dn = 1 sinks the DAC current from vp (PFD output) |
| pcode4 .. pcode0 | input | DAC code, MSB first (driven by buf_2) |
| ibias | input | bias gate, mirrored with the w=1 l=2 unit |
| vmid | input | R_p return and idle current return, from bias |
| vp | output | proportional control voltage, rests at vmid |

## 3. Results

tb_cp_prop.spice holds vp in turn at 0.4722 vdd (the nominal vmid), 0.3 V below it and 0.3 V above it, and reads the held up and dn currents less the R_p current, with R_p measured from the two idle windows. A second pump with vp free on a 50 fF load takes a 1 ns up pulse. Both share the bias block and an idle cp_int. The table gives the schematic results at pcode 16, where vp_lo and vp_hi are the currents 0.3 V below and above vmid.

| Figure | tt | ss | ff |
|---|---|---|---|
| iup_ua | 34.73 | 34.27 | 34.38 |
| idn_ua | 34.93 | 34.29 | 34.78 |
| mismatch_pct | -0.56 | -0.05 | -1.17 |
| iup_ua at vp_lo, vp_hi | 34.76, 34.61 | 34.30, 34.11 | 34.41, 34.27 |
| idn_ua at vp_lo, vp_hi | 34.28, 35.06 | 33.76, 34.38 | 33.98, 35.00 |
| rp_kohm | 19.99 | 22.96 | 16.99 |
| vp_step_mv (1 ns up) | 31.6 | 28.0 | 35.0 |
| vmid_kick_mv (1 ns up) | 3.3 | 3.0 | 3.6 |

The next table gives the end codes on the same bench.

| Figure | tt, pcode 1 | ss, pcode 1 | ff, pcode 1 | tt, pcode 31 | ss, pcode 31 | ff, pcode 31 |
|---|---|---|---|---|---|---|
| iup_ua | 2.18 | 2.16 | 2.15 | 67.17 | 66.25 | 66.51 |
| idn_ua | 2.19 | 2.15 | 2.18 | 67.47 | 66.23 | 67.22 |
| mismatch_pct | -0.63 | 0.20 | -1.22 | -0.44 | 0.03 | -1.06 |
| vp_step_mv | 2.0 | 1.8 | 2.3 | 60.7 | 53.7 | 67.0 |
| vmid_kick_mv | 0.21 | 0.19 | 0.23 | 6.4 | 5.7 | 7.0 |

Every current stays within 2.3% of its value at vmid over the 0.6 V window (the sink at 0.3 V below vmid at ff is the worst case), so the sources remain saturated at every corner. At pcode 0 the held currents read below 0.01 uA at tt. A branch held on for 100 ns pulls vmid down by 51 mV at pcode 16 and 102 mV at pcode 31 at tt (vmid_sag_mv), because the idle sink then draws the whole DAC current from vmid. In lock, up and dn switch together, so the two idle currents leave vmid at the same time and only their difference reaches it. That case was not simulated on this bench.

## 4. Running the bench

```
python3 scripts/spice.py bench/tb_cp_prop.spice --corner tt --param code=16 --workdir build/pump/runs/cpp_tt_16
```

code must be given (0 to 31). The corners use `--corner ss` and `--corner ff`. mismatch_pct is not printed at pcode 0.

## 5. Device count

The block has 42 MOSFET instances (176 with multipliers counted), one res_xhigh_po and one cap_mim_m3_1.
