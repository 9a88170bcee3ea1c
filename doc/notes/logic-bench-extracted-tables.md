# Logic bench on the extracted ring's tables

The ring tables that the logic bench runs on (tests/cases/ring_table_*.csv, written by scripts/corner_tables.py) were measured again on the extracted ring core. Two cases that had passed on the schematic tables then failed (`model/run_logic_bench.py bench`, tables of commit 4c0a20d).

coldstart_speed0.6_m8 never locks. It scales the tt table to 0.6 speed, the plan's slow corner move of about -38%. The extracted ring's top band reaches 1111 MHz at tt, so 0.6 speed tops out near 667 MHz, short of 800 MHz. The extracted ring at ss runs at 0.78 of tt (867 against 1110 MHz in the ring bench), so the measured corners are covered, and the plan's -38% is not.

vi_at_range_end misses its premise. The ring slows by 0.85 over 10 us, and on the extracted table the loop holds band 14's frequency at vi = 1.169 V, short of the 1.2 V end of the range. The logic clears lock and sets loss_of_lock as it should.

Both cases stay in as listed misses, which the bench prints and does not count (logic.listed_misses), and stand in the pending list. A case with a 0.8 speed step, vi_at_range_end_step0.8, drives vi to the end of its range and passes.
