# Loop bench band search at ff on the extracted ring

The loop bench at ff on the extracted ring core stopped in its ring fit (`signoff sim signoff/belq.toml loop --corner ff`, commit dd2bfb9): band 11 was simulated at 48.5 steps a cycle, under the 50 that the sweep requires, and the sweep refused the point.

A band's run sizes its first time step from a guess of the band's frequency. The guess scaled the highest band measured so far, band 15, by the capacitor plan's ratio, which puts band 11 at half of band 15. On the extracted ring the bands lie closer than the plan: band 11 ran at 750 MHz against 1265 MHz for band 15, a ratio of 1.69 where the plan has 2.0. The plan's own margin of 1.15 did not cover that, and the guess of 727 MHz was low.

Fix. The guess scales the nearest measured band (band 12 at 848 MHz here, which gives 853 MHz for band 11), and of two equally near the lower one (band_guess in the loop bench).
