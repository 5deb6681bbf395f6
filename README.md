# rivane

Rivane is a hard-macro 10-bit current-steering sine DAC on IHP SG13G2. It turns a 10-bit phase word
directly into a differential sine at 200 MS/s with 2 mA full scale, into on-chip rppd loads of 100 ohm
per side (0.4 V differential peak to peak). It is the back end of a transceiver's direct digital
synthesizer, with a power-down pin and a defined wake-up.

The sine is built piecewise-linearly with quarter-wave symmetry. Two phase bits fold the phase and swap
the outputs, four bits pick one of 16 segments per quadrant and four form the residue. An offset DAC sets
each segment's start and a vernier DAC multiplies in current, summing the gain code's partial products
weighted by the residue bits (after the non-linear DAC of *Non-linear D/A Converters for Direct Digital
Frequency Synthesizers*, Z. Zhou, chapter 3).

```
PHASE[9:0] -> [decode, SystemVerilog: fold, table, thermometer, partial products, sign]
              | 39 controls at VDDD (14 unary, 6 binary, 18 partial products, 1 anchor)
              v
           [39 switch drivers: level-tolerant input, master-slave on CLK falling,
            make-before-break outputs scaled to their switch, PD header]
              | 39 differential gate pairs
              v
 IREF -> [bias: VBN master 0.4 mA, VBC, PD] -> VBN, VBC
              v
 [unit array: 1-LSB fingers for every current source of both DACs]
 [offset DAC: 20 cascoded cells, 959 LSB]   [vernier: 19 cascoded cells, 64 LSB]
              \______________ OUTP / OUTN ______________/
                        [rppd load, 100 ohm per side, to VDDA]
```

## Blocks

| block | file | design |
|---|---|---|
| unit array | `spice/rivane_unit_array.spice` | every current source of both DACs from identical sg13_lv_nmos fingers, W = 1.5 um, L = 10 um, 1.955 uA each; a 0.5-LSB source is two fingers in series |
| cell | `spice/rivane_cell.spice` | cascode 1.0 um per LSB at L = 0.5 um, switch pair 0.55 um per LSB at L = 0.2 um, small cells a little wider against the narrow-width VT; width passed to the kit devices |
| bias | `spice/rivane_bias.spice` | 50 uA from IREF through self-cascode NMOS and PMOS mirrors into a 0.4 mA VBN master of 205 array fingers, cascoded at the array's VDS, and a VBC replica (31 fingers in triode under a short diode) that holds the sources about 70 mV over their vdsat at every temperature; PD shunts IREF and pulls VBN and VBC low |
| driver | `spice/rivane_driver.spice` | VDDD-side inverter and NMOS-gate data entry, master-slave on CLK falling, PMOS output stage with a fast pull-up and a weak pull-down (gates cross high, low level near VTP), scaled with its cell; PD header and gate clamps; 27 transistors |
| clock buffer | `spice/rivane_clkbuf.spice` | level-shifted CLK into non-overlapping ck and ckb for the 39 drivers, PD header and clamps |
| gate-high rail (not yet in the macro) | `spice/rivane_gate_rail.spice` | the switch gates' high level, VGH, for the drivers' output stages: an 8-LSB replica cell whose tail an integrating loop holds midway between its output and its cascode's source, so switch and cascode keep equal margins (1.5 to 7 mV under VDDA at ss and tt with 1.08 V, 43 to 71 mV at ff with 1.08 V, 41 to 191 mV with 1.2 and 1.32 V; headroom sims of 2026-12-24 with the output stages on it); a sense input (VGHS) tied to VGH; 113 pF of MOS gate on the rail; off and at VSS in PD; own benches `make gate-rail` and `make gate-rail-ac` |
| load | `spice/rivane_load.spice` | rppd, W = 4 um, L = 1.275 um, 100 ohm per side at typical |
| levels above | `spice/rivane_offset_dac.spice`, `spice/rivane_vernier.spice`, `spice/rivane_top.spice` | 20 and 19 driver-cell pairs, the macro |
| decode | `rtl/rivane_decode.sv` | phase register, fold, segment table, thermometer, partial products, sign complement, output register |
| real-number model | `model/rivane_dac.sv` | the macro's ports and its own decode, each of the 39 cells' current, output conductance, delay, ramp and switching charge as seen at the outputs, the charge's slope with the outputs' difference, the capacitance it hangs on either output, the loads' RC, PD and wake-up, from a parameter file that `tools/model_char.py` writes from block simulations at one corner and mismatch sample, each cell with its own driver; Verilator runs it in the model bench, Icarus in the tests (the same dump) |

