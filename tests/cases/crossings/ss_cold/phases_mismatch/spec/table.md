| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| CK rise to DQS rise spacing less a quarter period at 800 MHz, untrimmed, mean and 3 sigma | at least -10, at most 10 | -7.2969 | ps | ss_cold, 3sigma of 3 samples | -7.2969 | 5.6969 | met on the schematic |
| Duty cycle of each of the four outputs at 800 MHz, every mismatch sample | at least 47, at most 53 | 47.6 | % | ss_cold sample 2 | 47.6 | 52.2 | met on the schematic |
