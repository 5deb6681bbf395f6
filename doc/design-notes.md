# Design notes

Each entry is a design failure met on the way: what failed, where it showed, its cause and the fix.
Figures are from the schematic at the corner named.

## Integration

- Co-simulation, tt: ngspice hung at the first clock once the decode's 39 controls left Icarus as one
  39-bit port. The Icarus bridge carries at most 32 bits a port. The wrapper now has two output ports,
  20 offset controls and 19 vernier controls, which d_cosim lists as one output vector.
- Co-simulation, tt: with the two output ports written as two bracketed lists, d_cosim took the second
  list for inout ports and warned of mismatched counts. Every output bit goes in one list, in port order.
- Co-simulation: a bench-side phase accumulator in Verilog could not run beside the decode, because
  ngspice loads one Icarus simulation a process ("This VVP simulation has already run"). The benches'
  clock, reset, PD and phase words now come from d_source vector files that `tools/stimulus.py` writes.
- tone, tt: the first whole-macro run did not finish in 30 minutes. Three causes added up. `tran 10p`
  capped the time step at 10 ps; `reltol=1e-4` doubled the Newton work; and ngspice lowers the
  truncation tolerance from 7 to 1 whenever XSPICE devices are present, which tripled the time points at
  every edge. The decks now use `tran 100p` (steps up to 100 ps between edges), the default reltol and
  `set xtrtol=7`. On a 20 ns slice this cut the work 5 times and moved the settled levels by under
  0.002 LSB.
- tone, ss_cold and tt at VDDA 1.32 V: two runs stopped with 'timestep too small' (a step of 1.25e-22 s,
  no node named) at 541 ns and 251 ns. A step that small is one rounding unit of the time itself: the
  decode's input bridges, with a 1 ps delay, posted events a hair after analog time points, and the solver
  could not take the one-unit step to them. A larger `itl4` did not help. With the bridge delay at 20 ps
  (and 230 ps in the co-simulation, keeping the 250 ps clock-to-output time) the same case runs through.
- wakeup, ss_cold: the output never moved, and the first wake-up figure read 0 us. With PD asserted at the
  operating point the drivers' local supplies float, the operating point failed, and ngspice's fallback
  transient operating point left the XSPICE stimulus dead for the whole run. A 1 Tohm shunt on every node
  (`rshunt`, a few nA in all) lets source stepping converge. The wake-up figure now also refuses a record
  that does not start powered down and end at the peak code.
- pd, ff_hot with VDDD 1.08 V: the power-down current read 2.7 mA, the whole DAC still on. The operating
  point failed at this supply pair even with the shunt, and the fallback left the stimulus dead, so PD never
  arrived. The pd bench now starts without an operating point: the supplies ramp up over 20 ns with reset held
  for eight clocks, then the bench runs its clocks, PD and clock stop as before. Every bench's figures now
  fail when the log shows the fallback.
- pd, ff_hot: the first gate-level decode drew about 1 mA from VDDD with all 78 outputs half-way. Yosys had
  split the vector ports into bit names (phase[3]), which the converter did not map, so the decode's inputs
  were left open. The converter now takes both forms and refuses a netlist whose port bits are not exactly
  the view's.
- dcsweep: stepping all 1024 phase words costs about an hour of CPU a corner. The second and fourth
  quadrants set exactly the control words of the first and third (the fold is a one's complement), so
  the bench steps the 512 words of the first and third quadrants and the deviation is taken over all
  1024 codes from them. A test checks that the mirrored words are equal in the table model. Even so, one
  sweep took about 75 CPU minutes at a corner, which set the length of the whole sign-off; the bench now
  runs four quarter sweeps side by side, each with its own settling clocks.
- offset_inl, tt, seeds 7, 11 and 20: each stopped with 'timestep too small' about 0.8 ns after a rising
  clock edge, with several drivers' master latches half-way through flipping. The node ngspice names (iref,
  xbclk.net1) is only the first free node in matrix order, not the cause. A larger itl4 changed nothing;
  trap integration and gmin only moved the stop later. Gear with reltol 1e-4 (default 1e-3) resolves the
  regenerating latches in smaller Newton steps, and the offset deck now runs with it: all 20 seeds run,
  worst INL 0.2365 LSB. A tighter tolerance costs time but eases no check. The tone deck stops the same way at
  ss_cold with VDDA 1.32 V; a trial of it with the same setting ran through (0.0343 LSB, 67.3 dBc, in
  26 minutes), but the committed tone deck does not carry it yet.
- pd, ff_hot: the gate-level decode drew 386 uA from VDDD in power-down, against 39.5 nW of cell leakage
  in OpenSTA. Yosys's `insbuf` ran after the last `opt_clean`, and seven of the buffers it added for
  aliased control ports took their input from a merged alias net that nothing drove, which floated at half
  VDDD. The script now cleans after splitting the ports and again after `insbuf`, so the buffers hang on the
  driven control bit, and the SPICE converter refuses any cell input that nothing drives. VDDD in
  power-down is now 1.79 uA at ff_hot.
- Synthesis: several control outputs are driven by one merged register (for example the thermometer
  bits that are always on in the positive half), so the gate netlist had port aliases that a SPICE
  subcircuit cannot express. Yosys now inserts a kit buffer for each aliased port.
- tone, ss_cold with VDDA 1.32 V (and tt with VDDA 1.32 V at other increments, 39 MHz at ss_cold): 'timestep
  too small'. With the latch nodes saved, the stop came at 126.06 ns, 0.28 ns after the drivers' ck rose: 17 of
  the 39 master latches stood at 0.50 to 0.56 V, mid-flip; the last accepted step was 50 ps, then Newton failed
  and the step fell to 1.25e-22 s. At reltol 1e-4 the same flips pass in 8 to 47 ps steps, crossing 0.24 to
  0.28 ns after ck and at full swing by 0.36 ns, so the latch is sound and the stop was the solver's. Fix: the
  tone deck runs with gear and reltol 1e-4, like offset_inl. It takes 2.2 times the time points (tt: 29.7k
  against 13.7k); ff_hot now takes about 40 minutes on one thread. The power row moved to a short deck
  (`benches/power.sp`, the tone's first 32 judged clocks): 3.99 mW at tt against 4.07 from the whole tone.
- pd, ff_hot with VDDD 1.08 V (CI run of 2026-12-22): 'timestep too small' at 107.5 ns (node iref_low, the
  first free node in matrix order), with the new bias; the post-processing had no check, and the bench printed
  0 uA for every current (signoff itself refused the run as giving no value). The pd deck now runs at
  reltol 1e-4 like the tone deck (2.12 uA there), and `tools/bench_post.py` fails any run whose log shows an
  aborted transient.
- CI time (R17), first attempt: the CI run of 2026-12-22 took 68 minutes of sign-off. The sign-off starts its
  runs in row order (the specification's rows, then the project's, each with its `at` values), so the tone's
  crossing rows, last in the file, started at 45 minutes and ended at 65, while the rest had ended by 52. The
  tone at tt spends 107 of its 118 s per 80 ns evaluating devices (1,510 PSP instances, 1,053 of them in the
  drivers; 27 % of time points rejected), so another matrix solver would not help. The sign-off's CPU adds up to
  about 414 minutes (tone 95, dcsweep 144, offset_inl 110, wakeup 30, pd 16, power 7, drivers 9): 52 minutes at
  best on 8 cores. The rows that only ask for whole-macro runs at crossings now come first among the project's
  rows. The drivers are flip-flops, so the sweeps can't become DC operating points. Result (CI run of
  2026-12-23, 02:11): those tone runs still started at 37 and 44 minutes and the sign-off took 68 minutes; it
  does not start its runs in row order. Not met.
- wakeup, ss_cold, array as drawn (CI run of 2026-12-23, 02:11): the operating point, which starts powered
  down, failed (gmin and source stepping) and the fallback left the stimulus dead, so the row had no value. With
  the VSS mesh the array's rails are 460 resistors of a few milliohms to an ohm. 1 Gohm node shunts in the
  wake-up deck (instead of the macro bench's 1 Tohm) converge it at once; they leak about 1 nA a node.
- pd, ff_hot with VDDD 1.32 V, same CI run: 'timestep too small' at 107.5 ns (node xbp9_low.net1), where the
  same deck at reltol 1e-4 had run through on the netlist of another `make layout-pex`: Magic's coupling
  capacitors come out in another order and split between builds (the totals agree), which moves the solver's
  path. At reltol 1e-5 the deck did not finish in the bench's 30 minutes on a loaded machine (sim of
  2026-12-23), so it stays at 1e-4.
