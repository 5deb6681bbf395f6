gate_rail_ac: loop gain of the switch gate-high rail with bias, unit array and 39 cells at the peak code
* The loop is broken at the rail's sense input; the deck prints the crossing and phase margin at 0 and 300 uA.
* The array's cells take their switch gates from VGH, so the deck prints the margins that the rail leaves.
.option method=gear
vdda vdda 0 {vdd}
vddb vddb 0 {vdd}
* the rail block's own supply, for its current
vddr vddr 0 {vdd}
iref 0 iref 50u
rref iref 0 1meg
cref iref 0 1p
vpd pd 0 0
* the drivers' average load on the rail, a bench-side stimulus in uA: a current source in AC
vlsel lsel 0 dc 100
bload vgh 0 i = v(lsel)*1e-6*min(1, max(v(vgh), 0)/0.3)
xb iref pd vbn vbc vddb 0 rivane_bias
xa vbn 0 u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14 b5 b4 b3 b2 b1 b0 v0_3 v1_2 v1_3 v2_1 v2_2 v2_3 v3_0 v3_1 v3_2 v3_3 v4_0 v4_1 v4_2 v4_3 v5_0 v5_1 v5_2 v5_3 anc rivane_unit_array
xc_u1 u1 vbc vgh 0 outp outn 0 rivane_cell units=64
xc_u2 u2 vbc vgh 0 outp outn 0 rivane_cell units=64
xc_u3 u3 vbc vgh 0 outp outn 0 rivane_cell units=64
xc_u4 u4 vbc vgh 0 outp outn 0 rivane_cell units=64
xc_u5 u5 vbc vgh 0 outp outn 0 rivane_cell units=64
xc_u6 u6 vbc vgh 0 outp outn 0 rivane_cell units=64
xc_u7 u7 vbc vgh 0 outp outn 0 rivane_cell units=64
xc_u8 u8 vbc vgh 0 outp outn 0 rivane_cell units=64
xc_u9 u9 vbc vgh 0 outp outn 0 rivane_cell units=64
xc_u10 u10 vbc vgh 0 outp outn 0 rivane_cell units=64
xc_u11 u11 vbc vgh 0 outp outn 0 rivane_cell units=64
xc_u12 u12 vbc vgh 0 outp outn 0 rivane_cell units=64
xc_u13 u13 vbc vgh 0 outp outn 0 rivane_cell units=64
xc_u14 u14 vbc vgh 0 outp outn 0 rivane_cell units=64
xc_b5 b5 vbc vgh 0 outp outn 0 rivane_cell units=32
xc_b4 b4 vbc vgh 0 outp outn 0 rivane_cell units=16
xc_b3 b3 vbc vgh 0 outp outn 0 rivane_cell units=8
xc_b2 b2 vbc vgh 0 outp outn 0 rivane_cell units=4
xc_b1 b1 vbc vgh 0 outp outn 0 rivane_cell units=2
xc_b0 b0 vbc vgh 0 outp outn 0 rivane_cell units=1
xc_v0_3 v0_3 vbc vgh 0 outp outn 0 rivane_cell units=0.5
xc_v1_2 v1_2 vbc vgh 0 outp outn 0 rivane_cell units=0.5
xc_v1_3 v1_3 vbc vgh 0 outp outn 0 rivane_cell units=1
xc_v2_1 v2_1 vbc vgh 0 outp outn 0 rivane_cell units=0.5
xc_v2_2 v2_2 vbc vgh 0 outp outn 0 rivane_cell units=1
xc_v2_3 v2_3 vbc vgh 0 outp outn 0 rivane_cell units=2
xc_v3_0 v3_0 vbc vgh 0 outp outn 0 rivane_cell units=0.5
xc_v3_1 v3_1 vbc vgh 0 outp outn 0 rivane_cell units=1
xc_v3_2 v3_2 vbc vgh 0 outp outn 0 rivane_cell units=2
xc_v3_3 v3_3 vbc vgh 0 outp outn 0 rivane_cell units=4
xc_v4_0 v4_0 vbc vgh 0 outp outn 0 rivane_cell units=1
xc_v4_1 v4_1 vbc vgh 0 outp outn 0 rivane_cell units=2
xc_v4_2 v4_2 vbc vgh 0 outp outn 0 rivane_cell units=4
xc_v4_3 v4_3 vbc vgh 0 outp outn 0 rivane_cell units=8
xc_v5_0 v5_0 vbc vgh 0 outp outn 0 rivane_cell units=2
xc_v5_1 v5_1 vbc vgh 0 outp outn 0 rivane_cell units=4
xc_v5_2 v5_2 vbc vgh 0 outp outn 0 rivane_cell units=8
xc_v5_3 v5_3 vbc vgh 0 outp outn 0 rivane_cell units=16
xc_anc anc vbc vgh 0 outp outn 0 rivane_cell units=6
xl vdda outp outn 0 rivane_load
coutp outp 0 1p
coutn outn 0 1p
* LOOP BREAK: the rail's sense input (the replica switch's gate) is fed from VGH through a 0 V source that
* carries the injected signal; the sense input is a gate, the rail a 113 pF node, so the voltage injection alone
* gives the loop gain, T = -v(vgh)/v(vghs), at the closed loop's own operating point
vinj vghs vgh dc 0 ac 1
xr vbn vbc pd vgh vghs vddr 0 rivane_gate_rail
vrsh rsh_probe 0 {rsh_rppd}
.control
set num_threads=1
.options reltol=1e-5
* THE DRIVERS' LOAD AT 0 UA
alter vlsel dc = 0
op
let a = 1000*(v(vddr) - v(vgh))
echo "vdda_less_vgh_0ua_mv = $&a"
ac dec 40 1k 1g
let t = -v(vgh)/v(vghs)
let tdb = db(t)
let tph = 180/pi*cph(t)
let a = tdb[0]
echo "loop_dc_gain_0ua_db = $&a"
let a = vecmax(tdb)
echo "loop_peak_gain_0ua_db = $&a"
* where the gain never reaches 0 dB the pass sits fully on and the loop does not regulate: no crossing
if a > 0
  meas ac fc0 when tdb=0 fall=last
  meas ac ph0 find tph at=fc0
  let a = fc0/1e6
  echo "crossing_0ua_mhz = $&a"
  let a = 180 + ph0
  echo "phase_margin_0ua_deg = $&a"
end
* THE DRIVERS' LOAD AT 300 UA
alter vlsel dc = 300
op
let a = 1000*(v(vddr) - v(vgh))
echo "vdda_less_vgh_300ua_mv = $&a"
ac dec 40 1k 1g
let t = -v(vgh)/v(vghs)
let tdb = db(t)
let tph = 180/pi*cph(t)
let a = tdb[0]
echo "loop_dc_gain_300ua_db = $&a"
let a = vecmax(tdb)
echo "loop_peak_gain_300ua_db = $&a"
* where the gain never reaches 0 dB the pass sits fully on and the loop does not regulate: no crossing
if a > 0
  meas ac fc300 when tdb=0 fall=last
  meas ac ph300 find tph at=fc300
  let a = fc300/1e6
  echo "crossing_300ua_mhz = $&a"
  let a = 180 + ph300
  echo "phase_margin_300ua_deg = $&a"
end
.endc
.end
