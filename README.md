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

## Results

RESULTS_TABLE

## Use

Two commands do all the set-up on a fresh machine. The first builds the decode, its table and the bench
stimulus, then runs the main job, the whole-macro tone bench at typical:

    make tone

The second builds everything and passes the tests (measurement code, table model, decode bench):

    make test

The project needs `signoff`, the sign-off tool installed on these machines (`signoff help`), with
ngspice 45, Icarus Verilog, Yosys, OpenROAD-flow-scripts and the IHP SG13G2 kit under `PDK_ROOT`.
`signoff run signoff/rivane.toml` runs every check at every corner; its last line is the verdict, and
only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in
`signoff/pending`, the list of what is not met or not built yet. CI (`.ci/run`) installs what it uses,
builds, runs the tests and signs off every configuration in `signoff/`.

| target | what it does |
|---|---|
| `make all` | table check copy, decode for co-simulation, gate netlist, bench stimulus |
| `make tone` | whole-macro tone at `CORNER` (default tt) |
| `make sim BENCH=name CORNER=ss_cold` | any bench of `signoff/rivane.toml` at one corner |
| `make logic` | self-checking decode bench and reset test in Icarus |
| `make test` | pytest over the measurement code, table and converters |
| `make signoff` | `signoff run` on every configuration |
| `make table-update` | rewrites the committed `rtl/rivane_table.svh` from the segment search |

## Layout of the repository

| folder | contents |
|---|---|
| `spice/` | one subcircuit a block: bias, unit array, cell, driver, clock buffer, load, and the levels above |
| `rtl/` | the decode, its generated table and the co-simulation wrapper |
| `tb/` | the decode's self-checking bench |
| `benches/` | ngspice decks run by `signoff` |
| `tools/` | table generator, stimulus, measurement code, gate-netlist converter |
| `signoff/` | the locked limits, the project's configuration and `pending` |
| `docs/` | review table, design notes |
| `tests/` | pytest suites, `cases/` for inputs the project writes, `faults/` for planted bugs |
