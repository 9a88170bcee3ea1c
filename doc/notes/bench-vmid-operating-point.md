# Benches: false operating point with vmid below ground

Once the bias's kick pulled vpg to vss (note "Bias: start-up held at -40 C on 1.71 and 1.80 V"), the pump noise deck of the jitter estimate found an operating point at ss with vmid at -2.26 V and 0.28 A through the source that holds vp. The bias core sat at its working point (vng 0.766 V, vpg 0.608 V, st 16 mV), so only Newton's path had changed. The deck then read R_p as 189 Ohm against 22.96 kOhm in the pump fit, and jitter_n8 at ss came to 38.29 ps, 38.16 ps of it from the pumps (clean-clone CI run of commit 8f33a6c). The same deck with the earlier kick, or with a nodeset on vmid, gives 24.1 kOhm.

## Fix

Every bench deck that holds the bias with en high from the start sets `.nodeset v(vmid)={0.4722*vdd}`. scripts/jitter_pump.py stops when the R_p that it reads from the deck differs from the pump fit's by more than 20%, so a false operating point fails the bench instead of giving a jitter figure. In that CI run the other readings lay within 5.1% of their fits.
