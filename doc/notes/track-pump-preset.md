# Tracking pump: preset to vmid at ss and the load on vmid

The first preset switch was a transmission gate of w=1 regular devices straight to vmid. Near vmid neither device has much overdrive at ss (1.71 V, 105 C), and a pump preset from vt = 1.26 V was still 11.9 mV above vmid 1 us later. From vt = 0.35 V the gate drew enough current to pull vmid down by 0.16 V at tt. With the nfet made lvt and both devices w=2, vt settled within 1 us at every corner, but vmid moved by up to 0.29 V (ff, from vt = 0.35 V). These came from the development form of bench/tb_track_pump.spice with its two preset pumps, before the bench script existed.

Fix. The gate keeps the w=2 lvt nfet and w=2 pfet and reaches vmid through a res_high_po of w=0.69 l=4 (about 3.5 kOhm), which holds the current to about 0.15 mA. vt now comes within 1 mV of vmid in 362 to 795 ns from either end, and vmid moves by 107 to 154 mV (scripts/track_pump_bench.py at tt, ss and ff, commit 15aa621). The integral pump's preset loads vmid at the same time during a band search, so that figure is a property of the integration too.
