# OpenROAD flow over its CPU budget

The logic's flow takes 17.5 to 21.1 CPU minutes against the 10 that the plan gives it, and 10 to 12.5 minutes of wall time on two cores (four runs of the same design, the last `signoff sim signoff/belq.toml flow --corner tt` at commit 5497206 with 17.47 CPU minutes). The spread follows the load that other jobs put on the machine. Nearly all of it is routing. In the run of commit ceff522 global routing took 401 CPU seconds and detailed routing 697, while synthesis, floorplan, placement, clock tree and the final report took about 150 together.

Cause. Pin access runs twice, once before global routing and again inside the detailed router, and each pass took 4.3 to 5.1 CPU minutes for 240 unique instance patterns (2,826 instances with the tap cells). A pass with one thread was stopped after more than 4 CPU minutes with 100 of the 240 patterns done, so the second thread is not where the time goes. The detailed router then needs four or five iterations from 720 to 1,400 first-pass violations, mostly met1 shorts, at 1.5 to 2 CPU minutes each.

Attempts.
- Adders and multipliers left to abc (ADDER_MAP_FILE empty) with a placement density of 0.45: 2,482 cells instead of 1,926, the same 4.3 CPU minutes of pin access, and 1,382 first-pass violations. The run was stopped in detailed routing.
- One site of padding on each side in global placement: 721 first-pass violations against 745, 20.98 CPU minutes against 21.08, slow-corner setup slack 0.114 ns against 0.070 ns. It is kept for the slack.
- Thirty-six families of complex cells with four or more inputs (a2111o, a311o, a41o, a31o, the four-input b-forms, a2bb2o, a32o, a222oi, a221o, mux4 and their kin) left out through DONT_USE_CELLS, to cut the patterns that pin access analyses (`flow/run_flow.sh` at commit 47364b8 with only that change, run alone on two cores while other jobs loaded the machine). The unique instances fell from 240 to 189, but the cells rose to 2,298 and each pin access pass still took 6.2 and 5.3 CPU minutes. The detailed router started from 782 violations and ended at 0, and every slack row was met (slow-corner setup 0.072 ns). The run took 23.82 CPU minutes and 14.0 minutes of wall time, so the change was not kept.

In the clean-clone CI runs of commits e3b26f6, eef707c and 8c37272 the flow took 26.8, 26.9 and 17.0 CPU minutes beside the other benches, with 4.7 and 4.8 CPU minutes for the two pin access passes of the last. A shorter run would need fewer cell patterns (a narrower cell list), stopping before detailed routing, which the row flow_route forbids, or one pin access pass instead of two.

Fix. The detailed router is given `-no_pin_access` through DETAILED_ROUTE_ARGS in flow/config.mk, with the seed, iteration limit and report step that the stock script passes, so it takes the access points that global routing's pass left in the database. This fourth attempt was compared with the unchanged flow at commit 954a084 on a machine of 8 cores: `signoff sim signoff/belq.toml flow --corner tt` unchanged (four other benches running), then `flow/run_flow.sh` with the arguments in its environment (one other bench running), then `signoff sim` again with the change in flow/config.mk (alone). The detailed router's violations ran 676, 302, 291, 47 and 0 in every run, the total wire length was 50,345 um and the vias 15,047, and every slack figure was the same (slow-corner setup 0.076 ns). The flow took 9.71, 7.03 and 6.30 CPU minutes. The CI run after this change gives the flow's figure beside the other benches in the document "BELQ bench run times".
