# Core leaf blocks: design notes

## Sizes

| block | device | size |
|---|---|---|
| unit array | finger (sg13_lv_nmos) | W = 1.1 um, L = 10 um, 1.955 uA; a cell is one device of n fingers (W = n x 1.1 um, ng = n) |
| cell | cascode | W = 1.0 um per LSB, L = 0.5 um |
| cell | switch pair | W = 0.6 um per LSB, L = 0.2 um |
| bias | VBN master | 205 fingers in a diode, 0.4 mA |
| bias | VBC diode | 7 fingers in a diode, 52 uA |
| bias | reference mirror | NMOS 16/2 um in, 8/2 um out (25 uA); PMOS 10/1 um diode, 160/1 um to the master, 20.8/1 um to VBC |
| load | rppd | W = 4 um, L = 1.275 um per side, 100.1 ohm at tt |

VBN is about 104 pF at ss_cold (array gates 85 pF, master 18 pF, 1 pF of wire), measured at 1 MHz in bias_wake.
VBC presents 1.6 pF small-signal, because the cascode sources follow the gate. Its full gate charge is about 5 pF.

## Failures met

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
