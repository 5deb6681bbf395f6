# Design review: findings and their runs

The plan was reviewed before design work by reviewers who saw only the requirements and the plan.
Their findings, R1 to R13, and the fix for each are part of the architecture. This table gives the
test or run that covers each finding and its result now. All figures are from the schematic; the
run that made each is named as `signoff sim signoff/rivane.toml BENCH --corner CORNER` (written
`BENCH @ CORNER`) or as the CI run of `signoff run`. A second round of review is in
`doc/design_review.rst`.

| | finding | test or run | result now |
|---|---|---|---|
| R1 | NMOS switches both off at a low crossing | `driver_cell` with the real cell, bias and load, every weight 0.5 to 64 LSB: rows `tail_dip` (<= 50 mV) and `tail_charge` (<= 1 fC) | tail dip met: 22.9 mV at tt, 26.4 mV at ss_cold. Extra charge per transition not met: 4.3 fC at tt on the 64-LSB cell, growing about 0.07 fC per LSB, from the cell's tail capacitance rather than the driver (the dip on the 64-LSB cell is under 10 mV). Pending. |
| R2 | one driver for switch loads 128:1 apart | `driver_cell`: row `crossing_spread` (<= 10 ps at tt) | not met: 11.9 ps at tt, 22.9 ps at ss_cold. Weights 0.5 to 32 LSB cross within 4.3 ps; the 64-LSB driver is late. Pending. The delays are not yet fed to a model (the model is not built). |
| R3 | hand-off from the decode not retimed | `driver_arrival`: data from -300 ps to +2 ns around CLK rising, row `arrival_shift` (<= 2 ps) | met: 0.25 ps at tt. The tone with random 0 to 300 ps per-bit delays is not run yet (pending). |
| R4 | SFDR read by resampling aliases glitch energy | `tests/test_measure.py`: held sine with a 20 ps glitch at every transition against the closed-form spur, at eight time-grid offsets | met: within 1e-11 dB of the analytic figure at all eight offsets, where point resampling misses by 12 to 228 dB. The tone bench uses this routine. |
| R5 | the array could not hold the cells; vernier sources of another geometry | one array of identical 1.1 um x 10 um fingers for both DACs; `headroom`: row `vernier_ratio` (0.99 to 1.01) at every corner; dcsweep at three corners | ratio met: 1.0021 at tt, 1.0036 at ss_cold, 1.0012 at ff_hot. Deviation over 1024 codes 0.854, 0.849 and 0.855 LSB at tt, ss_cold and ff_hot (CI run). LVS device count waits for the drawn array (pending). |
| R6 | the stack does not fit at ss_cold | `headroom` at the peak and zero codes: rows `headroom_margin` (>= 50 mV) and `vbc_margin` (>= 0) | met: 55.9 mV at ss_cold, VBC 127 mV under VDDA - 0.15 V. The transient cascode margin of the 0.5-LSB cell in `driver_cell` falls to 34 mV at ss_cold during a transition. |
| R7 | wake-up from IREF alone misses 2 us | PD-gated 0.4 mA VBN master; `bias_wake` with the VBN line at 1.3 times its estimate: row `bias_wake` (<= 1 us); whole-macro `wakeup` | bias met: 0.46 us at tt, 0.43 us at ss_cold, 0.52 us at ff_hot. Whole macro: see `wakeup` in the README. |
| R8 | pd bench starting from an unresolved operating point | `pd`: entered through reset, 10 clocks, PD, clock stopped low and high; decode as synthesised kit gates; row `pd_latches` (no decode output more than 10% from a rail) | met: 0 unresolved decode outputs at ff_hot, with the clock stopped low and high (whole run). The deliberate run from the bare operating point, to show the guard trips, is not made yet (pending). |
| R9 | VDDD below VDDA leaves driver inputs half on | level-tolerant driver and clock inputs (NMOS-gate entry, VDDD-side inverter); `pd` at ff_hot with VDDD 1.08 V: row `pd_current_low_vddd`; `driver_arrival` at ss, -20 C, VDDA 1.32 V, VDDD 1.08 V; tone at that crossing: rows `function_vdda_high`, `sfdr_vdda_high` | power-down current 2.03 uA at ff_hot with VDDD 1.08 V and VDDA 1.32 V, the same as with equal supplies. Driver at the crossing: arrival shift 0.18 ps, tail dip 44 mV. The tone at ss_cold with VDDA 1.08 V and VDDD 1.32 V is to be run with the corners (pending). |
| R10 | mismatch sized with no margin for 20 seeds | finger 11 um2; `finger_match` (20 samples x 100 fingers); `offset_inl` with 20 fixed seeds | finger sigma 0.81% at tt and 0.92% at ss_cold, just over the 0.8% and 0.9% budget (the kit's width term on a 1.1 um finger). Offset INL: worst 0.236 LSB at tt over the 17 of 20 seeds that ran through (limit 0.5); seeds 7, 11 and 20 stop in ngspice with 'timestep too small' (pending). The 200-seed yield run is not made yet (pending). |
| R11 | CI time | widths passed to kit devices; INL from the decode's states with the full sweep as `make offset-inl-full`; `xtrtol`, step and tolerance settings (design notes) | the sweep runs as four quarter sweeps side by side; the CI run of 2026-12-22 took 4601 s in the sign-off (77 minutes), over the 30-minute aim: the four quarter sweeps at three corners, the wake-up runs and the 20 INL seeds dominate. Not met; the bench times are in build/signoff/rivane/report.json of each run |
| R12 | power-down current does not close | PD header on drivers and clock buffer, gates held low, IREF shunted: `driver_pd`, `bias_wake`, `pd` at ff_hot | driver 15.7 nA (worst weight), clock buffer 39.6 nA, bias 0.13 uA; whole macro 2.03 uA at ff_hot, clock stopped low and high (limit 5 uA). |
| R13 | the power table did not add up | `driver_cell` (64-LSB driver, clock buffer), `headroom` (bias), `power` (tone VDDA plus the decode from OpenSTA) | driver 10.1 uA, clock buffer 82.6 uA (0.099 mW), bias 498 uA, decode 0.714 mW; total 4.08 mW at tt (VDDA 3.36 mW from the tone's transistors, decode 0.714 mW) (limit 6 mW). |
