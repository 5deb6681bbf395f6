Design review
=============

Every finding of the design reviews, with the test or run that covers it and its result now. R1 to R13
are from the review of the plan, S1 and S2 from its second reading, R14 to R23 from the review of the
first whole circuit, R24 to R33 from the review of the corners, the drawn array and the model, R34 to R38 from the review of the model's
correction and the 40-MHz row, R39 to R43 from the review of the third phase. Figures are from the schematic unless marked otherwise; a run is named as
``BENCH @ CORNER`` for ``signoff sim signoff/rivane.toml BENCH --corner CORNER``, or as the CI run of
``signoff run``. What is open stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 24 35 35

   * - 
     - Failing case
     - Test or run
     - Result now
   * - R1
     - NMOS switches both off at a low crossing
     - ``driver_cell`` with the real cell, bias and load, every weight 0.5 to 64 LSB: rows ``tail_dip`` (<= 50 mV) and ``tail_charge`` (<= 1 fC)
     - tail dip met: 18.0 mV at tt, 20.4 mV at ss_cold, 14.4 mV at ff_hot (CI run of 2026-12-22). Extra charge per transition not met: 1.279 fC at tt on the 64-LSB cell, measured on the tail (R25; CI run E). Pending (``tail_charge``).
   * - R2
     - one driver for switch loads 128:1 apart
     - ``driver_cell``: row ``crossing_spread`` (<= 10 ps at tt)
     - met at tt: 8.52 ps on the array's 1.5 um fingers (sim of 2026-12-23; 8.06 ps on the earlier 1.1 um fingers, CI run of 2026-12-22), 17.2 ps at ss_cold and 6.19 ps at ff_hot (the row is judged at tt). At the crossings it is 12.95 ps at tt, 85 C, 1.08 V and 16.83 ps at ss, 85 C (``doc/crossings.md``, listed under ``crossings``). The delays, ramps and charges per weight as seen at the outputs now feed the real-number model (``model`` bench): on the model with each cell's own driver, row ``model_sfdr_40m`` (>= 55 dBc, 10 mismatch samples a corner) is not met: 48.93 dBc worst at ss_cold with 8 of 10 samples under 55, one sample under 55 at ff_hot (54.76), 59.27 dBc at tt without mismatch (CI run E, 2026-12-23 at 23:56, commit fc9beca; the same in the CI run of 2026-12-25 at 21:26 on a clean clone of acf0ad1). Pending (R30, R36). The planted driver fault (the driver's scale without its switch width) puts the 64-LSB cells about 400 ps behind and gives 46.5 dBc; the row ``model_sfdr_nominal`` (>= 55 dBc at tt) catches it.
   * - R3
     - hand-off from the decode not retimed
     - ``driver_arrival``: data from -300 ps to +2 ns around CLK rising, row ``arrival_shift`` (<= 2 ps)
     - met: arrival_shift 0.15 ps at tt, 0.13 at ss_cold, 0.17 at ff_hot (CI run of 2026-12-22). The tone with a fixed-seed random 0 to 300 ps delay on each decode output at tt: 66.78 dBc against 66.73 dBc for the plain tone made beside it, +0.05 dB against the 0.5 dB of the test; sample error 0.0805 against 0.0804 LSB (``make tone-delays``, ``doc/records.md``, 2026-12-23, extracted array). Met.
   * - R4
     - SFDR read by resampling aliases glitch energy
     - ``tests/test_measure.py``: held sine with a 20 ps glitch at every transition against the closed-form spur, at eight time-grid offsets
     - met: within 1e-11 dB of the analytic figure at all eight offsets, where point resampling misses by 12 to 228 dB. The tone bench uses this routine.
   * - R5
     - the array could not hold the cells; vernier sources of another geometry
     - one array of identical 1.1 um x 10 um fingers for both DACs; ``headroom``: row ``vernier_ratio`` (0.99 to 1.01) at every corner; dcsweep at three corners
     - one array of identical 1.5 x 10 um fingers for both DACs, drawn and LVS-matched (``signoff run signoff/rivane_unit_array.toml``); vernier_ratio 0.9983 at tt, 0.9991 at ss_cold, 0.9977 at ff_hot (CI run of 2026-12-22). Deviation over 1024 codes on the extracted array: see the README's results (CI run).
   * - R6
     - the stack does not fit at ss_cold
     - ``headroom`` at the peak and zero codes: rows ``headroom_margin`` (>= 50 mV) and ``vbc_margin`` (>= 0)
     - met at every corner, temperature and supply: least margin 53.1 mV at ss, 85 C, 1.08 V (``headroom_margin``, 18 points a corner, CI run of 2026-12-22); VBC at least 161 mV under VDDA - 0.15 V. The transient cascode margin of the 0.5-LSB cell in ``driver_cell`` stays positive (40.7 mV at ss, 85 C, 1.08 V on the 1.5 um fingers; ``doc/crossings.md``).
   * - R7
     - wake-up from IREF alone misses 2 us
     - PD-gated 0.4 mA VBN master; ``bias_wake`` with the VBN line at 1.3 times its estimate: row ``bias_wake`` (<= 1 us); whole-macro ``wakeup``
     - bias met at the corners: 0.89 us at tt, 0.86 us at ss_cold, 0.94 us at ff_hot (CI run of 2026-12-22, array as wire loads). Not met hot at low supply: 1.036 us at ss, 85 C, 1.08 V and 1.003 us at tt, 85 C, 1.08 V on the extracted array (``doc/crossings.md``; listed under ``crossings``). Whole macro: ``wakeup`` in the README.
   * - R8
     - pd bench starting from an unresolved operating point
     - ``pd``: entered through reset, 10 clocks, PD, clock stopped low and high; decode as synthesised kit gates; row ``pd_latches`` (no decode output more than 10% from a rail)
     - the sequenced run meets it: 0 unresolved decode outputs at ff_hot, clock stopped low and high. The run from the bare operating point (``make pd-bare-op``, ``doc/records.md``) does not trip the guard: ngspice's operating point (by source stepping) resolves every latch, so the guard is not shown to trip by it. Pending (``pd_bare_op_guard``).
   * - R9
     - VDDD below VDDA leaves driver inputs half on
     - level-tolerant driver and clock inputs (NMOS-gate entry, VDDD-side inverter); ``pd`` at ff_hot with VDDD 1.08 V: row ``pd_current_low_vddd``; ``driver_arrival`` at ss, -20 C, VDDA 1.32 V, VDDD 1.08 V; tone at that crossing: rows ``function_vdda_high``, ``sfdr_vdda_high``
     - power-down current 2.27 uA at ff_hot with VDDD 1.08 V and VDDA 1.32 V (``pd_current_low_vddd``, CI run of 2026-12-23, extracted array); the tone with VDDA 1.32 V over VDDD 1.08 V at ss_cold meets ``function_vdda_high`` and ``sfdr_vdda_high`` (README). Driver benches at ff, 85 C, VDDA 1.32 V, VDDD 1.08 V and at ss, -20 C, VDDA 1.08 V, VDDD 1.32 V: arrival shift 0.15 and 0.12 ps, driver PD current 16.5 nA; the clock buffer draws 89.7 uA at the first (row 83.3 uA at tt; ``doc/crossings.md``, listed). The tone at ss_cold with VDDA 1.08 V and VDDD 1.32 V ran through: 63.6 dBc, 0.082 LSB (``doc/tones.md``).
   * - R10
     - mismatch sized with no margin for 20 seeds
     - finger 11 um2; ``finger_match`` (20 samples x 100 fingers); ``offset_inl`` with 20 fixed seeds
     - finger sigma 0.765 % at tt and 0.866 % at ss_cold (``finger_match``, 20 samples of 100 fingers, 1.5 um fingers), inside the 0.8 and 0.9 % budget. Offset INL over the 20 seeds on the extracted array: worst 0.288 LSB (sample 9), least 0.111 (CI run of 2026-12-23, 02:11). The 200-seed yield run is a make target (``make offset-inl-yield``, about 19 CPU-hours) and is not run yet (pending ``offset_inl_200_seeds``).
   * - R11
     - CI time
     - widths passed to kit devices; INL from the decode's states with the full sweep as ``make offset-inl-full``; ``xtrtol``, step and tolerance settings (design notes)
     - widths passed to kit devices; the sweep runs as four quarter sweeps side by side; INL from the decode's 32 states; the full 960-code sweep (``make offset-inl-full``, ``doc/records.md``, 2026-12-23, extracted array, tt, no mismatch) gives 0.1027 LSB at code 63 against 0.0794 LSB over the states, 0.0233 LSB apart against the test's 0.02: not met (pending ``offset_inl_full_record``); code 63 is not one the decode sets. CI time: see R17.
   * - R12
     - power-down current does not close
     - PD header on drivers and clock buffer, gates held low, IREF shunted: ``driver_pd``, ``bias_wake``, ``pd`` at ff_hot
     - driver 15.7 nA (worst weight), clock buffer 39.6 nA, bias 0.13 uA; whole macro on the extracted array 2.27 uA at ff_hot with VDDD 1.08 V (CI run of 2026-12-23, 02:11) and 2.27 uA with VDDD 1.32 V, clock stopped low and high (sim of 2026-12-23, ``make pd-bare-op``'s sequenced run); limit 5 uA. In that CI run the VDDD 1.32 V run stopped at 107.5 ns; the array's netlist is now the same on every build and the pd deck runs at abstol 1e-13, which goes through at both VDDD: 2.274 uA, 0 unresolved decode outputs (CI run of 2026-12-23, 08:06, extracted array; design notes).
   * - R13
     - the power table did not add up
     - ``driver_cell`` (64-LSB driver, clock buffer), ``headroom`` (bias), ``power`` (tone VDDA plus the decode from OpenSTA)
     - driver 10.1 uA, clock buffer 82.6 uA (0.099 mW), bias 498 uA, decode 0.714 mW; total 4.08 mW at tt (VDDA 3.36 mW from the tone's transistors, decode 0.714 mW) (limit 6 mW).
   * - S1
     - No deviation or INL run sees the drawn array or its ground-wire drop: a 1.2 mV VSS difference between two 64-LSB cells (0.6 ohm at 2 mA) moves one cell by 0.5 LSB, and common-centroid placement does not cancel a centre-to-edge bowl.
     - dcsweep and offset_inl on the extracted array with the VSS source lines' resistance, same limits.
     - Done: tone, dcsweep, offset_inl (and headroom, bias_wake, wakeup, pd, power) simulate the array as drawn (``make layout-pex``): its devices on the VSS mesh of the drawing, 460 resistors at the extraction deck's sheet and cut resistances (plain resistors: the sign-off refuses the kit's ``Rparasitic`` in an extracted netlist), and Magic's 6.1 pF of capacitance. Same limits. CI run of 2026-12-23 (02:11) on it: offset_inl 0.111 to 0.288 LSB over the 20 seeds (0.092 to 0.336 on the schematic the day before); deviation 0.887, 0.890, 0.888 LSB and worst DC level 0.082, 0.111, 0.071 LSB at tt, ss_cold, ff_hot; tone 66.8, 64.3, 67.5 dBc. The array alone: ``array_currents`` 0.065 LSB at tt on Magic's RC extraction, 0.027 on this netlist (design notes). CI figures in the README.
   * - S2
     - The drivers never switch with VDDD low and VDDA high; a level shifter too slow at VDDA 1.32 V, VDDD 1.08 V, ss, -20 C would pass every corner row.
     - Rows ``function_vdda_high`` and ``sfdr_vdda_high``: the tone at ss_cold with VDDA 1.32 V.
     - The tone deck now runs with gear and reltol 1e-4 (R18). Figures in the README's results table (CI run).
   * - R14
     - The cascodes leave saturation when hot at low supply in every process: -63 mV at ss, 85 C, 1.08 V (VBC from a long diode rises with temperature, the tail does not).
     - ``headroom`` rows with temp -20, 27, 85 C and VDDA 1.08, 1.32 V at every corner; the tone at ss, 85 C, 1.08 V.
     - Fixed on the schematic: VBC from a replica of the sources in triode under a short diode, 1.5 um fingers (source vdsat 38 mV lower), wider small cells, switch 0.55 um per LSB (design notes). ``headroom_margin`` and ``vbc_margin`` carry the 18 points; least margin 53.1 mV at ss, 85 C, 1.08 V and 54.7 mV at ff, 85 C, 1.08 V (``headroom`` sims of 2026-12-22, schematic). The tone at ss, 85 C is the rows ``sfdr_ss_hot`` and ``sample_error_ss_hot`` (figures in the README).
   * - R15
     - The full-scale current follows VDDA (26 %/V, 1.90 to 2.22 mA), so with wcs rppd at ff, 85 C, 1.32 V the amplitude reaches 0.479 V.
     - A DC row on the full-scale current within 3 % over supply and temperature; the rppd crossings through ``rsh_rppd``.
     - Fixed on the schematic: self-cascode reference and PMOS mirrors, the VBN master cascoded at the array's VDS. ``full_scale_hold`` (1.94 to 2.06 mA, 18 points a corner): 1.977 to 2.041 mA. ``rsh_rppd`` set through ``at`` moves the load (headroom prints it: 91.7 ohm at 234 ohm/sq, 108.5 ohm at 286): swing 0.442 V at ff_hot with 286 ohm/sq and 0.364 V at ss_cold with 234 (rows ``rppd_wcs_swing``, ``rppd_bcs_swing``, 0.34 to 0.46 V); the switch keeps 42.4 mV at ff_hot with 286 ohm/sq against 50 on the extracted array (``rppd_wcs_headroom``, pending): three recorded attempts, each trading it against the cascodes' margin at ss, 85 C, 1.08 V (design notes).
   * - R16
     - No row fails for a dead small cell (a dead 0.5-LSB cell gives 1.22 LSB of deviation, every row passes).
     - ``tone.sample_error_lsb`` <= 0.25 LSB at every corner, the dcsweep's worst level against the table's, a ratio row on a series 0.5-LSB pair, and a planted dead 0.5-LSB cell.
     - Rows built: ``sample_error_all`` (tone, 0.25 LSB at every corner), ``dcsweep_levels`` (``dcsweep.level_error_lsb`` <= 0.25 LSB), ``half_lsb_ratio`` (headroom, 0.98 to 1.02). The planted dead 0.5-LSB cell (``tests/faults/dead_half_lsb_cell.patch``, the series pair's lower finger on VSS, rebuilt into the array's netlist as drawn) fails ``half_lsb_ratio`` in CI. Figures in the README.
   * - R17
     - CI is 2.6 times its aim (77 minutes on 8 cores) before half the parts exist.
     - A table of each bench's CPU and wall time from the final CI run; CI under 60 minutes.
     - Power from a short deck (the tone's first 32 judged clocks, 3.99 mW). CI run of 2026-12-23 (08:06, commit acd7d02), with the model's 31 runs and the agree bench added: sign-off 5181 s for both configurations (86 minutes), the whole CI 87 minutes and 589 CPU minutes, over the 60-minute bound; per-bench wall times in the README. The crossing rows moved to the head of the project's rows did not start first (design notes). Not met: pending (``ci_budget``).
   * - R18
     - The transient stops with 'timestep too small' at ordinary conditions: tones at VDDA 1.32 V, a 39 MHz tone at ss_cold, offset_inl seeds 7, 11 and 20, the VDDA-high crossing.
     - All 20 offset_inl seeds; the crossing rows; ``make tones`` at several increments up to 40 MHz.
     - offset_inl: with gear and reltol 1e-4 (default 1e-3) all 20 seeds run (seeds 7, 11 and 20 stopped before). Cause of the tone's stops found: 17 master latches flipping at once 0.28 ns after ck, where Newton fails at the default tolerance; the latches flip cleanly in 0.36 ns (design notes). The tone, pd and offset decks run at reltol 1e-4. ``make tones`` (``doc/tones.md``, 2026-12-23, extracted array): all 13 runs ran through, FTW 24 to 200 (4.7 to 39 MHz) at tt with VDDA 1.2 and 1.32 V, FTW 56 and 200 at ss_cold and FTW 56 at ss_cold with VDDD 1.32 V; SFDR 58.0 to 71.0 dBc, the least at 39 MHz at ss_cold; sample error at most 0.105 LSB.
   * - R19
     - The decode draws 386 uA from VDDD in power-down against 39.5 nW of cell leakage.
     - ``pd.ivddd_ua`` at ff_hot within ten times the cells' leakage, with the path named.
     - Path found and removed: Yosys's ``insbuf`` ran after the last ``opt_clean`` and left seven ``sg13g2_buf_1`` on an alias net that nothing drove, floating at half VDDD. The script now cleans before and after ``insbuf``, and ``tools/gates_spice.py`` refuses a cell input that nothing drives (``tests/test_table.py``). ``pd`` at ff_hot: VDDD 1.79 uA (2.36 uW). The kit has no fast, hot Liberty; its leakage for this netlist (OpenSTA ``report_power``) is 37.5 nW typical, 81 nW fast at -40 C and 273 nW slow at 1.35 V, 125 C, so the transistors' figure is 8.6 times the hot library's, within the ten times of the test.
   * - R20
     - The array is netlisted one device a cell, so a 64-LSB cell has about 10 % less sigma than its drawn four sites.
     - LVS of the drawn array against a netlist with one device per cell per site; offset_inl 20 seeds on it.
     - The netlist is one device per cell per site (87 devices, 16-finger sites, dummies), matched by LVS against the drawing (1.5 um fingers, ``signoff run signoff/rivane_unit_array.toml``); offset_inl's 20 seeds run on this netlist in CI.
   * - R21
     - Block benches load the driver with stale parts (a 44.8/0.5 um switch, an ideal mirror, ideal mid-scale sinks).
     - driver_cell, driver_arrival and driver_pd on the real cell, bias, fingers and load; the same rows rerun.
     - Done: every driver bench loads its driver with the real cell of its weight on array fingers, rivane_bias and rivane_load. The fingers under the test and held cells were 1.1 um, the array's first plan, while the array is drawn at 1.5 um; they are 1.5 um now (design notes). At tt on them: arrival_shift 0.15 ps, crossing spread 8.52 ps, tail charge 4.00 fC, tail dip 20.3 mV, driver power-down current 0.18 nA (sims of 2026-12-23, schematic); on the 1.1 um fingers arrival_shift 0.15/0.13/0.17 ps (tt/ss_cold/ff_hot) and driver_pd_current 16.5 nA at ff_hot (CI run of 2026-12-22).
   * - R22
     - The switching charge the model needs includes the gate feedthrough (21 fC at 64 LSB) that driver_cell subtracts.
     - The model's characterisation per weight as seen at the output; model against transistors within 3 dB.
     - Done: ``tools/model_char.py`` takes each weight's delay, ramp and the charge beyond an ideal step on each output from the currents the outputs give the cell (gate feedthrough and tail included), on the circuit of ``driver_cell``; each cell's current and output conductance at DC on the drawn array; the loads' resistance and the outputs' capacitance. 64-LSB cell at tt: delay 985 ps after CLK falls, charges -9.5 and +4.3 fC on the taking and losing output (sim of 2026-12-23). Agreement with the transistors at 10.94 MHz (``agree``, tt): model 68.18 dBc, transistors 66.77 dBc, 1.41 dB apart against 3 (row ``model_agreement``, met; CI run of 2026-12-23, 08:06).
   * - R23
     - Two documentation folders with two review tables.
     - None needed.
     - Done: one folder, ``doc/``, and this one table.
   * - R24
     - The switch leaves its 50 mV margin at ff, 85 C, 1.08 V: 23.6 mV on 286 ohm/sq, 39.2 mV on 260; no locked corner pairs ff with the high sheet.
     - Rows ``rppd_hot_headroom_ff`` and ``rppd_hot_headroom_tt`` (headroom at 85 C, 1.08 V on 260 and 286 ohm/sq, >= 50 mV); the tone there as rows ``sfdr_ff_hot_rppd_wcs`` and ``sample_error_ff_hot_rppd_wcs``; the ``rppd_wcs_headroom`` reason corrected.
     - tt met: 69.1 and 69.2 mV. ff not met: 23.6 mV on 286 and 39.2 mV on 260 ohm/sq, the 0.5-LSB switch (headroom sims of 2026-12-23, extracted array); five sizing attempts in the design notes, none kept. With the drivers' output stages on the gate-high rail (R31) both were met, 67.7 and 68.1 mV, and ``rppd_wcs_headroom`` 74.9 mV (headroom sims of 2026-12-24 at 11:20), but that change is not kept: it took the offset-DAC INL over 0.5 LSB (design notes). The tone at ff, 85 C, 1.08 V on 286 ohm/sq: 66.07 dBc, 0.103 LSB, 0.433 V (tone sim of 2026-12-23, extracted array), met. Pending (``rppd_hot_headroom_ff``, ``rppd_wcs_headroom``).
   * - R25
     - ``tail_charge`` counts the switches' gate-to-bulk charge as tail charge.
     - ``driver_cell`` takes the current from the switch sources into the tail (the cascode's channel and the charge on its drain and the tail wire); ``tests/test_tail_charge.py``: a bulk-only current reads 0, a 1 fC step into the tail reads 1 fC.
     - Measured on the tail: 1.279 fC at 64 LSB at tt (driver_cell sim of 2026-12-23, schematic; 1.247 fC in CI run D with the drivers' latch wire loads), against 4.00 fC as counted before; 0.86 fC of it is the charge on the cascode's own drain as the tail swings 14 mV; 1.903 fC with the output stages on the gate-high rail (not kept). Not met: pending (``tail_charge``).
   * - R26
     - Headroom is judged without mismatch, with about 3 mV spare at ss, 85 C, 1.08 V against 7 to 13 mV of sigma(VT).
     - Row ``headroom_mismatch``: 20 fixed seeds at ss_cold and at ff_hot, 85 C, 1.08 V, 286 ohm/sq, least margin over seeds and devices (>= 50 mV).
     - Not met: 20.6 mV at ss (a 0.5-LSB cascode) and -5.1 mV at ff (a 0.5-LSB switch), no seed holds 50 mV (headroom sims of 2026-12-23, extracted array). Small cells sized for matching hold all 20 seeds at ss (52.9 mV) but take ff to -34.2 mV; not kept (design notes). With the output stages on the gate-high rail (not kept): 27.7 mV at ss and 34.8 mV at ff. Pending (``headroom_mismatch``).
   * - R27
     - The VBN master's cascode is in triode at ff, 85 C, 1.08 V against its comment.
     - Headroom's bias figures at that point.
     - No width saturates it while the master's fingers keep the sources' VDS (51 um saturates it but full scale goes to 2.162 mA); the comment in ``rivane_bias`` now gives the figures (96.5 mV against a vdsat of 161 mV, a 1-LSB cell at 1.0044 times a master finger's current).
   * - R28
     - CI takes 87 to 93 minutes.
     - The per-bench CPU table from the landing's CI run; ``ci_budget`` while over 60 minutes.
     - CI run D (2026-12-23 at 17:33, commit d2c76c9): 110 minutes; the CI run of the commits after it did not finish in the landing's two hours. Since: the model runs in Verilator (the same dump as Icarus, 13 s a sweep against 180 s), and CI run E (2026-12-23 at 23:56, commit fc9beca, clean clone, empty HOME) took 84 minutes in all and 77 for the sign-off of ``signoff/rivane.toml`` (wall minutes summed 556; model 103 over 31 runs against 183). Reltol 3e-4 with abstol 1e-13 (0.7 times the time points of 1e-4) stopped the tone at ss_cold and pd at ff_hot with VDDD 1.08 V in that run, so those decks are back at 1e-4 (about 60 wall minutes more); offset_inl and power keep 3e-4. Not met: pending (``ci_budget``); per-bench times in the README. The landed tree at ff639be passed CI in 5795 s (97 minutes); a driver whose tone at tt ran 1.41 times as long was not kept for that reason (R30).
   * - R29
     - The model is 4.7 to 6.4 dB optimistic from 17 to 39 MHz.
     - ``make tones`` with the model beside each transistor tone; row ``model_agreement_39m`` (``agree_39m``, increment 200 at tt, <= 3 dB).
     - Mechanism from the transistors (FTW 200, tt): the settled samples agree, the error is in the transitions, a timing shift of 20.6 ps per unit of the level after a step times its sign: a switch that takes its current into the lower output does so later. The model now carries each cell's switching charge with its slope against the outputs' difference, and each cell's capacitance on and off with its voltage slope (AC runs). ``agree_39m`` at tt: 1.9 dB (sim of 2026-12-23: transistors 60.54, model 62.44 dBc) and 1.6 dB in CI run D, met; ``agree`` at 10.94 MHz 0.99 dB (CI run D). ``doc/tones.md`` (all 13 tones rerun on 2026-12-24 from 09:33, the model beside each at its corner and supplies): 5 of 13 within 2 dB, at 56 and 200 at tt and at 56, 88 and 200 with VDDA 1.32 V; not at 24, 88, 136 at tt (-2.3, +3.2, +4.0 dB), 24 and 136 with VDDA 1.32 V, nor at ss_cold (+4.0 to +4.7 dB). Pending (``model_tones_agreement``).
   * - R30
     - The 40-MHz loss with mismatch is not the crossing spread.
     - The worst ss_cold sample split on the model: its currents with nominal timing, its timing with nominal currents (``tools/model_run.py --combine``).
     - On the corrected model at ss_cold, sample 9 (53.5 dBc): currents alone 57.9 dBc, timing alone 53.7 dBc, so the drivers' timing mismatch is the loss. The edge bench now gives every cell its own driver (the macro has 39), and its drivers are powered down at the operating point, which had failed at every ss_cold sample. ``model_sfdr_40m`` in CI run E: tt 55.03 to 62.63 dBc (one sample without a figure), ss_cold 48.93 to 58.89 (8 of 10 under 55), ff_hot 54.76 to 63.06 (one under 55). A sensitivity deck puts the delay's sigma at 16.6 ps an edge at ss_cold, 11.6 of it the slave's clock device, held by the clock buffer's budget. Two attempts, neither kept (a 4 um slave entry: 54.7 to 60.3 dBc on four ss_cold samples but a 0.341-LSB tone sample error; a local slave clock: 14.7 ps). Attempt 3, made and not kept: the slave flips into two inverters a side instead of the output stage, its pull-ups pass a pmos gated by the master so the entry no longer fights it, the master has its own header, and the clock buffer gives ckb a faster rise within its 83.3 uA: about 6.6 ps a sigma an edge on the sensitivity deck. The model at ss_cold (signoff sim of 2026-12-24 at 05:08): 54.85 dBc at sample 4, the other nine 57.25 to 62.22; the transistor tone at ss_cold 66.78 dBc (64.27 on the landed driver); the tail charge 2.08 fC (1.28). Its sharper inner edges made the transistor tone at tt run 1.41 times as long (36.6 against 26.0 minutes), which would bring CI near the landing's two hours (design notes), so the landed driver stays. Pending (``model_sfdr_40m``).
   * - R31
     - A tracking gate rail would need its own budget: the sign flip moves the crossing about 0.3 ps a mV, 90 pF of decoupling, off in PD.
     - A driver-row bench, one cell against the sign flip, with the rail.
     - Built as a block, not in the macro: ``spice/rivane_gate_rail.spice``, an 8-LSB replica cell whose tail the loop sets midway between output and cascode source, with its own benches (``make gate-rail``, ``make gate-rail-ac``, extracted array, the rest schematic, sims of 2026-12-24). Phase margin 45.9 degrees or more wherever the loop regulates (8 degrees at ff_hot with 300 uA in the first cut); 88.0 mV switch and 87.6 mV cascode margin at ff, 85 C, 1.08 V on 286 ohm/sq with the array's gates on it; the output stages' share of the sign flip (0.9 to 1.15 pC) drops it 7.7 to 9.5 mV on 113 pF; PD 0.21 uA. Not met: wake-up within 5 mV at ff_hot, at ff, 85 C, 1.08 V and at tt, 1.32 V on 286 ohm/sq (1.035 to 1.25 us; the integrator winds up while VBN and VBC come up). Put into the macro with the output stages on it, it met R24's rows and bias_wake, and was not kept: VGH moved 41 mV during the offset sweep, which the loop of about 1 MHz does not hold, and the offset-DAC INL reached 0.503 LSB at one of 20 seeds (CI run G, stopped; design notes). The driver-row bench of one cell against the sign flip is not built. Listed under ``rppd_hot_headroom_ff``.
   * - R32
     - Drawn rails and loads eat the two tightest rppd rows.
     - Headroom and rppd rows on the extracted switch row and load.
     - Not built: the switch row and the loads are not drawn yet.
   * - R33
     - The 200-seed yield was planned on transistors (19 CPU-hours).
     - ``make offset-inl-yield``: each seed's cell currents from the DC of the array with mismatch (``offset_yield`` bench), the INL over the decode's states.
     - 200 of 200 seeds at or under 0.5 LSB, worst 0.336 LSB (seed 51), mean 0.183 LSB, sigma 0.056 (``doc/records.md``, 2026-12-23, extracted array, model DC). With the mismatch draws aligned to the offset_inl deck, six seeds agree with the transistors within 0.04 LSB.
   * - R34
     - The drivers' and clock buffer's inner nodes carry no wire load.
     - The driver benches, the sensitivity deck and each macro deck's time points rerun with an estimated wire load on every inner node.
     - Not built: in ``spice/rivane_driver.spice`` only gp and gn carry a wire load, in ``spice/rivane_clkbuf.spice`` only ck and ckb; m, mb, s, sb, cm, cs, db and vint switch on device capacitance alone. Pending (``inner_wire_loads``).
   * - R35
     - CI cannot land on a 2-core machine.
     - The per-bench CPU table of the landing's CI run; ``ci_budget`` while over budget.
     - Not met: CI run E took 546 CPU minutes, 84 minutes on 8 cores; the CI run of 2026-12-25 at 21:26 on a clean clone of acf0ad1 took 107 minutes, its sign-off 6289 s (its CPU minutes were not counted). Against 300 CPU minutes and no run over 25 minutes, none of the plan's levers is built. Pending (``ci_budget``).
   * - R36
     - The plan has no delay-mismatch budget.
     - A project row on the sensitivity deck at ss_cold; the 40-MHz row at every corner.
     - Not built: no row on the sensitivity deck, and no budget per edge. ``model_sfdr_40m``: 48.93 dBc worst at ss_cold with 8 of 10 samples under 55 (CI run E). Pending (``delay_mismatch_budget``, ``model_sfdr_40m``).
   * - R37
     - The clock edge slows with the number of drivers that switch, and the model misses it.
     - The ckb and crossing probe on the tone at ss_cold, increment 200; the model within 2 dB of every tone of ``make tones``.
     - Not built: ckb's load still depends on how many slaves flip, and the model's edge bench flips one slave at a time. The model is within 2 dB at 5 of 13 tones (``doc/tones.md``, runs of 2026-12-24 from 09:33). Pending (``ckb_step_delay``, ``model_tones_agreement``).
   * - R38
     - The model's own worst tone (increment 192, an even number of periods) was never run on transistors.
     - Increment 192 at tt and ss_cold on transistors against the model, in the tones record.
     - Not built: ``tools/stimulus.py`` refuses an even number of periods in 128 samples, so ``doc/tones.md`` has no run at increment 192. Pending (``tones_even_periods``).
   * - R39
     - The first CI budget did not add up.
     - A budget of 300 CPU minutes from each bench's measured cost and named levers, with the 2-core case as a risk.
     - Not built: no budget per bench is set against measured cost; the wall minutes per bench of CI runs E and H stand in ``ci_budget``. Pending (``ci_budget``).
   * - R40
     - offset_inl cannot run as operating points: each master-slave driver has two stable states at DC.
     - offset_inl stays a transient, budgeted at 65 CPU minutes.
     - It is a transient (``benches/offset_inl.sp``): 20 seeds, 0.111 to 0.288 LSB (CI run E; worst 0.2884 in the CI run of 2026-12-25 at 21:26 on a clean clone of acf0ad1). Its CPU minutes against the 65 are not measured on this tree (157 wall minutes summed on a loaded machine in CI run E). Pending (``ci_budget``).
   * - R41
     - The clock buffer has no room for its wire loads.
     - Row ``clkbuf_current`` (<= 83.3 uA at tt) with a wire load on every inner node of the clock buffer.
     - Not built: the clock buffer's inner nodes carry no wire load; ``clkbuf_current`` is 82.61 uA at tt (the CI run of 2026-12-25 at 21:26 on a clean clone of acf0ad1, schematic). Pending (``inner_wire_loads``).
   * - R42
     - The 5 ps budget came from the shared-driver model.
     - The budget per edge set on the model with each cell's own driver, by scaling each sample's delay offsets.
     - Not built. Pending (``delay_mismatch_budget``).
   * - R43
     - A stiffer switch gate does not cure the step delay.
     - None of its own: the cure is at the clock (R37).
     - No stiffer gate is in the design; the cure at the clock is not built. Pending (``ckb_step_delay``).