- Array's netlist, every build: `tools/array_pex.py` now sums Magic's capacitors between each pair of ports into
  one, drops those at zero and sorts them by the pair's names, so one GDS always gives one netlist (two builds of
  2026-12-23 byte for byte the same, where Magic's own two netlists differed). On it the pd stop at ff_hot with
  VDDD 1.32 V came back at 107.5 ns (node xbp9_low.net1), where the clock is stopped and the phase inputs still
  toggle: it was the deck, not the build. Trials from the same run folder to 130 ns: abstol 1e-13 (default
  1e-12) and a 1 ns step cap each ran past it in about 18.5 minutes; reltol 5e-5 had not got there by then. The
  pd deck now runs at abstol 1e-13: both VDDD runs go through at ff_hot, 2.274 uA from VDDA, 0 unresolved
  decode outputs (sim of 2026-12-23, extracted array); dcsweep at ss_cold (0.890 LSB, 0.111 LSB) and the
  wake-up at the three corners (0.81, 0.81, 0.84 us) also run through on the deterministic netlist.
- CI time (R28), second attempt: gear at reltol 1e-4 costs 2.2 times the time points, and four decks carry it
  for the drivers' master latches. The latch nodes have no wire load of their own, only their devices' junctions
  and gates. Trials of 2026-12-23 (scratch copies of the decks, gear at the default tolerance): the power deck's
  220 ns at ss_cold with VDDA 1.32 V stopped at 61.0 ns ('timestep too small', 1 ns after CLK rising); offset_inl
  at tt stopped on 6 of its 20 seeds. With 0.5 fF on each master node and 1 fF on each slave node (a few um of
  metal-1) the power deck ran through at tt in 5,449 time points against 12,660 at reltol 1e-4 (2.73 mA both),
  and all 20 offset_inl seeds ran through with the same INL as at reltol 1e-4 (0.1109 to 0.2885 LSB). The tone
  at ss_cold with VDDA 1.32 V still stopped at 446 ns. With these wire loads, driver_cell at tt gave a crossing
  spread of 8.13 ps (8.52 without), and dcsweep at ss_cold a worst level of 0.1506 LSB (0.1115 without). The CI
  run of 2026-12-23 at 17:33 on them (commit d2c76c9) showed the cost: the model bench's edge deck failed its
  operating point on 5 of the 10 ss_cold samples (every stepping failed, then the transient fallback stopped,
  trouble at node clk), where the same samples with the driver as it was run through. Nodesets on every latch
  node, more gmin and source steps, cshunt and a ramped transient operating point did not mend it. Not kept:
  the driver is as it was and offset_inl is back at reltol 1e-4.
- CI time (R28), third attempt: the CI run on commits d2c76c9 to 303ef9f did not finish in the landing's two hours
  (the sign-off alone ran 6861 s). A sample of the model bench took 5.5 minutes (signoff sim at tt, 2026-12-23 at
  22:03): 3 s of cells, 7 s of wake-up, 2 minutes of edge transient and 180 s of model in Icarus for 8.2 million
  points. The same sources built in Verilator (`tools/model_run.py --engine verilator`, the bench's default) run
  the sweep in 13 s after a 12 s build, and write Icarus's dump byte for byte; every model test runs in both. Two
  reads had differed: Verilator's `$sscanf` returns -1 where its input ends before the format (Icarus returns the
  fields read), so every line is now read with a closing word after its last field; and a 2-state simulator sees
  no edge on RST_N set to 0 at time 0, so the bench now falls from 1. Phase words are applied 1 ps after the rise
  instead of by a non-blocking assignment in an initial block, which Verilator runs as a blocking one.
- CI time (R28), tolerance: the decks that ran at gear with reltol 1e-4 for the drivers' latches (tone, agree's
  tone, offset_inl, power, pd). Trials of 2026-12-23 (scratch copies, signoff sim): at the default reltol with
  abstol 1e-13 the power deck ran through at ss_cold with VDDA 1.32 V (4,252 time points; the default alone
  stopped at 61 ns), but offset_inl seed 3 stopped at 125.9 ns and the tone at that crossing at 236 ns; a charge
  tolerance of 1e-16 ran offset_inl in more points than reltol 1e-4 (9,600 against 7,600). Reltol 3e-4 with
  abstol 1e-13 ran the tone at tt (20,572 points against 29,675 at 1e-4; 67.06 dBc against 66.77, sample error
  0.0804 LSB both), at ss_cold with VDDA 1.32 V (67.96 dBc, 0.0787 LSB) and at ff, 85 C, 1.08 V on 286 ohm/sq
  (66.26 dBc, 0.1027 LSB; CI run D 65.97, 0.103), pd at ff_hot at both VDDD (2.274 uA, 0 unresolved, as at 1e-4)
  and offset_inl's 20 seeds (seeds 1, 2 and 9 at 0.1294, 0.1949 and 0.2884 LSB against 0.129, 0.195 and 0.288 at
  1e-4). The five decks ran at it in CI run E (.ci/run of 2026-12-23 at 23:56, clean clone of fc9beca): 0.7 times
  the time points, the SFDR 0.3 dB higher at tt. But in that run the tone at ss_cold stopped at 81.4 ns and pd at
  ff_hot with VDDD 1.08 V at 107.5 ns ('timestep too small'), cases that the trials had not run or had run through.
  The tone and pd decks are back at reltol 1e-4 (pd with abstol 1e-13); offset_inl (20 seeds in the trial and
  in CI run E, 0.111 to 0.288 LSB) and power keep 3e-4. The cause, the latches' steps, is not mended.

## Bias, unit array, cell and load

- headroom, ff_hot (device characterisation): with the drivers' switch, L = 0.5 um, the switch kept only 21 mV of
  vds - vdsat with the output 0.2 V down. Its margin is roughly its VT less the output drop, and the VT at L = 0.5 um
  is too low when hot and fast. We moved to L = 0.2 um (higher VT from the halo), which costs 70 mV of tail at ss_cold.
- headroom, ss_cold: the first cut (switch 0.5 um per LSB) left 51 mV on the 0.5-LSB cells' top finger and cascode.
  The tail at 0.53 V was the limit. We widened the switch to 0.6 um per LSB for 12 mV more tail, and raised VBC by
  10 mV (VBC branch 50 to 52 uA). The result is 56 mV at ss_cold and 60 mV on the switch at ff_hot.
- headroom, ss_cold: doubling the cascode to 2 um per LSB gained only 9 mV between source and cascode, and cost
  twice the VBC gate area and tail capacitance. We kept 1 um per LSB.
- headroom, ff_hot: the bias drew 551 uA from VDDA against 550 uA. The L = 1 um PMOS mirror gains several percent
  at 1.32 V through its output conductance. We halved the reference branch to 25 uA and mirror it x16 to the master.
  Now 526 uA at ff_hot and 498 uA at tt.
- headroom, every corner: the peak-code figures were lost after the zero-code op, because each op makes a new plot.
  We carry them across in `set` variables.
- finger_match, tt and ss_cold (20 samples): the kit's Monte Carlo gives 0.81 % at tt and 0.92 % at ss_cold per
  finger, against 0.8 % and 0.9 %. VT and mobility alone give 0.73 % and 0.84 %. The rest is the kit's 4 nm width
  term on a 1.1 um finger. Not fixed: a 1.3 x 10 um finger (13 um2) measures 0.79 % and 0.89 %, and 1.0 x 11 um would
  cost about 20 mV of source headroom at ss_cold.
