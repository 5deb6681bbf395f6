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
| load | `spice/rivane_load.spice` | rppd, W = 4 um, L = 1.275 um, 100 ohm per side at typical |
| levels above | `spice/rivane_offset_dac.spice`, `spice/rivane_vernier.spice`, `spice/rivane_top.spice` | 20 and 19 driver-cell pairs, the macro |
| decode | `rtl/rivane_decode.sv` | phase register, fold, segment table, thermometer, partial products, sign complement, output register |

## Results

All figures are from the schematic (every block as kit transistors, estimated wire loads, decode in
the loop); nothing is drawn or extracted yet, and the real-number model is not built. "Whole run" is
`signoff run signoff/rivane.toml` of 2026-12-22, stopped after its tone benches, "CI run" the `.ci/run` of the same day on a clean clone; "sim" is `signoff sim signoff/rivane.toml BENCH
--corner CORNER` of the same day. The full list of open items is `signoff/pending`.

| row | limit | tt | ss_cold | ff_hot | run |
|---|---|---|---|---|---|
| SFDR at 10.94 MHz (tone) | >= 50 dBc | 66.0 | 64.1 | 68.3 | CI run |
| worst settled sample against the table (tone) | <= 2 LSB at tt | 0.036 | 0.057 | 0.035 | CI run |
| differential amplitude (tone) | 0.34 to 0.46 V | 0.413 | 0.410 | 0.405 | CI run |
| deviation over 1024 codes (dcsweep) | <= 1.5 LSB | 0.854 | 0.849 | 0.855 | CI run; the table alone gives 0.857 |
| offset-DAC INL, 20 seeds (offset_inl) | <= 0.5 LSB | 0.2365 (all 20 seeds) | | | sim, 20 samples |
| wake-up to 1 LSB (wakeup) | <= 2 us | 0.36 | 0.33 | 0.41 | CI run |
| power-down current, VDDA (pd) | <= 5 uA at ff_hot | | | 2.03; 2.03 with VDDD 1.08 V | sim |
| decode current in power-down, VDDD (pd) | reported | | | 1.79 | sim |
| power at 200 MS/s (power) | <= 6 mW at tt | 4.07 | | | CI run: VDDA 3.36 mW, decode 0.714 mW (OpenSTA) |
| model SFDR to 40 MHz, model agreement | >= 55 dBc, <= 3 dB | | | | not built |
| decode bench, reset test (logic) | 0 failures, 0 unknown | 0, 0 | | | CI run |
| routed decode (flow) | slack >= 0, 0 violations | setup 1.339 ns, hold 0.078 ns, 0 | | | `make flow` of the same day; met again in the CI run |

The decode's VDDD current in power-down was 386 uA until a floating net left by synthesis was found (see `doc/design-notes.md`); it is now 1.79 uA at ff_hot (sim of 2026-12-22). That figure is not yet compared with the fast, hot Liberty's leakage.

The project's own rows on the block benches, from sims of each bench at each corner on 2026-12-22 (the CI run met the same rows, except the two marked not met):

| row | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| headroom, least vds - vdsat | >= 50 mV | 119.6 | 55.9 | 60.1 |
| VBC under VDDA - 0.15 V | >= 0 | 214 | 127 | 282 |
| vernier-to-unit ratio | 0.99 to 1.01 | 1.0021 | 1.0036 | 1.0012 |
| bias current | <= 550 uA | 498 | 464 | 526 |
| bias wake-up, VBN line x1.3 | <= 1 us | 0.46 | 0.43 | 0.52 |
| tail dip at a transition | <= 50 mV | 22.9 | 26.4 | |
| extra tail charge per transition | <= 1 fC at tt | 4.3 (not met) | | |
| switch crossing spread, 0.5 to 64 LSB | <= 10 ps at tt | 11.9 (not met) | 22.9 | |
| shift of the crossing with data arrival | <= 2 ps | 0.25 | 0.22 | 0.27 |
| 64-LSB driver current | <= 15 uA at tt | 10.1 | | |
| clock buffer current | <= 83.3 uA at tt | 82.6 | | |

![Tone spectrum at typical](doc/tone_spectrum_tt.png)

![Deviation at typical](doc/deviation_tt.png)

The spectrum is the exact Fourier series of the simulated differential output over the 128 samples (whole
run, tt); the deviation is each code's settled level against the ideal sine after the gain and offset fit
(CI run, tt). Both are drawn by `tools/plots.py` from the run folders.

## Use

Two commands do all the set-up on a fresh machine. The first builds the decode, its table, the bench
stimulus and the drawn array, then runs the main job, the whole-macro tone bench at typical:

    make tone

It runs the tone at tt three times side by side, with the `at` values of the tone's rows: at 1.2 V, with
VDDA at 1.32 V over VDDD at 1.2 V (the crossing rows `function_vdda_high` and `sfdr_vdda_high` print there
as met or not) and at 85 C. Each run takes about 30 minutes on one thread at the deck's tolerance (1812 s at
tt and 1499 s with VDDA 1.32 V, on a loaded machine, 2026-12-22). The second command builds everything and
passes the tests (measurement code, table model, decode bench); it installs numpy and pytest into the
user's Python when they are missing:

    make test

The project needs `signoff`, the sign-off tool installed on these machines (`signoff help`), with
ngspice 45, Icarus Verilog, Yosys, OpenROAD-flow-scripts and the IHP SG13G2 kit under `PDK_ROOT`.
`signoff run signoff/rivane.toml` runs every check at every corner; its last line is the verdict, and
only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in
`signoff/pending`, the list of what is not met or not built yet. CI (`.ci/run`) installs what it uses,
builds, runs the tests and signs off every configuration in `signoff/`.

| target | what it does |
|---|---|
| `make all` | table check copy, decode for co-simulation, gate netlist, bench stimulus, drawn array |
| `make tone` | whole-macro tone at `CORNER` (default tt), with the tone rows' VDDA 1.32 V and 85 C |
| `make tones` | the tone at five increments from 4.7 to 39 MHz at tt (VDDA 1.2 and 1.32 V) and at ss_cold, every run recorded in `doc/tones.md`, failures too |
| `make layout` | the unit array drawn by `layout/rivane_unit_array.tcl` in Magic, into `build/layout/` |
| `make sim BENCH=name CORNER=ss_cold` | any bench of `signoff/rivane.toml` at one corner |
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
| `tb/` | the decode's self-checking bench |
| `benches/` | ngspice decks run by `signoff` |
| `tools/` | table generator, stimulus, measurement code, gate-netlist converter |
| `signoff/` | the locked limits, the project's configuration and `pending` |
| `doc/` | review table, design notes, plots |
| `tests/` | pytest suites, `cases/` for inputs the project writes, `faults/` for planted bugs |
