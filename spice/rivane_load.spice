.subckt rivane_load vdda outp outn vss
* 100 ohm per side at tt: 83 ohm of body (260 ohm/sq, 1.275 by 4.006 um) plus 2 x 8.75 ohm of heads
* 4 um wide keeps 2 mA at 0.5 mA/um
xrp vdda outp vss rppd w=4u l=1.275u b=0
xrn vdda outn vss rppd w=4u l=1.275u b=0
.ends rivane_load