- headroom at every temperature and supply (R14), first cut: least vds - vdsat -63 mV at ss, 85 C, 1.08 V
  (cascode), -40 mV at tt and -15 mV at ff there. VBC was the VGS of a long diode, which rises with temperature,
  while the tail (VDDA less the switch's VGS) does not. The budget of the 64-LSB stack at ss, 85 C, 1.08 V was
  0.869 V of output less 0.337 + 0.158 + 0.148 V of vdsat (source, cascode, switch): 226 mV of margin. The switch
  keeps 125 of it, because its margin is its VGS less its vdsat less the load's drop, and its VT at L = 0.2 um is
  94 mV lower at ff: at ff, 85 C it has only 55 mV. That leaves 99 mV for source and cascode together, short of
  100 even with a perfect VBC. Three changes close it:
  1. The finger went from W = 1.1 to 1.5 um at L = 10 um (15 um2). The overdrive falls by 14 % and the source's
     vdsat by 38 mV hot; the current matching stays (the VT term's area gain equals its overdrive loss, the width
     term shrinks): finger_match 0.765 % at tt and 0.866 % at ss_cold (rms over 20 samples of 100 fingers,
     against 0.8 and 0.9 %; it was 0.81 and 0.92 % at 1.1 um).
     The VBN line grows from about 120 to 160 pF.
  2. VBC now comes from a replica (`rivane_bias`): 31 fingers on VBN fed 0.84 of their saturated current sit in
     triode near the sources' own vdsat, and a short, dense diode on top (2.4/0.3 um) adds a VT step. Tried: the
     diode at L = 0.5 um (density 6.4 times the array cascodes') put the sources 66 mV over vdsat at -20 C and
     94 at 85 C (rising with temperature, the cascode at 41 mV hot); at L = 0.25 um 42 and 43 mV (flat) but the
     level moved 40 mV for 1 um of width; L = 0.3 um gives 70 to 78 mV from -20 to 85 C at every process.
     With 0.96 of the saturated current instead of 0.84 the margins were the same, but VBC overshot to 1.2 V at
     wake-up and fell back at the fingers' 2 uA surplus: bias_wake 1.09 us at ff_hot. At 0.84 it is 0.92 us.
  3. The small cells' narrow devices had a higher VT: the 0.5-LSB cell's switch VGS was 38 mV over the 64-LSB
     cell's, which took that much from its cascode (-5 mV hot). Their cascodes and switches get extra width (see
     `rivane_cell`). Too much (0.7 um on a 0.5-LSB switch) left its switch 43 mV at ff, 85 C; 0.2 um is right.
     The switch went from 0.6 to 0.55 um per LSB for 3 mV more at ff, 85 C.
  Now (headroom, all 18 temperature and supply points at each corner, schematic, sims of 2026-12-22): least
  margin 53.1 mV at ss, 85 C, 1.08 V (cascodes and the anchor's source) and 54.7 mV at ff, 85 C, 1.08 V (switch).
- full-scale current over supply (R15): the plain mirrors moved it 26 %/V (1.90 to 2.22 mA). A PMOS cascode with
  its own bias diode did not fit at 1.08 V: the bias diode needed the NMOS reference's output at 0.12 V. Both
  mirrors are now self-cascode pairs (an upper device 4 to 8 times stronger keeps the lower one at the same VDS on
  both sides) and the VBN master has a cascode on VBC at the array's density, so its fingers see the array's VDS.
  With L = 1 um uppers in the reference the current still rose 1.7 % from 1.08 to 1.32 V; at L = 2 um 1.0 %.
  PMOS uppers of L = 0.5 um starved the VBC branch, which has only 0.25 V: least margin 18 mV. Now 1.977 to
  2.041 mA over every corner, temperature and supply (full_scale_hold row, 1.94 to 2.06 mA).
- headroom bench: when the array's device names changed, the old bench printed a source margin of 0 for every
  corner and the rows went on. It now reads the array at its ports only, writes every margin to a file, and
  `tools/headroom_post.py` refuses a missing, repeated or empty one.
- rppd crossing, ff_hot with rsh_rppd 286 ohm/sq: the load is 108.5 ohm and the switch keeps 42.1 mV (row 50).
  Narrowing the switch for more VGS takes the same millivolts from the cascode at ss, 85 C, 1.08 V, which has
  3 mV to spare. Listed (`rppd_wcs_headroom`); the swing there is 0.442 V (row 0.34 to 0.46).
- rppd crossing, second and third attempts (headroom sims of 2026-12-23, extracted array): a switch of L = 0.15 um
  (for 0.2) keeps 72.9 mV at the crossing, but the cascodes of the 2- and 4-LSB cells fall to 21.8 mV at ss,
  85 C, 1.08 V (53.2 before); a cascode of 1.5 um per LSB (for 1.0) with a switch of L = 0.17 um keeps 59.4 mV at
  the crossing and 17.6 mV at ss, 85 C, 1.08 V. With the gate at VDDA and the load's drop fixed, the switch's VGS
  sets both margins, one up as the other goes down, and the cascode's width does not buy the difference back. Not
  kept; listed with its three attempts.
- rppd crossing at 1.08 V (R24; headroom sims of 2026-12-23, extracted array, other blocks schematic): at ff, 85 C,
  1.08 V the 0.5-LSB cells' switches keep 23.6 mV on 286 ohm/sq and 39.2 mV on 260 (the 64-LSB switches 28.3 on
  286); the cascodes keep 147.5 there. At tt, 85 C, 1.08 V the least is 69.1 mV on 286 and 69.2 on 260 (the anchor's
  source). The row at 1.32 V (`rppd_wcs_headroom`, 42.4 mV) is not the switch's least: its margin is its VGS less
  its vdsat less the load's drop, whatever VDDA is, and at 1.08 V its source, the tail, sits 0.22 V lower, with
  less body effect on its VT. New rows `rppd_hot_headroom_ff` (not met) and `rppd_hot_headroom_tt` (met). The
  tone there (`sfdr_ff_hot_rppd_wcs`, `sample_error_ff_hot_rppd_wcs`; tone sim of 2026-12-23 at 15:29, ff, 85 C,
  VDDA and VDDD 1.08 V, 286 ohm/sq, extracted array, the cell as it stands): 66.07 dBc, 0.103 LSB, 0.433 V
  differential peak to peak, both met. The tone deck now reads `{rsh_rppd}` so that the rows can set it.
- headroom under mismatch (R26; `headroom_mismatch`, 20 seeds, headroom sims of 2026-12-23, extracted array, 286
  ohm/sq, 85 C, 1.08 V): at ss the least is 20.6 mV (the cascode of the 0.5-LSB vernier cell v3_0, seed 19), no seed
  at or over 50, median of the seeds' least 40.1; at ff -5.1 mV (the 0.5-LSB switch of v1_2, seed 4), median 4.4.
  Over the seeds the 0.5-LSB cells' cascode margins spread 12 to 16 mV (sd) at ss, their switch margins 10 to 14 at
  ff, as A_VT / sqrt(WL) gives for the switch (12.6 mV) and cascode (6.6 mV) together. Even the 64-LSB cascodes
  spread 3.3 mV: VBC itself moves 3.55 mV (sd) from seed to seed, correlated 0.90 with them, from the replica's
  short diode (2.4 by 0.3 um, 4.6 mV by A_VT), a term common to every cell.
- headroom under mismatch, sizing the small cells for matching (scratch copies of `rivane_cell`, headroom sims of
  2026-12-23, extracted array, 85 C, 1.08 V; none kept):
  1. Switch and cascode of the cells under 8 LSB at twice the width and length (switch L = 0.4 um, cascode 1.0 um):
     the halo's VT falls with length, the switch's VGS by about 75 mV: ff, 286 ohm/sq, -47.0 mV.
  2. A narrow, long switch under 8 LSB (0.3 by 1 um, to keep VGS by density at 10 times the area): the VT at 1 um
     outweighs the density; the 0.5-LSB switch -32.7 mV at ff, 286 ohm/sq, and the wider cells starve.
  3. Switch width times 2 at L = 0.2 um under 8 LSB: the small cells' cascodes gain about 40 mV at ss (the 1-LSB
     94.3), and 14 of 20 seeds hold 50 mV at ss (least 47.2, the 8- and 16-LSB cells and the VBC term), but the
     switches lose the same at ff: 19.8 mV on 234 ohm/sq, where `headroom_margin` (ff_hot) has 55.0.
  4. Switch at L = 0.13 um, width times 2 and 3 under 16 LSB: the shortest device's VT buys back the width's VGS
     only at about 1.6 times the area (sigma about 20 % lower); times 2 raises the small switches 3 to 21 mV at ff,
     286 ohm/sq, times 3 lowers all but the 0.5-LSB one, by up to 21 mV.
  5. Sized for ss: switch width times 3 under 2 LSB and times 2 under 16 LSB, cascode under 8 LSB at L = 1.0 um and
     1.4 times its width, VBC's diode 2.5 um wide (VBC 5 mV lower, for the common term): at ss, 286 ohm/sq all 20
     seeds hold, least 52.9 mV. The small switches lose 40 to 50 mV of VGS: at ff -20.3 mV on 286 and 9.8 on 234
     (`headroom_margin` broken), at tt, 286 ohm/sq 27.5 mV.
  With the gate high at VDDA the switch's VGS splits one budget between the switch at ff and the cascode at ss, and
  matching needs area that at L = 0.2 um lowers that VGS. With sizing 5 and the gate high emulated by a bench
  source (VDDA less dgate, no circuit), 20 seeds at 286 ohm/sq, 85 C, 1.08 V: ff 47.6 mV at dgate 0.10 V (a
  switch), 55.8 at 0.11, 49.4 at 0.12 (a 16-LSB cascode); tt 46.3 at 0.04, 50.5 at 0.06, 34.6 at 0.08; ss needs
  dgate 0. A gate level that tracks process must hit about 0.11 V at ff and 0.06 V at tt within about 5 mV, under
  the sign flip's load (R31). Not built; the cell stays as it was, and `rppd_hot_headroom_ff` and
  `headroom_mismatch` are listed.
