# Ring impulse sensitivity: warm-up period read too early

With the vt device in the ring core the model bench stopped at ff in the ring's impulse sensitivity run at N = 16 (band 11), with "half-charge kicks miss the phases of their full-charge kicks" (`signoff sim signoff/belq.toml model --corner ff`, main at commit 8cc39fd). The check pairs landed 0.0108 cycles apart against the check's 0.01.

The deck takes the period for its kick schedule from a short warm run, between rises 2 and 5 of the unkicked ring. The ring now settles over about eight cycles from its uic start: its periods at ff were 1190, 1218, 1230, 1236 and 1239 ps before settling at 1241.5 ps, so the warm run read 1229.8 ps. The half-charge kick of each pair, placed one read period after its full-charge partner, then fell 11.7 ps early in the cycle. A rerun of the same deck with the target frequency corrected by hand gave the same miss, because the deck replaces it with the warm run's reading.

The warm run now lasts 18 estimated periods and reads the period between rises 9 and 13. On the same deck at ff the pairs then land 0.0002 and 0.0007 cycles apart, and the warm reading is 804.3 MHz against 806.5 MHz from the settled kick run (commit b099534).
