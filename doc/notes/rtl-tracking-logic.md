# Tracking logic and the TRACK register

belq_track holds vi inside its window after lock by pulsing the tracking pump, which moves vt and with it the ring. It runs on the reference clock beside the sequencer and is placed in belq_logic. The vi window's two flags are taken on every rising reference edge. A pulse is one reference cycle wide. track_up is given when vi_high was set in each of the last 8 samples and vi_low in none of them, and track_dn is given in the same way for vi_low. A sample with both flags set counts for neither side, so the two pulses can never come together. At most one pulse is given in 16 reference cycles, and the history of 8 samples starts again after every pulse, so that the loop has taken up one pulse before the next is decided. Pulses run only with the sequencer's lock, TRACK.enable and a running reference, which keeps them out of band search and calibration, whose tables are taken at vt = vmid.

The reference can stop inside a pulse, and no edge then ends it. The watchdog's stopped flag gates both pulse outputs without a reference-domain register, as it already gates lock and preset. A pulse decided on the last cycle before a stop starts on the first edge after the reference returns and is cut whole by the flag. The count is therefore taken on the edge that ends a pulse and is held while the flag's first synchronized sample is set, so that such a pulse is not counted.

track_preset holds vt at vmid while the sequencer is idle, waits for the bias or searches the band. It is asserted again only when the sequence enters band search. A re-entry at loop settling after a lost reference with relock clear keeps vt, because the band kept from the last search needs the drift that vt holds (design review R27).

The net count of pulses (up less down) is a signed 12-bit number that saturates at 2047 and -2048 and is cleared by track_preset. track_limit is set when vi stays outside the window on one side for 4096 consecutive reference cycles while pulses run, which means the pump has reached an end of vt's range or cannot keep up with the drift. It is sticky and is cleared by writing 1 to its STATUS bit.

## Ports

The logic gains the ports below. Every one is synchronous to the reference, and the three outputs reach the pump through buf_2 cells.

| Port | Direction | Function |
|---|---|---|
| vi_high, vi_low | input | window flags, decided on the rising reference edge and held until the next |
| track_up, track_dn | output | one reference cycle of pump current, active high |
| track_preset | output | vt held at vmid, active high |
| reg_addr[3:0] | input | register address, widened from 3 bits |

## Registers

The register address is 4 bits wide. Addresses 0 to 6 keep their registers, and every address with no register reads 0 and ignores a write. No write moves vt or the count. The new fields are listed below.

| Register | Address | Bits | Access | Reset | Function |
|---|---|---|---|---|---|
| STATUS | 5 | 5 | read, write 1 to clear | 0 | track_limit |
| TRACK | 7 | 0 | read and write | 1 | tracking enable |
| TRACK | 7 | 1 | read only | 0 | track_limit |
| TRACK | 7 | 7:4 | read only | 0 | count bits 11:8 |
| TRACK_COUNT | 8 | 7:0 | read only | 0 | count bits 7:0 |

The two count registers are read in two accesses, and a pulse can fall between them. A reading that must be exact is taken twice until TRACK repeats.

## Implementation

The table compares the logic before and after the tracking. Synthesis is `make synth` (Yosys at tt), and the routed figures come from `signoff sim signoff/belq.toml flow -j 1 --out build/h/flow` at commit cebe389, against the clean-clone CI run of commit a54bc3d that the "BELQ quadrature clock PLL datasheet" gives in its section "Logic implementation".

| Figure | Before | With tracking |
|---|---|---|
| Synthesised cells | 1913 (commit b2c5532) | 2119 |
| Synthesised area | 16641 um2 (commit b2c5532) | 18864 um2 |
| Routed cells, without tap and fill cells | 2221 | 2588 |
| Routed cell area | 21638 um2 | 25326 um2 |
| Die area | 54927 um2 | 62926 um2 |
| Setup and hold slack, slow corner | 0.044 ns, 0.238 ns | 0.064 ns, 0.229 ns |
| Setup and hold slack, fast corner | 2.825 ns, 0.123 ns | 2.813 ns, 0.117 ns |
| Detailed router violations | 0 | 0 |
| Power in lock, slow and fast corners | 2.11 mW, 3.04 mW | 2.10 mW, 3.02 mW |
| Flow CPU time | 6.14 min | 8.47 min |

The flow's CPU time was taken on a host shared with other runs, and the CI figure on a host of its own, so the two are not a like comparison. The first form of the tracking missed the slow corner's setup across the clock crossing, and its fix is given in the note "Tracking count timed across the clock crossing".

## Verification

bench/tb_belq_track.sv drives belq_track and the register block through cases with known answers: the first pulse 9 edges after vi_high is first sampled, a spacing of exactly 16 cycles and a width of one cycle, 7 samples against 8 on each side, a broken run, both flags at once, no pulse before lock, with tracking disabled or with the reference stopped, the pulse cut by the stopped flag and the one decided before a stop kept out of the count, the count's sign, its read-back through TRACK and TRACK_COUNT and its saturation at both ends, writes that leave the count alone, no preset at a re-entry at settling and a preset with a new search, and track_limit at 4096 cycles and not at 4095 on each side, not across a change of side and not before lock. `python3 scripts/track_logic.py` gave 63 checks and 0 failures at commit cebe389. A copy of belq_track with each of seven changes (spacing 8, history 4, limit 2048, the count's sign swapped, the stopped gate removed, a preset in every step but lock, and the count taken while the reference is lost) failed 2 to 15 of the checks.

The Icarus reset test (`python3 scripts/logic_reset.py`) reads every address in turn, holds vi above and then below its window for 1 us in lock, and found no unknown output bit after reset, with 3 pulses each way. The logic bench (`python3 model/run_logic_bench.py bench --out build/h/logic`) gave 126 cases, 0 failures and 8 listed misses with the model's vi window tied low, and `make test` passed its 847 tests, both at commit cebe389.

The loop bench at tt (`signoff sim signoff/belq.toml loop --corner tt -j 1 --out build/h/loop_tt`, commit cebe389) met its 12 rows with vi_high and vi_low tied low and the tracking outputs on their own nets: a lock residual of 2.07 ps, a static phase error of 10.79 ps, no count error, 4.76 mW and a model agreement of 3.76%, in 10.2 CPU minutes.
