# Switch driver and clock buffer: design notes

## Failures met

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
