# Ring core: shape of the integral tuning curve

The ring is starved from a shared source rail by three nmos devices in parallel: one with its gate at vdd, one on vi and a smaller one on vp. The regular nfet_01v8 has a threshold near 0.65 V at tt, so the vi device barely conducts at vi = 0.5 V and the tuning curve is convex. Between 0.5 and 0.85 V a band moves by about 9%, between 0.85 and 1.2 V by about 20%, and the gain at the 0.85 V preset is 0.5 to 0.7 f per volt (about 500 MHz/V near 800 MHz at tt) against the 0.38 f per volt of the loop plan. A smaller vi device lowers the gain at the preset only together with the whole tuning span, and the span has to stay above 25% a band at ff, so the gain at the preset was left high. The proportional gain is on target (about 200 MHz/V at tt) because vp rests at 0.85 V and its device is sized for that point.

A flatter curve would need the vi device to conduct from 0.5 V, which takes nfet_01v8_lvt or a level shift. The low-threshold device is kept out of the ring because the slow corner reaches 800 MHz without it, and a level shift would add a bias branch and its noise to the control path. The loop model takes the measured curve from vco_sweep.py, so the higher integral gain moves the loop zero rather than the trimmed bandwidth.
