# Calibration correlator without a null

The planned correlator, s (x[j] + g x[j-1]) on the undisplaced edges of the paired modulus dither, has no null at the 2 MHz point. On the loop model with the LMS open, the mean window sum stayed at or above zero from pcode 4 to 31 at nominal Kv_p and at Kv_p x 1.6, for g = 0, 0.5, 1 and 63/32, at N = 8 and 16. A closed LMS with the "slow raises" sign would walk to code 31 and fail. The frequency-dither candidate (M + x[k], balanced 32-cycle sequence, correlated with the step of the period ending at the sampled edge) fared no better: its sum stayed at -20 to -30 of 32 at every code, because the sign follows the dither's own running sum.

The cause is that a late displaced edge pulls the next and the third undisplaced edges early at every code, so both planned terms correlate positively with the sign and a positive weight cannot balance them. The proportional kick decays over one reference period (R_p C_p = 20 ns), and most of the phase correction arrives two and three edges after the displaced one, whatever the gain.

The logic now correlates s (x[j-3] - g x[j]). The dither seven edges back changes sign with the bandwidth: a wide loop has pulled the phase back by then and a narrow one has not. It gives exactly one crossing in all ten cases of the R1 study (N = 8 and 16, Kv_p x 0.6, 1, 1.6, Kv_i x 0.62, 1.4), with the null code times the Kv_p scale between 15 and 17, and the trimmed bandwidth lies between 1.89 and 2.10 MHz. Because the sums are sums of signs, g moves the null in steps: codes 11 to 31 trim to code 16 at nominal gains. The reset value is 8, chosen on the corner fits (note "Loop: trimmed bandwidth above 2.4 MHz at ss and -40 C").

Shown by `python3 model/run_model.py null` and `bandwidth`, model with nominal and scaled gains, no corner fit.