## Results

Each figure says what it simulated. "Extracted array" means the unit array as drawn (`make layout-pex`: its
87 devices on the VSS mesh of the drawing, 460 resistors, with Magic's capacitance extraction of the GDS), every
other block as kit transistors from its schematic, and the decode in the loop; "schematic" means no block from
its layout; "model" means the real-number model (`model/rivane_dac.sv`) on parameters that the `model` bench
takes from block simulations at the same corner and mismatch sample. The whole-macro benches and the headroom
and bias_wake benches simulate the extracted array; the driver benches hold no array. "CI run C" is the
`.ci/run` of 2026-12-23 at 08:06 on a clean clone of commit acd7d02 with an empty HOME: 87 minutes, SIGNOFF OPEN
for `signoff/rivane.toml` (41 of 43 rows met; `tail_charge` and `rppd_wcs_headroom` open) and SIGNOFF PASS for
`signoff/rivane_unit_array.toml`, all four planted faults caught. The full list of open items is
`signoff/pending`. "CI run D" is the `.ci/run` of 2026-12-23 at 17:33 on commit d2c76c9, and "CI run E" the
one of 2026-12-23 at 23:56 on commit fc9beca (SIGNOFF FAIL for `signoff/rivane.toml`: besides the listed rows,
the tone at ss_cold and pd at ff_hot with VDDD 1.08 V stopped at the reltol of 3e-4 they then had, so their
decks are back at 1e-4; the four planted faults caught). The datasheet (`doc/datasheet.md`) has every row with
its least, typical and greatest value, from CI run C; its generator now reads the `agree_39m` bench and the model
columns of `doc/tones.md`, but it was not remade from a later run (listed).

| row | limit | tt | ss_cold | ff_hot | netlist, run |
|---|---|---|---|---|---|
| SFDR at 10.94 MHz (tone) | >= 50 dBc | 66.8 | 64.3 | 67.5 | extracted array, CI run C |
| worst settled sample against the table (tone) | <= 2 LSB at tt; project row <= 0.25 at every corner | 0.080 | 0.091 | 0.073 | extracted array, CI run C |
| differential amplitude (tone) | 0.34 to 0.46 V | 0.400 | 0.426 | 0.371 | extracted array, CI run C |
| tone with VDDA 1.32 V, VDDD 1.08 V (function_vdda_high, sfdr_vdda_high) | <= 2 LSB, >= 50 dBc | | 0.079, 67.7 dBc | | extracted array, CI run C |
| tone at ss, 85 C, 1.08 V (sfdr_ss_hot, sample_error_ss_hot) | >= 50 dBc, <= 0.25 LSB | | 63.1 dBc, 0.109 | | extracted array, CI run C |
| deviation over 1024 codes (dcsweep) | <= 1.5 LSB (1 LSB stretch at tt) | 0.887 | 0.890 | 0.888 | extracted array, CI run C; the table alone gives 0.857 |
| worst DC level against the table (dcsweep) | <= 0.25 LSB | 0.082 | 0.112 | 0.071 | extracted array, CI run C |
| offset-DAC INL, 20 seeds (offset_inl) | <= 0.5 LSB | 0.288 (all 20 seeds, 0.111 to 0.288) | | | extracted array, vernier loaded, CI run E (reltol 3e-4; the same in CI run C at 1e-4) |
| offset-DAC INL, 200 seeds (offset_yield, `make offset-inl-yield`) | <= 0.5 LSB | 200 of 200 met, worst 0.336, mean 0.183, sigma 0.056 | | | model DC (each cell's current on the extracted array), 2026-12-23 |
| wake-up to 1 LSB (wakeup) | <= 2 us | 0.81 | 0.81 | 0.84 | extracted array, CI run C |
| power-down current, VDDA (pd) | <= 5 uA at ff_hot | | | 2.27 (VDDD 1.32 V and 1.08 V) | extracted array, CI run C |
| decode current in power-down, VDDD (pd) | reported | | | 1.79 | extracted array, CI run C |
| decode outputs unresolved in power-down (pd_latches) | 0 | | | 0 | extracted array, CI run C |
| power at 200 MS/s (power, short deck) | <= 6 mW at tt | 3.99 | | | extracted array, CI run C (decode from OpenSTA) |
| model SFDR to 40 MHz, 10 mismatch samples a corner (model) | >= 55 dBc | 55.03 to 62.63, sample 9 without a figure (52.75 on the edge deck's shunts now, sim of 2026-12-24) | 48.93 to 58.89, 8 of 10 under 55 (not met, listed) | 54.76 to 63.06, one under 55 (not met) | model with each cell's own driver, CI run E |
| model SFDR to 40 MHz without mismatch (model_sfdr_40m_tt stretch, model_sfdr_nominal) | >= 60 dBc stretch; project row >= 55 | 59.27 (stretch missed) | | | model, CI run E |
| model against transistors at 10.94 MHz (agree) and at 39.06 MHz (agree_39m, model_agreement_39m) | <= 3 dB | 0.88 at 10.94 MHz; 1.50 at 39.06 MHz | | | model and extracted array, CI run E (its tone deck at reltol 3e-4; 0.99 and 1.6 dB in CI run D at 1e-4) |
| decode bench, reset test (logic) | 0 failures, 0 unknown | 0, 0 | | | CI run C |
| routed decode (flow) | slack >= 0, 0 violations | setup 1.339 ns, hold 0.078 ns, 0 | | | CI run C |

The model's worst tone is at increment 192 (37.5 MHz) or 64 (12.5 MHz) in every run; on ideal parameters (the
table's own spectrum, `make model-ideal`) it is 64.5 dBc at increment 64. The planted driver fault (the
driver's scale without its switch width, `tests/faults/driver_scale_unscaled.patch`) puts the 64-LSB cells about
400 ps behind the small ones and gives 46.5 dBc on the model at tt (sim of 2026-12-23), caught by
`model_sfdr_nominal`. The decode's VDDD current in power-down, 1.79 uA at ff_hot, is 8.6 times the kit's hot
(slow, 1.35 V, 125 C) Liberty leakage of the same netlist (273 nW by OpenSTA); the kit has no fast, hot library.

CI run D is the `.ci/run` of 2026-12-23 at 17:33 on a clean clone of commit d2c76c9 with an empty HOME (110 minutes,
with other runs beside it): SIGNOFF FAIL for `signoff/rivane.toml`, because the pd deck stopped at ff_hot ('timestep
too small') on drivers that then carried wire loads on their latch nodes, and SIGNOFF PASS for
`signoff/rivane_unit_array.toml`, four of four planted faults caught. Those wire loads are taken out again in the
landed tree (design notes), on which the pd deck ran in CI run C. Its transistor figures differ from the landed tree's
by little (driver_cell at tt: crossing spread 8.13 against 8.52 ps; dcsweep at ss_cold: worst level 0.1506 against
0.1115 LSB). Rows of CI run D on the rppd crossings and under mismatch (headroom, DC, extracted array, other blocks
schematic, which the latch loads do not touch):

| row | limit | tt | ss_cold | ff_hot | netlist, run |
|---|---|---|---|---|---|
| headroom at 85 C, 1.08 V on 260 / 286 ohm/sq (rppd_hot_headroom_tt, _ff) | >= 50 mV | 69.2 / 69.1 | | 39.2 / 23.6 (not met, listed) | extracted array, CI run D |
| headroom, 20 seeds at 85 C, 1.08 V, 286 ohm/sq (headroom_mismatch) | >= 50 mV | | 20.6 (not met) | -5.1 (not met) | extracted array, CI run D |
| tone at ff, 85 C, 1.08 V on 286 ohm/sq (sfdr_ff_hot_rppd_wcs, sample_error_ff_hot_rppd_wcs) | >= 50 dBc, <= 0.25 LSB | | | 65.97 dBc, 0.103 | extracted array, CI run D |
| extra tail charge per transition, measured on the tail (tail_charge) | <= 1 fC at tt | 1.279 (not met) | | | schematic, CI run E |

The project's own rows on the block benches (CI run C; headroom and the full-scale current over -20, 27 and
85 C and VDDA 1.08 and 1.32 V at each corner, the least of the six shown):

| row | limit | tt | ss_cold | ff_hot | netlist |
|---|---|---|---|---|---|
| headroom, least vds - vdsat | >= 50 mV | 67.1 | 53.2 | 55.0 | extracted array |
| VBC under VDDA - 0.15 V | >= 0 | 215 | 161 | 268 | extracted array |
| full-scale current | 1.94 to 2.06 mA | 1.989 to 2.023 | 1.972 to 2.009 | 2.005 to 2.036 | extracted array |
| rppd crossings: swing / headroom | 0.34 to 0.46 V / >= 50 mV | | 0.363 V / 60.1 (234 ohm/sq) | 0.441 V / 42.4, not met (286 ohm/sq) | extracted array |
| vernier-to-unit ratio | 0.99 to 1.01 | 0.9980 | 0.9987 | 0.9974 | extracted array |
| series 0.5-LSB pair over half a finger | 0.98 to 1.02 | 1.0015 | 1.0038 | 1.0003 | extracted array |
| bias current (greatest) | <= 550 uA | 478 | 470 | 483 | extracted array |
| bias wake-up, VBN line x1.3 | <= 1 us | 0.89 | 0.86 | 0.94 | extracted array; 1.036 us at ss, 85 C, 1.08 V (crossing, listed) |
| tail dip at a transition | <= 50 mV | 20.3 | 22.3 | 16.3 | schematic |
| extra tail charge per transition | <= 1 fC at tt | 1.28 (not met) | | | schematic, sim of 2026-12-23: the current from the switch sources into the tail (4.00 in CI run C counted the switches' bulk charge) |
| switch crossing spread, 0.5 to 64 LSB | <= 10 ps at tt | 8.52 | | | schematic; 11.5 to 18.0 ps at the crossings (listed) |
| shift of the crossing with data arrival | <= 2 ps | 0.15 | 0.14 | 0.17 | schematic |
| 64-LSB driver current | <= 15 uA at tt | 9.96 | | | schematic |
| clock buffer current | <= 83.3 uA at tt | 82.6 | | | schematic; 89.7 uA at ff, VDDA 1.32 V, VDDD 1.08 V (crossing, listed) |
| driver current in power-down | <= 25 nA at ff_hot | | | 16.5 | schematic |

The driver benches now carry the array's 1.5 um fingers under their cells (they had 1.1 um fingers, the array's
first plan; design notes). The drawn unit array (`signoff run signoff/rivane_unit_array.toml`, CI run C:
SIGNOFF PASS): 1,260 fingers of 1.5 x 10 um in 65 sites and a dummy ring, 80,723 um2, DRC clean in the kit's
KLayout deck, LVS matched against `spice/rivane_unit_array.spice`, 6.1 pF of extracted wiring; each cell's
current against its weight on Magic's RC extraction (array_currents, <= 0.1 LSB): 0.065 at tt, 0.074 at ss_cold,
0.056 at ff_hot (CI of 2026-12-22, the same drawing); on the macro's netlist of it 0.027 at tt (design notes).
Finger matching (finger_match, sim, 20 samples of 100 fingers): 0.765 % at tt and 0.866 % at ss_cold, against
0.8 and 0.9 %. `tools/array_pex.py` sums Magic's capacitors per pair of ports and sorts them, so every build of
the GDS gives the same netlist.

Runs made outside CI, each with its make target and record: the tone at 4.7 to 39 MHz (`doc/tones.md`, 13 runs of
2026-12-24 from 09:33 on the drivers as they were before the gate-high rail, all through, SFDR 58.1 to 70.9 dBc,
extracted array, the model beside each at its corner and supplies, 5 of 13 within 2 dB), each block bench at the
crossings of temperature, supply and rppd (`doc/crossings.md`, 18 of 27 cases met, misses listed, before the rail),
and the review's R3, R8, R10 and R11 runs (`doc/records.md`: per-bit delays +0.05 dB, met; the bare operating point
resolves every latch, so R8's guard is not shown tripping; the offset-DAC INL of 200 seeds from the model's DC, 200
of 200 at or under 0.5 LSB, worst 0.336 LSB; the full offset sweep 0.023 LSB from offset_inl, against 0.02).
The gate-high rail on its own benches (`make gate-rail`, `make gate-rail-ac`, extracted array, the rest schematic,
sims of 2026-12-24, design notes): phase margin 45.9 degrees or more wherever the loop regulates; 88.0 mV of switch
and 87.6 mV of cascode margin at ff, 85 C, 1.08 V on 286 ohm/sq with the array's switch gates on it; its wake-up to
within 5 mV is over 1 us at 5 of 14 points (1.035 to 1.25 us at ff_hot, at ff, 85 C, 1.08 V and at tt, 1.32 V).
The drivers' output stages on the rail in the macro were made and measured, and are not kept (design notes): the
headroom rows at ff and on the 286 ohm/sq sheet met (67.7 and 74.9 mV, headroom sims of 2026-12-24, extracted
array), but VGH rose 41 mV during the offset sweep's 193 ns, which the rail's loop of about 1 MHz does not hold, and
the offset-DAC INL over 20 seeds reached 0.503 LSB at seed 14 against 0.5 (CI run G, the `.ci/run` of 2026-12-24 at
11:44 on that tree, stopped at 38 minutes once the row had failed).

![Unit array](doc/unit_array_layout.png)

CI run H, the `.ci/run` of 2026-12-24 at 12:32 on a clean clone of commit 002d61e with an empty HOME, the tree as
it stands in every file that CI reads except the pending list's text: SIGNOFF OPEN for `signoff/rivane.toml` (its open rows are
those of `signoff/pending`) and SIGNOFF PASS for `signoff/rivane_unit_array.toml`, sign-off 4777 s; wall minutes summed
offset_inl 141, tone 123, model 98, dcsweep 69, wakeup 35, pd 31, agree 21, agree_39m 21. The datasheet was not remade
from it (listed).

Bench times in CI run E (.ci/run of 2026-12-23 at 23:56 on a clean clone of commit fc9beca, empty HOME; wall
minutes summed over each bench's runs, from each run's folder times, one thread a run; dcsweep runs four ngspice at
once and agree two, so a run's wall time is up to about twice its CPU). In that run the tone, pd, offset_inl and
power decks ran at reltol 3e-4; the tone at ss_cold and pd at ff_hot with VDDD 1.08 V stopped there (their
minutes are to the stop), and the landed tone and pd decks are back at 1e-4, which adds about 60 wall minutes:

| bench | runs | wall minutes, summed | longest run |
|---|---|---|---|
| offset_inl | 20 | 157 | 9.7 |
| model (10 samples at 3 corners and tt without mismatch, in Verilator) | 31 | 103 | 4.0 |
| tone (two of them stopped) | 6 | 89 | 20.7 |
| dcsweep (4 ngspice a run) | 3 | 76 | 25.9 |
| wakeup | 3 | 43 | 14.6 |
| pd (one stopped) | 2 | 27 | 14.2 |
| agree, agree_39m (tone and characterisation side by side) | 2 | 40 | 19.6 |
| power | 1 | 6 | 6.0 |
| driver_cell, driver_arrival, driver_pd | 7 | 11 | 2.0 |
| headroom (67 runs), bias_wake, flow, logic | 72 | 4 | 1.6 |

The whole of CI run E took 84 minutes (546 CPU minutes; sign-off of both configurations 4864 s), the sign-off of
`signoff/rivane.toml` 77 minutes (faults 182 s), against 108 in CI run D, where
the model ran in Icarus (183 wall minutes over 31 runs); the CI run of the commits after CI run D did not finish
in the landing's two hours. The CI run that landed commit ff639be, with the tone and pd decks back at 1e-4, took
5795 s (97 minutes). Over the 60-minute bound and the 30-minute aim (listed as `ci_budget`).

![Tone spectrum at typical](doc/tone_spectrum_tt.png)

![Deviation at typical](doc/deviation_tt.png)

The spectrum is the exact Fourier series of the simulated differential output over the 128 samples; the
deviation is each code's settled level against the ideal sine after the gain and offset fit. Both are drawn
by `tools/plots.py` (`make plots`) from the run folders of CI run C at tt, extracted array.

## Use

Two commands do all the set-up on a fresh machine. The first builds the decode, its table, the bench
stimulus and the drawn array, then runs the main job, the whole-macro tone bench at typical:

    make tone

It runs the tone at tt three times side by side, with the `at` values of the tone's rows: at 1.2 V, with
VDDA at 1.32 V over VDDD at 1.2 V (the crossing rows `function_vdda_high` and `sfdr_vdda_high` print there
as met or not) and at 85 C. Each run takes about 30 minutes on one thread at the deck's tolerance (1812 s at
tt and 1499 s with VDDA 1.32 V, on a loaded machine, 2026-12-22). The second command builds everything and
passes the tests (measurement code, table model, decode bench); it installs numpy, pytest and matplotlib (for
the plots) into the user's Python when they are missing:

    make test

The project needs `signoff`, the sign-off tool installed on these machines (`signoff help`), with
ngspice 45, Icarus Verilog, Verilator, Yosys, OpenROAD-flow-scripts and the IHP SG13G2 kit under `PDK_ROOT`.
`signoff run signoff/rivane.toml` runs every check at every corner; its last line is the verdict, and
only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in
`signoff/pending`, the list of what is not met or not built yet. CI (`.ci/run`) installs what it uses,
builds, runs the tests and signs off every configuration in `signoff/`.

| target | what it does |
|---|---|
| `make all` | table check copy, decode for co-simulation, gate netlist, bench stimulus, drawn array and its netlist |
| `make tone` | whole-macro tone at `CORNER` (default tt), with the tone rows' VDDA 1.32 V and 85 C |
| `make tones` | the tone at five increments from 4.7 to 39 MHz at tt (VDDA 1.2 and 1.32 V) and at ss_cold, every run recorded in `doc/tones.md`, failures too, with the model beside each at the same corner and supplies |
| `make layout` | the unit array drawn by `layout/rivane_unit_array.tcl` in Magic, into `build/layout/` |
| `make layout-pex` | the netlist the macro's benches simulate for the array: its devices on the VSS mesh as drawn, with Magic's capacitance extraction (`tools/array_pex.py`) |
| `make crossings` | each block bench once at each crossing of temperature, supplies and rppd, recorded in `doc/crossings.md` (about 15 minutes) |
| `make pd-bare-op`, `make tone-delays` | the review's recorded runs R8 and R3 beside their plain runs, into `doc/records.md` |
| `make offset-inl-full` | every offset code 0 to 959 at tt beside offset_inl, both without mismatch, into `doc/records.md` (about 2.5 hours) |
| `make offset-inl-yield` | the offset DAC's INL at tt over 200 seeds from the DC of the array and cells (`offset_yield`), yield and worst margin into `doc/records.md` (about 4 minutes on 2 processes) |
| `make sim BENCH=name CORNER=ss_cold` | any bench of `signoff/rivane.toml` at one corner |
| `make model` | the model's characterisation at `CORNER` without mismatch and every tone from increment 1 to 204 (about 6 minutes) |
| `make model-ideal` | the model on ideal parameters: the table's own spectrum, 64.5 dBc worst at increment 64 |
| `make datasheet RUN_NAME="..."` | `doc/datasheet.md`'s electrical table and curves from the sign-off run in `build/signoff/rivane`, with the README's plots |
| `make logic` | self-checking decode bench and reset test in Icarus |
| `make test` | pytest over the measurement code, table and converters |
| `make signoff` | `signoff run` on every configuration |
| `make table-update` | rewrites the committed `rtl/rivane_table.svh` from the segment search |

## Layout of the repository

| folder | contents |
|---|---|
| `spice/` | one subcircuit a block: bias, unit array, cell, driver, clock buffer, load, and the levels above |
| `layout/` | the unit array's Magic script and its PNG renderer |
| `rtl/` | the decode, its generated table and the co-simulation wrapper |
| `model/` | the real-number model and its tone bench |
| `tb/` | the decode's self-checking bench |
| `benches/` | ngspice decks run by `signoff` |
| `tools/` | table generator, stimulus, measurement code, gate-netlist converter, the array's netlist as drawn, the model's characterisation and runner, the agree bench, the datasheet's generator, recorders of the runs made outside CI |
| `signoff/` | the locked limits, the project's configuration and `pending` |
| `doc/` | datasheet, review table, design notes, records of the runs made outside CI (`tones.md`, `crossings.md`, `records.md`), plots |
| `tests/` | pytest suites, `cases/` for inputs the project writes, `faults/` for planted bugs |
