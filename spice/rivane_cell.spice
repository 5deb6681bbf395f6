.subckt rivane_cell src vbc gp gn outp outn vss units=1
* Per LSB: cascode W = 1.0 um L = 0.5 um, switch W = 0.55 um L = 0.2 um (0.11 um2 of gate).
* Fingers about 4 um wide from 8 LSB up; junction areas count shared interior strips.
* A finger under about 4 um has a higher VT (narrow width): the small cells' cascodes and switches get
* extra width so that their VGS matches the large cells'; without it the 0.5-LSB cell's cascode lost 60 mV
* of its margin hot at 1.08 V (design notes, headroom over temperature and supply).
.param wcas={units*1.0u + (units < 4 ? (units < 1 ? 0.2u : 0.6u) : 0)} ngcas={max(1, floor(units/4+0.5))}
.param wsw={units*0.55u + (units < 8 ? (units < 1 ? 0.2u : 0.4u) : 0)} ngsw={max(1, floor(units/8+0.5))}

* CASCODE
* L = 0.5 um keeps VGS low enough that VBC stays 0.15 V under VDDA at ss_cold
xcas tail vbc src vss sg13_lv_nmos w={wcas} l=0.5u ng={ngcas}
+ as={wcas/ngcas*(0.34u+0.19u*(ngcas-1))} ad={wcas/ngcas*(0.34u+0.19u*(ngcas-1))}
+ ps={(wcas/ngcas+0.38u)*(ngcas+1)} pd={(wcas/ngcas+0.38u)*(ngcas+1)}

* SWITCH PAIR
* A short switch has the higher VT that keeps it saturated at ff_hot with its gate at VDDA and
* the output 0.2 V down, and at ss_cold still leaves 0.54 V of tail. At L = 0.5 um the ff_hot margin was 20 mV.
* 0.55 um per LSB rather than 0.6 raises its VGS by about 3 mV: the switch is the binding device at ff,
* 85 C, 1.08 V (59 mV), the cascode at ss, 85 C, 1.08 V (58 mV).
xswp outp gp tail vss sg13_lv_nmos w={wsw} l=0.2u ng={ngsw}
+ as={wsw/ngsw*(0.34u+0.19u*(ngsw-1))} ad={wsw/ngsw*(0.34u+0.19u*(ngsw-1))}
+ ps={(wsw/ngsw+0.38u)*(ngsw+1)} pd={(wsw/ngsw+0.38u)*(ngsw+1)}
xswn outn gn tail vss sg13_lv_nmos w={wsw} l=0.2u ng={ngsw}
+ as={wsw/ngsw*(0.34u+0.19u*(ngsw-1))} ad={wsw/ngsw*(0.34u+0.19u*(ngsw-1))}
+ ps={(wsw/ngsw+0.38u)*(ngsw+1)} pd={(wsw/ngsw+0.38u)*(ngsw+1)}

* WIRE LOADS
xctail tail 0 cparasitic c={2f+units*0.2f}
.ends rivane_cell
