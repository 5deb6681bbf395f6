.subckt rivane_load vdda outp outn vss
* 100 ohm per side at tt: 65 ohm of body plus 35 ohm of heads and contacts
* 4 um wide keeps 2 mA at 0.5 mA/um
xrp vdda outp vss rppd w=4u l=1.275u b=0
xrn vdda outn vss rppd w=4u l=1.275u b=0
.ends rivane_load
