# Recorded runs

Runs of the design review's tests that are made once outside CI, each by its make target, which rewrites its own section below.

<!-- record: pd_bare_op -->
## R8: pd from the bare operating point

PD high and the clock stopped from t = 0 (benches/pd_bare_op.sp), reset never asserted, transient from the DC operating point, the sequenced deck's latch guard and current windows.

- Date: 2026-12-23
- Command: `make pd-bare-op: signoff sim build/cfg/work_records_pd.toml pd_bare_op --corner ff_hot -j 1 --out build/work_records/pd_bare_op`
- Corner: ff_hot (ff, VDDA and VDDD 1.32 V, 85 C, no `at`); netlists: schematic, rivane_unit_array extracted

| Figure | Bare operating point | Sequenced (pd.sp, same target) |
|---|---|---|
| unresolved_nodes | 0 | 0 |
| ivdda_ua | 2.318 | 2.274 |
| ivdda_low_ua, ivdda_high_ua | 2.318, 2.318 | |
| ivddd_ua | 1.582 | 1.794 |

Verdict: miss: the guard does not trip (trips on any unresolved node, or VDDA current off the sequenced 2.274 uA by more than a factor 2).
At the operating point, 0 of 3664 node voltages lie within 25% to 75% of VDDD (1.32 V).
ngspice reached the operating point by source stepping (gmin stepping failed).
<!-- end: pd_bare_op -->

<!-- record: tone_delays -->
## R3: tone with random per-bit delays

Each of the decode's 39 control outputs delayed by its own d_buffer, uniform 0 to 300 ps, seed 1 (benches/tone_delays.sp), `.option method=gear reltol=1e-4`.

- Date: 2026-12-23
- Command: `make tone-delays: signoff sim build/cfg/work_records_tone.toml tone_delays --corner tt -j 1 --out build/work_records/tone_delays`
- Corner: tt (tt, VDDA and VDDD 1.2 V, 27 C, no `at`); netlists: schematic, rivane_unit_array extracted

| Figure | Delayed | Plain tone (tone.sp, same target) |
|---|---|---|
| sfdr_dbc | 66.784 | 66.733 |
| sample_error_lsb | 0.0805 | 0.0804 |

Difference +0.05 dB: pass against 0.5 dB.

Draws (ps): u1 40.3, u2 254.2, u3 229.1, u4 76.5, u5 148.6, u6 134.8, u7 195.5, u8 236.6, u9 28.2, u10 8.5, u11 250.7, u12 129.8, u13 228.7, u14 0.6, b5 133.6, b4 216.5, b3 68.6, b2 283.6, b1 270.4, b0 9.2, v0_3 7.6, v1_2 162.4, v1_3 281.7, v2_1 114.4, v2_2 65.0, v2_3 126.6, v3_0 8.7, v3_1 66.5, v3_2 131.4, v3_3 148.7, v4_0 69.9, v4_1 69.3, v4_2 65.6, v4_3 137.9, v5_0 86.9, v5_1 6.4, v5_2 251.3, v5_3 166.9, anc 192.7.
<!-- end: tone_delays -->

<!-- record: offset_inl_full -->
## R11: the full offset sweep against offset_inl

Every offset code 0 to 959 in turn (benches/offset_inl_full.sp), against offset_inl's states the decode can set, both without mismatch, endpoint INL of the settled levels.

- Date: 2026-12-23
- Command: `make offset-inl-full: signoff sim build/cfg/work_records_full.toml offset_inl_full --corner tt --samples 0 -j 1 --out build/work_records/offset_inl_full`
- Corner: tt (tt, VDDA and VDDD 1.2 V, 27 C, no `at`); netlists: schematic, rivane_unit_array extracted

| Figure | Full sweep, 960 codes | offset_inl, the decode's states (same target) |
|---|---|---|
| inl_lsb | 0.1027 | 0.0794 |
| inl_code | 63 | 898 |

Difference +0.0233 LSB: miss within 0.02 LSB.
<!-- end: offset_inl_full -->

<!-- record: offset_inl_yield -->
## R10, R33: offset-DAC INL over 200 seeds

Each fixed-seed mismatch sample (kit Monte Carlo) at tt: the DC of the bias, the drawn array and the 39 cells with their drains held at the outputs' level (tools/model_char.py's cells deck), each cell's current and output conductance summed over the offset codes the decode can set, the held vernier on OUTN, each output on its own load (tools/offset_yield.py); endpoint INL against the specification's 0.5 LSB. Model DC, not a transient on transistors.

- Date: 2026-12-23
- Command: `make offset-inl-yield: signoff sim signoff/rivane.toml offset_yield --corner tt --samples 200 -j 2 --out build/work_records/offset_inl_yield`
- Corner: tt (VDDA and VDDD 1.2 V, 27 C, no `at`); netlists: schematic, rivane_unit_array extracted

| Figure | Value |
|---|---|
| samples at or under 0.5 LSB | 200 of 200 (100.0 %) |
| worst INL | 0.3362 LSB (sample 51) |
| worst margin | +0.1638 LSB |
| median INL | 0.1755 LSB |
| mean and sigma | 0.1827 and 0.0556 LSB |
<!-- end: offset_inl_yield -->