- VBN master's cascode (R27; headroom deck with the bias's operating point printed, sims of 2026-12-23, extracted
  array): in triode hot, against its comment: VDS 96.5 mV against a vdsat of 160.9 mV at ff, 85 C, 1.08 V, 35 mV
  short at tt, 85 C, 1 to 2 mV at ss, 85 C, 7 mV at ff, 27 C. Its drain is VBN, its source the fingers' drain, which it
  holds at the sources' VDS, so its VDS is VBN less that: under any cascode's vdsat when VT is low. The fingers sit
  at 353.7 mV against 371.6 at the 64-LSB sources and 387.3 at the 1-LSB source, and a 1-LSB cell carries 1.0044
  times a master finger's current (1.0005 at ss, 27 C, where the cascode is saturated). Widths at ff, 85 C, 1.08 V:
  820 and 3,280 um (for 205) drop its VDS to 25.5 and 4.4 mV; 102 um leaves it 29 mV short with full scale at 2.033
  mA; 51 um saturates it (20 mV over) but puts the fingers at 233 mV: 1.083 times the current, full scale 2.162 mA
  against 2.06. Kept at 205 um; the comment now gives these figures.
- unit array drawn (Magic): the kit's generator always draws at the origin (`mos_draw` sets `box values
  0 0 0 0`), so 1,260 calls drew one finger and LVS saw no devices. Fix: draw once into the cell `rivane_finger`
  and place it with `getcell`.
- unit array drawn, Cnt.b (302 errors): `load -force` adds to an old .mag left in `build/layout`, so contacts of
  the previous plan stayed and their cut grids met. Fix: the script deletes the old .mag files first.
- unit array drawn, VSS drop hidden: with taps under every rail, Magic joins all taps into one ideal substrate
  node, which shorts the rails together; array_currents read 0.010 LSB, and even a broken strap mesh read 0.005.
  Fix: taps on their own metal-1 strips and buses, meeting VSS only at the centre column; metal-5 straps added
  to the mesh. The row then reads 0.050 LSB at tt and 0.057 at ss_cold (extracted with resistance), with a
  centre-high bowl. The extraction gives VBN 2.62 pF and unary drains about 190 fF, against the schematic's
  estimates of 1 pF and 60 fF; the schematic now carries those figures.
- unit array drawn, finger width: when the fingers went from 1.1 to 1.5 um (headroom, above), the script at a
  2.5 um pitch gave 453 M1.b errors and open dummy gates: the dummies' metal and the VBN line's ends were drawn
  to the 1.1 um finger's gate-contact strips (0.85 um from its centre). They now follow the width (`GE`), and
  the drawing passes DRC and LVS at 1.5 um. Its wiring in the schematic-level benches is still the 1.1 um
  extraction's, scaled by the columns' height (1.19); the array_currents row is on the new extraction.
- unit array in the macro's benches (S1): Magic's RC extraction of the array (1,260 extracted devices and its
  resistance network) made offset_inl take over 30 minutes a sample, and a first extraction from the .mag rather
  than the GDS put 107 fF of gate-to-diffusion capacitance on every finger that the GDS does not have. The
  macro's benches now take the netlist of `make layout-pex` (`tools/array_pex.py`): the schematic's 87 devices,
  each on the rail node of its site, the VSS mesh as the script drew it (460 resistors at the extraction deck's
  sheet and cut resistances, from the script's own list of pieces) and Magic's capacitance extraction of the GDS
  (781 capacitors, 99.9 % of its 6.126 pF). The kit's `Rparasitic` subcircuit for the mesh resistors is refused
  by the sign-off's extracted-netlist check (no kit device, resistor or capacitor), so they are plain resistors,
  as Magic writes its own. offset_inl at tt takes 337 CPU seconds a sample on it, as on the schematic. The wire
  loads that stood for the array in `rivane_top`, `bias_wake` and the offset deck are gone.
- array_currents on that netlist, tt: 0.027 LSB (worst cell the 4-LSB binary, rail rise 305 uV), against 0.065
  LSB on Magic's RC extraction (about 680 uV). A mesh of metal-1 rails alone gave 0.033 and one cut per via
  0.044, so neither the straps nor the via arrays' count explain it; how Magic's resistance extraction splits the
  via arrays and rails is the likely rest, not confirmed. The array's own row stays on Magic's RC extraction, the
  larger figure.
- bias_wake at ss, 85 C, 1.08 V (crossing, extracted array): 1.036 us with the VBN line at 1.3 times its own
  (1.003 us at tt, 85 C), against 1 us; met at the three corners. Node voltages of the 1x run (0.90 us) split it
  in three: 0.2 us before the PMOS mirror conducts, while 25 uA pulls its gate (about 27 pF of self-cascode PMOS
  gates) down from VDDA; 0.35 us of VBN rising at the master's 0.4 mA into the array's gates; and the last
  4 mV of VBN with an 80 ns time constant (the master diode's gm on the line), with VBC overshooting to 1.03 V and
  back meanwhile. The first part is the one to cut: 50 uA into the PMOS diode with the master at x8 would
  nearly halve it for 25 uA more bias current (about 508 uA at ff_hot, row 550). Not made: it moves every DC
  figure, and the recorded runs of this state were made on the present bias. Listed under `crossings`.
- gate-high rail (`spice/rivane_gate_rail.spice`, bench `gate_rail`, `make gate-rail`, extracted array, the rest
  schematic, signoff sims of 2026-12-24 between 03:50 and 05:00): the rail that R24 and R31 ask for. An 8-LSB replica
  cell (array fingers, the 2-LSB cascode, 0.5-LSB switch fingers with their gates on the rail, drain on 1/128 of the
  load in rppd) and a divider from its drain to its cascode's source; an integrating amplifier sets the pass current
  so that the replica's tail sits midway, and where that asks for more than VDDA the pass sits fully on. At ff, 85 C,
  1.08 V on 286 ohm/sq the array's least switch margin with its gates on the rail was 92 mV (23.6 with the gates at
  VDDA) and the cascodes kept 84 mV; the equal split lies 68 to 77 mV under VDDA at ff, 85 C, 1.08 V and 55 mV at
  tt, less than the 0.11 V first estimated, because both margins move about 0.8 mV a mV of gate. PD 0.21 uA at
  ff_hot; the output stages' share of the sign flip (0.9 to 1.15 pC, from the driver's charge per edge) drops the rail
  7.7 to 9.5 mV on 113 pF of MOS gate (9,000 um2). Failures on the way: the amplifier's output could not pull the
  pass off at ff_hot (now a symmetric stage, rail to rail); a plain mirror left the pass 33 to 40 mV short of fully on
  at ss (a resistor now pulls its gate down when the amplifier saturates); an uncascoded NMOS mirror gave a gain of 15
  (cascoded: load regulation 16 to 3 mV); 104 to 215 kohm integrators rang (84 kohm); a plain diode mirror lost 5 to
  20 times its gain with the pass in triode (a mirror that sees the pass's drop, with a small diode beside it); whole
  drivers on the rail would take 2.7 to 3.45 pC at the sign flip (22 to 28 mV), so only the output stages are to
  move onto it.
- gate-high rail, its loop (`benches/gate_rail_ac.sp`, `make gate-rail-ac`: the loop broken at the replica switch's
  gate, VGHS, a sense wire tied to VGH at every instance; AC sims of 2026-12-24 between 09:45 and 11:15): the first
  cut had 8 degrees of phase margin at ff_hot with 300 uA of load and 30 with none. Causes and fixes: the output
  mirrors at L = 6 um put poles near 4 to 5 MHz under the crossing (now 2 um, and twice the amplifier's current,
  7.8 uA a side, from four array fingers); the 20 kohm pull-down resistor drove the pass gate in proportion to the
  pass's gm, so the loop's gain grew about 20 dB from tt with no load to ff_hot with 300 uA (now about 10 kohm,
  crossing 5.5 MHz at 51 degrees); 2.4 pF on the integrator left 43 to 45 degrees at ff, 85 C, 1.08 V with no load
  (now 2.7 pF; 3.0 pF gave 48 degrees but 0.3 us more wake-up). Now: 57.0 degrees at 1.11 MHz at tt with no load,
  48.9 at ff_hot, 45.9 at ff, 85 C, 1.08 V on 286 ohm/sq, 50.9 to 119 with 300 uA; at ss_cold the pass is fully on and
  the loop's gain stays under 0 dB. The shorter mirrors added an offset that moved VGH about 10 mV up at ff, 85 C,
  1.08 V (switch margin 76.8 mV): the divider's lower half is now 7 % shorter, 88.0 and 87.6 mV switch and cascode
  there. Cutting the mirror's source resistors to 10 kohm let the output sit at the NMOS cascode's floor (15 mV of
  input error), so they stay at 15 kohm. Costs: static 92 to 114 uA (63 to 87 before), load regulation 5 to 7 mV from
  0 to 300 uA where the pass is saturated (1.6 to 2.6 before) and 13 to 18 mV where it is in triode or fully on; the
  fully-on drop at ss, 85 C, 1.08 V is 7.7 mV at 100 uA. Its wake-up on its own bench (PD released, VGH within 5 mV
  of its final level) still misses 1 us at 5 of 14 points: 1.035 and 1.071 us at ff_hot, 1.25 and 1.16 us at ff,
  85 C, 1.08 V, 1.047 us at tt, 1.32 V on 286 ohm/sq (0.49 to 0.97 elsewhere). Cause, from its waveforms: for 0.3 to
  0.4 us after PD falls VBN is not up, so the amplifier is dead and VGH sits at VSS; then VBC overshoots to 1.05 to
  1.33 V for about 0.2 us, the midpoint rises and the loop drives the pass fully on, VGH to VDDA; the integrator winds
  up meanwhile (0.53 V on its capacitor against 0.32 V final at ff, 85 C, 1.08 V) and unwinds at the compensation
  zero's rate. An anti-windup clamp while the pass is fully on, or an integrator held until VBC settles, is the next
  step. Mismatch on that bench (20 seeds, 85 C, 1.08 V, 286 ohm/sq, at 2.4 pF): the rail's own offset from the equal
  split has a sigma of 9.3 mV at ff; at ss the pass is fully on (VDDA - VGH 7.3 to 8.1 mV) and the least margin,
  21.3 mV on a 2-LSB cascode, is the array's own mismatch against VDDA.
- output stages on the gate-high rail, in the macro: made, measured and not kept. `rivane_top` held the rail;
  `rivane_driver` had a VGH port for its pull-ups, pull-downs and their n-well, its latches stayed on the header's
  VDDA; every bench that holds drivers or switch gates took VGH from a rail instance (signoff sims of 2026-12-24
  between 10:20 and 11:35, extracted array, the rest schematic). Met with it: rppd_hot_headroom_ff 67.7 mV on 286
  and 68.1 mV on 260 ohm/sq at ff, 85 C, 1.08 V (23.6 and 39.2 with the gates at VDDA), rppd_wcs_headroom 74.9 mV
  (42.4), headroom_margin least 51.6 mV at ss, 85 C, 1.08 V, where the pass sits fully on 2.0 mV under VDDA;
  bias_wake 0.81 to 0.97 us over the corners (1.05 to 1.10 us with the rail's first cut, whose loop settled
  slower). headroom_mismatch 27.7 mV at ss and 34.8 mV at ff (20.6 and -5.1 before), both the 0.5-LSB cell v3_0 at
  seed 2. At tt: the tone 66.90 dBc with a sample error of 0.1155 LSB (66.77 and 0.0804 on VDDA; on the rail's first
  cut), wake-up 0.896 us, the model without mismatch 60.06 dBc to 40 MHz (59.27), driver_cell tail charge 1.903 fC
  (1.279), crossing spread 7.4 ps, driver 9.48 uA from both supplies; PD at ff_hot 2.17 uA. Why not kept: CI run G
  (`.ci/run` of 2026-12-24 at 11:44 on a clean clone of that tree, empty HOME, stopped at 38 minutes) gave the
  offset-DAC INL over its 20 seeds as 0.142 to 0.503 LSB, seed 14 over the 0.5 LSB row (0.111 to 0.288 on VDDA). At
  tt without mismatch the same deck gives 0.295 LSB at code 188 against 0.079 at code 898 on VDDA (sims of
  2026-12-24 at 12:25), and VGH, saved in that run, rises from 1.146 to 1.187 V over the sweep's 193 ns as the
  offset codes switch, where the rail's loop (about 1 MHz) cannot follow: every state of the sweep sees another
  gate level. How that level enters the settled currents, and why the loop moves it up rather than down under the
  output stages' charge, has not been split out; the tone's larger sample error at tt is likely the same. The rail
  needs a level that holds within a few mV under the drivers' switching from the first clock (a faster loop, or a
  reservoir and loop sized for the switching current, not only for one sign flip), before the output stages move
  onto it.

## Drivers and clock buffer

- driver_cell, tt: the first header (0.06 um per scale unit) let the local supply of the 64-LSB driver sag
  170 mV on each rising gate, and the gate held high sagged with it. The tail dipped 145 to 230 mV.
  We widened the header to 0.8 um per unit (64 LSB: 56 um); the dip of the 64-LSB cell fell to 14 mV.
- driver_cell, tt: small weights used a long-channel pull-down (L up to 2.4 um) to stay weak. Its gate area
  coupled the slave node's fall into the 0.5-LSB gate, which dropped 0.25 V before the crossing
  (crossing at 0.95 V, dip 135 mV). We now use L = 0.3 um for every weight, a fixed 1.4/0.5 um gate trim on
  each output and a fixed share of 6 units in the scaling, so the smallest devices are not clamped.
- driver_cell, tt: the trim on the slave nodes matched only the pull-up gates. The 64-LSB driver, whose
  pull-down gates are large, crossed 55 ps after the others. The trim now counts both gates, scaled by 0.65,
  a value taken from a three-point sweep (spread 48, 29 and 20 ps at 1.0, 0.5 and 0.75).
- driver_cell, tt: the first clock buffer (shifter nmos 0.8 um, last inverter 4/2 um) raised ckb 850 ps after
  CLK fell. We doubled the shifter and the first inverters and took the last stage to 6/3 um.
- driver_cell, tt: a 2 ps maximum step made the 39-driver bench take 11.5 CPU minutes for 44 ns; a 10 ps
  step with the default truncation control gives the same crossings.
- driver_cell, tt (open): the crossing spread over 0.5 to 64 LSB is 16 ps against a 10 ps target, with the
  16-LSB driver earliest and the 0.5-LSB driver latest; at ss_cold it grows to 29 ps. The fixed gate trim
  (an nmos with source and drain at VSS) has a flatter C(V) than the switch it stands in for, so the fixed
  share does not track over the swing. A trim biased like the switch, or a per-weight share, is the next step.
- driver_cell, tt: on the real cell (switch 0.6/0.2 um per LSB, a third of the stand-in's gate area) the
  fixed 1.4/0.5 um gate trim outweighed the small switches: the 0.5-LSB crossing came 30 ps after the
  32-LSB one, at 1.08 V against 1.13 V (spread 34.6 ps). Without the trim the order reversed (43 ps, small
  weights early). We took the trim to 0.6/0.5 um: 11.9 ps at tt (0.5 um gave 13.2 ps, 0.65 um 11.3 ps).
- driver_cell, tt and ss_cold (open): with the weights from 0.5 to 32 LSB inside 4 ps, the 64-LSB crossing
  stays 10 ps late at tt and 30 ps late at ss_cold. A 10% wider pull-up at 64 LSB made it later (21 ps
  at tt): the wider gate loads the slave node, whose trim is already at its minimum at 64 LSB, so the
  slave edge is the late part. A slave trim that counts the pull-up's Miller charge is the next step.
- driver_cell, tt: the extra charge counted as output current above or below the steady one took in the
  switch gates' feedthrough (21 fC at 64 LSB). The bench now subtracts the gate currents, which leaves the
  charge drawn through the tail: 4.3 fC at 64 LSB, 0.07 fC at 0.5 LSB, about 0.07 fC per LSB with a
  10 mV dip, so R1's 1 fC holds only up to 8 LSB. It scales with the cell, not with the driver.
- driver_arrival, driver_pd (R21): the 44.8/0.5 um switch, ideal 1.955 uA mirror and 2.6 um rppd are replaced by
  the real cell of each weight on array fingers, rivane_bias (IREF 50 uA, 1 Mohm, 1 pF) and rivane_load; in
  driver_arrival each 64-LSB copy has its own load and 445-LSB held cells a side, and 32 idle drivers complete the
  39 on the clock. arrival_shift 0.16/0.13/0.16 ps (tt/ss_cold/ff_hot) against 0.25 ps at tt on the old loads;
  driver_pd_current 15.74 nA at ff_hot, as on the old loads (earlier driver).
- driver_cell, tt (crossing, second attempt): a slave trim that counts the pull-up gate twice for its Miller
  charge, share 0.65: 45.6 ps, small weights late. The trim is already most of a small driver's slave load, and
  the fitted share had absorbed the Miller charge. Not kept.
- driver_cell, tt (crossing, third attempt): the share refitted on the real cells, 0.70/0.71/0.73 gave
  7.35/6.77/7.71 ps. With the switches of cells under 8 LSB widened (0.55 um per LSB plus 0.2 or 0.4 um), 0.71
  gave 14.32 ps and 0.65 gave 11.68 ps: the small drivers did not count their switches' extra gate.
- driver_cell, tt (crossing, kept): the output stage, header and trim scale with the cell's switch width in
  0.55 um LSB (`ue`), not with its weight; shares 0.65/0.68/0.69 gave 10.82/8.06/8.49 ps. 0.68 kept: 8.06 ps at
  tt, 17.2 at ss_cold, 6.19 at ff_hot. What remains: the 16- and 32-LSB output stages are faster (63 and 60 ps
  against 68 ps), and the 64-LSB slave edge is 12 ps behind the 8-LSB one.
- driver_cell, tt (tail charge, analysis): probes in a copy of the earlier 64-LSB cell split its 4.29 fC into
  3.94/3.17 fC (rising/falling) through the switches' bulk terminal, 1.03/1.06 fC of cascode current, 0.35 fC into
  the tail wire and 1.38/1.41 fC from the switch sources into the tail. The fast rising gate and the slow falling
  one put their gate-to-bulk charge into the substrate at different times, so it does not cancel inside the
  bench's integrals, and it never reaches the outputs. The parts through the tail are 0.016 to 0.022 fC per LSB:
  the 1 fC row can't be met at 64 LSB by the driver.
- driver_cell, tt (tail charge, second attempt): the pull-down doubled so that the falling gate overlaps the
  rising one: 3.66 fC, but a 31 mV dip, 56 % more cascode charge and 19.6 ps of spread. Not kept.
- driver_cell, tt (tail charge, third attempt): pull-down at 0.7, crossing at 1.149 V, which holds the tail: dip
  7.1 mV, cascode charge -5 %, 4.67 fC. Not kept. Now 4.77 fC with the kept driver (unmet, listed).
- driver_cell, driver_arrival, driver_pd: the sources under the test cells and the held cells were fingers of
  1.1 x 10 um, the array as first planned, while the array is drawn with 1.5 x 10 um fingers: every cell in
  these benches ran at 0.73 of its current. It showed in the model's characterisation, whose edge currents came
  out 27 % under the same cells' DC currents on the drawn array. The benches now carry the array's finger
  (1.5 um, 0.51 pF of diffusion). At tt (sim of 2026-12-23, schematic): tail charge 4.00 fC (4.77 before),
  crossing spread 8.52 ps (8.06), tail dip 20.3 mV (18.0), 64-LSB driver 9.96 uA, clock buffer 82.6 uA, arrival
  shift 0.15 ps, driver power-down current 0.18 nA.
- driver_cell, tt (tail charge, R25): the row summed the drain and gate currents into the cell, so the switches'
  gate-to-bulk charge, which leaves through the bulk and never passes the tail, counted as tail charge (4.00 fC).
  The bench now writes the cascode's channel current and its drain's capacitances as device quantities (the kit's
  PSP device shows no terminal current), and `tools/bench_post.py driver_cell` takes the current from the switch
  sources into the tail: the channel current plus the charge on the cascode's drain (cdd + cjd + cgdol on the tail,
  cdg + cgdol on VBC, cds on its source node) and on the tail wire. On a lone 64-LSB cascode with all three
  terminals moving this gives 1.2656 fC against 1.2652 fC in a series source; the channel current alone would
  read 0.185 fC. At tt (sim of 2026-12-23, schematic): 1.279 fC at 64 LSB, 0.750 at 32, 0.079 at 0.5 (the two
  edges alike). Split at 64 LSB (each part's larger lobe; they do not add): cascode channel 0.19 fC, cascode drain
  (38.8 fF: junction, overlap, intrinsic) 0.86 fC, tail wire (14.8 fF) 0.33 fC, VBC and source-node terms 0.05 and
  0.04 fC. The tail rises 5.2 mV 0.95 ns after CLK falls and falls to 9.2 mV under its level at 1.08 ns: 54 fF of
  the cascode's own drain and wire swing 14 mV. Not met; not mended (listed).

## Real-number model

- model, ss_cold sample 8 (signoff sim of 2026-12-23 at 16:36): the edge deck's operating point failed every
  stepping, and its transient fallback stopped at the clock buffer's inner node (xbclk.net1), so the sample had no
  figure. With a 1 Tohm shunt on every node (`rshunt`, as the macro's benches) the same deck ran through, but
  sample 4, which had run through without it, then stopped the same way (edge decks of the CI run of 17:33 rerun
  by hand, 2026-12-23). The DC operating point of this deck fails at every ss_cold sample (gmin and source
  stepping; at tt and ff_hot source stepping converges), and the transient fallback that stands in is fragile:
  nodesets on every latch node, gmin up to 1e-9, 200 source steps, cshunt and a ramped transient operating point
  did not converge sample 2 or 4. Not mended; the deck keeps the shunt, and one ss_cold sample of the model bench
  gives no figure (listed under `model_sfdr_40m`).
- model, characterisation (sim of 2026-12-23, tt): the edge bench's currents came out 27 % under the same cells'
  DC currents on the drawn array. The driver benches' sources were 1.1 um fingers (see the drivers' notes); they
  are 1.5 um now, and the model's edges are taken on them.
- model, characterisation: a 50 ps or 100 ps step cap in the edge transient (it runs at the 10 ps print step)
  would halve its 2 minutes, but moved the per-weight delays by 25 to 30 ps and the 64-LSB charges by 15 to 25 %
  against the run at 10 ps. Kept at 10 ps.
- model, run time: the first whole sweep (increments 1 to 204, 1024 samples each) took 6.7 minutes a parameter
  file: 205 s in Icarus for 10.3 million points and 187 s in the Fourier series (points times 512 harmonics).
  The series is now summed clock period by clock period (`measure.fourier_pwl_clocked`: the model's points keep
  fixed offsets from the clock, so the terms of one offset over all periods are one FFT; the same integral,
  within 1e-8 of `fourier_pwl` in its tests), 1.6 s; and both outputs take one tau (the mean load on the mean of
  the all-on and all-off capacitance; the loads differ by well under 1 %), which halves the model's events: 110 s
  a sweep. A sample of the model bench now costs about 4 minutes: 2 minutes of edge transient and 2 of model.
- offset_yield, tt (R33, `make offset-inl-yield`, 2026-12-23, model DC on the extracted array): 200 seeds of the
  offset DAC's INL from each cell's DC current and conductance (the model's cells deck) in 4 minutes on two
  processes, against about 19 CPU-hours of offset_inl: 200 of 200 at or under 0.5 LSB, worst 0.336 (seed 51), mean
  0.183, sigma 0.056; offset_inl's 20 seeds on transistors (CI run C) span 0.111 to 0.288, mean about 0.18. A seed
  number does not pick the same devices' draws in both: the kit draws each device's mismatch in netlist order, and
  the offset_inl deck has 22 stimulus buffers, the clock buffer and 39 drivers where the cells deck has none. Seed 1
  gives 0.189 here and 0.129 on transistors; the same seed with the 39 cells listed in reverse gives 0.171 here. A
  DC copy of the offset_inl deck with its instances in their order (drivers unpowered, each offset cell's drains on
  zero-volt sources; analysis, not kept) draws the same devices: seeds 1, 2, 5, 9, 17 and 19 give 0.166, 0.196,
  0.243, 0.267, 0.129 and 0.260 against 0.129, 0.195, about 0.24, 0.288, 0.111 and about 0.27 on transistors (seeds
  1 and 2 rerun, 2026-12-23; 9 and 17 from CI run C's datasheet, 5 and 19 read off its plot). Code by code the two
  INL curves differ by the same shape in both seeds, up to 0.066 LSB over the first states of the sweep (codes 10 to
  150) and -0.026 LSB near mid-scale; the transistor samples still move by 0.01 to 0.05 LSB in the last nanosecond
  of their period. Without mismatch the cells deck gives 0.0671 LSB at code 61 against offset_inl's 0.0794 at code
  898, its complement (R11 record).
- model, planted driver fault: the first candidate, the driver's pull-up alone left unscaled, moved the 64-LSB
  cells 77 ps late against the 0.5-LSB ones but only about 8 ps against the 32-LSB ones, and the model gave 62.9
  dBc (tt, no mismatch): not a fault the model row sees. The sensitivity, from a parameter file of tt: the 64-LSB
  cells 50 ps late give 56.7 dBc, 150 ps late 48.8 dBc (seven increments). The planted fault is now the driver's
  whole scale typed as its fixed share (`sc = u0`): the 64-LSB cells about 400 ps late, 46.5 dBc at tt. A slip in
  the trim's sign (64 + u0 + sc) gave 52.5 dBc.
- model, 17 to 39 MHz (R29): the model was 4.7 to 6.4 dB optimistic against the transistors (tt, no mismatch,
  `doc/tones.md`); at 39.06 MHz its third harmonic's image at 82.8 MHz was under -73 dBc where the transistors
  have -60.5. Where it shows (tone at increment 200, tt, extracted array, 2026-12-23, both outputs written;
  against the model's own waveform at the same corner): the settled samples agree
  (image -73.9 dBc on transistors, -73.6 on the model), but half a period after the fall the transistors' image is
  -47.6 dBc against -72.9: the error is in the transitions. Each transition's differential 50 % point moves by
  20.6 ps per unit of the settled level after it times the step's sign (the model: 2.2 ps): later when the current
  moves into the output that ends low. Both outputs carry the image at -60.5 dBc alone, so it is odd on each side.
  Cause: a switch that turns on into a lower output takes its current later. On the edge bench (driver_cell's
  circuit, tt) with the held array split 800 / 90 LSB (outputs 1.04 and 1.16 V), a 64-LSB cell moving into the low
  output arrives 7.0 ps later than at mid-scale and 7.1 ps earlier the other way, about 12 fC/V of the outputs'
  difference on the taking side; the model took every edge at mid-scale. The outputs' capacitance is not it: the
  cells hang 0.544 pF on the output that has their current and 0.322 pF on the other (AC at 100 MHz, tt), falling
  0.23 and 0.055 pF/V with the output's voltage; a node integrated with that capacitance against code and voltage
  (the table's currents, 2 ps steps) moves the SFDR at increment 200 by 0.001 dB, as a capacitance linear in the
  code cancels between the outputs. Fix: the model bench takes the edges again with the held array split and
  gives each charge its slope with the outputs' difference at the fall (QV), and each cell's capacitance on and
  off with its slope from AC runs at three output voltages; the model carries both (EQUATIONS). At tt, no mismatch
  (model bench, signoff sim at tt with --samples 0, 2026-12-23 at 16:19; agree_39m at 16:06 gives 62.44 against
  60.54 dBc, 1.9 dB): 62.4 dBc at increment 200 against 60.5 on transistors (66.1 before),
  64.8 at 136 against 60.6 (67.0 before), 67.2 at 88 against 63.9 (67.7), 67.7 at 56 against 66.7, 68.4 at 24
  against 71.0. The worst tone from 1 to 204 is 59.5 dBc at increment 192 (63.9 before). Still open: at 136 and 88
  the transistors' third harmonic is 4.4 and 3.6 dB over the model's (-60.6 against -65.0, -63.9 against -67.5
  dBc) with the settled samples again in step, so a dynamic error remains that one cell switching on the edge bench
  does not show (the tone switches up to 39 cells at once).
- model, first fit of the voltage slopes: the split edges' charges fitted as Q + QT u_take + QL u_lose gave the
  64-LSB cell 134 and 110 fC/V where their difference is 24: the outputs' sum is the same at every edge (their
  currents sum to full scale, on the bench as in the macro), so the two slopes are not told apart. The fit takes
  the outputs' difference alone, and the model one slope a charge.
- model, run time: the capacitance's term puts two points at every instant of a transition (its slope enters the
  node), 8.2 million points a sweep where there were 5.4, 190 s of Icarus against 103 s; and the edge transient runs
  58 ns for the split edges where 38 did. A sample of the model bench costs about 3 minutes of edge transient and 3
  of model now, against 2 and 2.
- model, the 40-MHz row with mismatch at ss_cold (model_sfdr_40m, `signoff sim signoff/rivane.toml model --corner
  ss_cold --samples 10 -j 3`, 2026-12-23 at 16:36, model with the voltage slopes and capacitance): samples 1 to 7,
  9 and 10 give 58.3, 60.4, 54.1 (increment 203), 54.7, 57.9, 55.4, 54.9, 53.5 (increment 192) and 57.7 dBc;
  four miss 55 dBc. Without mismatch ss_cold gives 58.4 dBc (increment 192). R30's split of sample 9 on the model
  (`model_run.py --combine`, its parameter file with the nominal one): its currents, conductances and capacitances
  with the nominal delays, ramps and charges give 57.9 dBc; its delays, ramps and charges with the nominal currents
  53.7 dBc. The loss is the switching's mismatch: the edge bench's one driver and cell of each weight set the
  delay and charges of every cell of that weight, so all fourteen 64-LSB cells move together against the binary
  and vernier cells. Not mended.
- model, sample 8 at ss_cold: the split edge transient stopped at its operating point ('timestep too small;
  initial timepoint', node xbclk.net1, the bench's clock buffer), so the row has no figure for that sample. The
  split puts a new finger device (xsrm) into the edge deck, and the kit draws mismatch in netlist order, so every
  device after it takes another seed's draw than on the 38-ns deck, which ran all ten samples in the CI run of
  2026-12-23 at 08:06. Not mended.
- model, the edge deck's operating point (signoff sim of 2026-12-23 at 22:01 to 22:40): on the landed tree the DC
  operating point failed at ss_cold samples 1 to 4 and at tt sample 2 (every stepping; at tt sample 2 the
  fallback went to NaN and stopped, trouble at node clk, as in the CI run on those commits). The 39 drivers are
  latches, and at the operating point each holds a bistable pair with nothing to choose its side. Fix: the edge
  deck gives the drivers their own PD line, high at the operating point (headers off, so no latch is powered)
  and released at 0.3 ns, before the first CLK rise; the bias, clock buffers and cells stay on. All four ss_cold
  samples and tt sample 2 then reach their operating point (three by gmin stepping, one by source stepping) and
  give figures within 0.05 dB of the earlier runs where those had run (ss_cold sample 3: 54.18 against 54.14 dBc;
  without mismatch 58.33 against 58.4).
- model, each cell's own driver (R30's caveat): the edge bench had one driver and cell a weight, so the fourteen
  64-LSB cells took one driver's mismatch together. The edge deck now gives each of the bench's 30 other drivers
  the data and a cell of its own (its own source fingers on a second bias, outputs on a node held at the outputs'
  mid-scale voltage, so OUTP, OUTN, VBN and VBC carry what they did), and each cell's delay is its weight's plus
  its own driver's crossing less the measured driver's (`driver_offsets`). At tt without mismatch the offsets
  are 0 to 0.8 ps and the worst tone is 59.27 dBc against 59.47 on the shared driver (sims of 22:03 and
  22:37); at ss_cold with mismatch they span -34 to
  +62 ps, 16 to 24 ps rms, and the four samples give 51.07 to 58.89 dBc where the shared driver gave 54.18 to
  60.42 (signoff sim of 2026-12-23 at 22:37): independent drivers do not average the error away, they spread the
  unary cells' edges.
  CI run E: tt 55.03 to 62.63 dBc, ss_cold 48.93 to 58.89 (8 of 10 under 55), ff_hot 54.76 to 63.06 (one under
  55); tt sample 9 gave no figure, its edge deck's operating point failing even with the drivers powered down
  (every stepping, then the transient fallback, trouble at the clock buffer's inner node). The powered-down
  drivers' inner nodes float on the 1 Tohm shunts; with 1 Gohm shunts, as in the wake-up deck, every tt sample
  reaches its operating point by dynamic gmin stepping, samples 1 to 8 within 0.001 dB of CI run E and sample 9
  at 52.75 dBc; 59.27 without mismatch (signoff sim of 2026-12-24 at 01:30).
- drivers, delay mismatch at ss_cold (sensitivity deck, scratch, signoff sim of 2026-12-23 at 23:00): a 10 mV
  offset in series with each gate of a 64-LSB driver in turn, against the crossing of its outputs after CLK falls
  (1800 ps at ss_cold). Per 10 mV: slave clock device xsck 10.7 ps, slave entry xsw 8.5, slave pmos xsp 7.8 and
  3.7, output pull-up 3.1, weak pull-down 1.0; the master, header and clamps under 0.6. With the kit's VT mismatch
  (3.9 mV um for nmos, 2.2 for pmos, over the root of the area) that is 16.6 ps a sigma an edge from VT alone,
  11.6 of it xsck, 9.2 xsw and 6.7 xsp. xsck's gate is clock load, and the clock buffer has 0.7 uA left under its
  83.3 uA row, so it cannot grow. Attempt 1 (not kept): the entry pair 4 um wide instead of 1 um, xsck as it
  was. The entry's share falls to 1.2 ps and the slave pmos's to 3.3 (the slave flips faster); 12.3 ps a sigma in
  all. The model's ss_cold samples 1 to 4 give 54.73 to 60.29 dBc (one under 55), against 51.07 to 58.89. At tt
  the driver rows hold: crossing spread 8.09 ps (8.52 before), driver current 11.79 uA, clock buffer 82.63 uA,
  arrival shift 0.75 ps (0.15 before); the tail charge rises from 1.28 to 1.38 fC (already over its row). But
  the tone at ss_cold (signoff sim of 2026-12-23 at 23:55) gave a sample error of 0.341 LSB against the 0.25 of
  sample_error_all: half a period before the sample the master flips, and the wider entry's gate-drain
  capacitance kicks the holding slave and so the switch gates; at mid-scale codes the outputs still move by
  0.36 mV in the last 2 ns of the period (0.09 LSB with VDDA 1.32 V). The entry is back at 1 um, and the same
  tone on the 1 um entry gives 0.0909 LSB, 64.27 dBc (signoff sim of 2026-12-24 at 01:50, reltol 1e-4). Also
  tried on the sensitivity deck: the slave pmos at 1 / 0.26 um as well, 13.7 ps a sigma (the slower flip raises
  xsck's share to 13.3 ps); not kept. What remains is xsck's 11.6 ps: a slave that flips faster into a small
  load, with its own buffer to the output stage, or a clock budget that affords a wider xsck.
  Attempt 2 (sensitivity deck, 2026-12-23 at 23:45; not kept): the slave's clock device 4 um wide on the driver's
  own copy of ckb through two inverters (0.6 / 0.3 um, then 1.6 / 0.8 um), so that the clock net sees 0.9 um of
  gate as before. The slave's share falls under 1.6 ps, but the first inverter's 0.3 um nmos, which now senses
  the slow ckb edge, takes 14.3 ps: 14.7 ps a sigma in all. Whatever device first meets ckb has its VT mismatch
  over ckb's slope (0.7 ps a mV at ss_cold), with its gate area held by the clock budget; what would move it is
  a faster ckb edge, which the clock buffer's 0.7 uA of margin does not pay for.
  Attempt 3 (made, not kept): the waveforms of the sensitivity deck at ss_cold show why the slave was slow. Its entry
  fought the latch's own pmos, and it flipped into the output stage's gates and the trim (about 9 um of pmos gate), so
  the 64-LSB output crossed 1800 ps after CLK fell, 220 ps after ckb's half-way point; ckb itself rose in 465 ps (10
  to 90 %), and the slave's clock device switched on its slow top. Three changes, each on the deck (per sigma, the
  worse of the two edges, at ss_cold): (a) a slave buffer, two inverters a side, so the slave flips into its latch and
  one 1 um inverter; alone it gave 13.3 ps (xsck 9.5, xsw 5.1, the slave pmos 4.9), because the entry still fought the
  latch; (b) each slave pull-up through a series pmos gated by the master, off on the side the entry pulls down, with
  long-channel keepers to hold the slave while the master changes: xsck 7.0, xsw 2.3, the pull-up 1.1, the buffer 1.5
  ps; a weaker latch pmos instead (0.3 / 0.3 um) slowed the rising side and gave 7.3 ps on the pull-up and 7.0 on the
  buffer's nmos, so not that; (c) a faster ckb rise within the clock budget: the ckb predriver's nmos 2 um (0.8), the
  NOR's pmos 1.2 um (0.6), the ckb pull-up 8 um (6), paid for by a smaller ck buffer (4 / 2 um, predriver 1 / 0.5 um),
  whose edge sets no output time; ckb rises in 347 ps with a 10 um pull-up, xsck then 5.7 ps. The second inverter's
  width and the trim share set the crossing spread at tt: 2 um gave 20 ps over the weights (the small cells late), 0.7
  um with a share of 0.45 8.6 ps but 2.3 fC of tail charge; 1 um with 0.35 gives 9.03 ps, and the trim share of 0.68
  moved to 0.35. At tt (signoff sim of 2026-12-24 at 04:08): crossing spread 9.03 ps, driver current 10.61 uA, clock
  buffer 83.09 uA, arrival shift 1.88 ps (1.26 at ss_cold, 1.82 at ff_hot: the master's outputs now also drive the
  series pmos, and late data settles them later), driver PD current 16.83 nA at ff_hot; the tail charge rises from
  1.28 to 2.10 fC: gn starts to fall about 25 ps before gp rises, the tail dips 10 mV and then overshoots by 15
  (signoff sim of 04:22, waveforms against the earlier driver). The model's ss_cold samples (signoff sim of 2026-12-24
  at 04:04, trim share 0.45): 55.24 to 62.98 dBc, all 10 over 55 (48.93 to 58.89 in CI run E), 60.22 without mismatch
  (58.25); delay offsets 6.7 to 13.4 ps rms over the 39 cells. The tone at ss, 85 C, 1.08 V on that driver (signoff
  sim of 2026-12-24 at 04:18) gave 66.17 dBc (63.10 before) but a sample error of 0.2395 LSB against 0.25 (0.1094
  before): 750 ps before each sample the output bumped by up to 0.9 LSB and rang back. That is when the slow decode's
  data reaches the drivers and the masters flip. On the edge deck the master's flip sagged the 64-LSB driver's inner
  supply, and with it the switch gate held high, by 3.7 mV: the master's fight and its outputs now also load the
  slave's series pmos. The master now has its own 1 um header (vintm), and the sag is 0.8 mV (edge deck of 05:05). The
  same tone then gives 66.08 dBc and 0.0853 LSB (signoff sim of 2026-12-24 at 05:00). The driver_cell bench's
  operating point at ss_cold failed on this driver (gmin and source stepping; the fallback left the digital stimulus
  dead), with or without the master's header; with the macro bench's 1 Tohm node shunts it converges by dynamic gmin
  stepping (tail dip 29.0 mV). The model at ss_cold on the final driver (signoff sim of 05:08): 54.85 dBc at sample 4,
  the other nine 57.25 to 62.22, 60.17 without mismatch; a device more in the driver gives every sample other draws,
  so the samples are not those of the run at 04:04. The transistor tones at ss_cold (signoff sim of 05:00, all four
  variants): 66.78 dBc and 0.0923 LSB (64.27 and 0.0909 on the landed driver), 68.52 and 0.0774 with VDDA 1.32 V,
  66.08 and 0.0853 at 85 C. Why it is not kept: the tone at tt, run side by side on both drivers (signoff sims of
  2026-12-24 at 07:04, one thread each), took 36.6 minutes on this driver against 26.0 on the landed one, 1.41 times,
  for 68.36 dBc and 0.0757 LSB against 66.77 and 0.0804. CI run F (.ci/run of 2026-12-24 at 05:50 on a clean clone of
  f54975d, empty HOME) was stopped at 74 minutes with only dcsweep, offset_inl, the model and the three corner tones
  under way; the tone variants, agree, pd, wakeup and power had not started. With every macro bench about 1.4 times as
  long, CI would come near the landing's two hours from the 97 minutes of the landed tree. The driver is back as
  landed, and the row stays listed after three attempts, with what is left: the same circuit at a cost CI can carry
  (its sharp inner edges set the time step in every macro bench), or CI's time cut first.
  Next, on the sensitivity deck only (signoff sims of 2026-12-24 at 07:05, ss_cold): the master-gated pull-ups with
  the long keepers on the landed driver, no slave buffer, so the slave still drives the output stage and no inner edge
  is sharper than today's: xsck 8.0 ps, xsw 3.2, the pull-up 0.7, the output pull-up 0.6, about 9.3 ps a sigma an edge
  (16.6 landed); with the faster ckb rise as well 8.8 ps (xsck 7.1). Its model figures, its tone sample error against
  the master's kick, and its cost in CI are not run yet.
- model against transistors at ss_cold (`doc/tones.md`): 62.4 dBc at increment 200 against 58.1 on transistors,
  +4.4 dB, and 68.2 at 56 against 64.3 (the transistors' run of 00:21), +3.9; at tt +1.9 and +1.0. The model is
  still optimistic at slow and cold by more than it is at typical.
