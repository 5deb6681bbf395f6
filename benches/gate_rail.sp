gate_rail: switch gate-high rail with bias, unit array, 39 cells at the peak code and loads
* The array's cells take their switch gates from VGH, so the deck prints the margins that the rail leaves.
.option method=gear
vdda vdda 0 {vdd}
vddb vddb 0 {vdd}
* the rail block's own supply, for its current
vddr vddr 0 {vdd}
iref 0 iref 50u
rref iref 0 1meg
cref iref 0 1p
* PD released at 1 us in the transient; the dc value is for the operating point
vpd pd 0 dc 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
* the drivers' average load on the rail, a bench-side stimulus: lsel in uA, drawn only as the rail comes up
vlsel lsel 0 dc 100 pwl(0 0 1u 0 1.2u 100)
bload vgh 0 i = v(lsel)*1e-6*min(1, max(v(vgh), 0)/0.3)
* SIGN-FLIP LOADS, bench side: a PMOS switch like the drivers' pull-ups charges a discharged kit MOS
* capacitor from VGH in about 50 ps. At 3.2 us the charge of the 39 output stages (switch gates, gate trims
* and pull-up drains, 1.0 pC at tt from the drivers' own supply); at 4.2 us that of 39 whole drivers
* (3.0 pC at tt), for a driver whose latches also move to VGH.
vsw1 g1 0 dc {vdd} pwl(0 {vdd} 3.2u {vdd} 3.20003u 0)
vrs1 r1 0 dc {vdd} pwl(0 {vdd} 3.19u {vdd} 3.19003u 0)
vq1 vgh q1 0
xsw1 c1 g1 q1 vgh sg13_lv_pmos w=200u l=0.13u ng=20 as=40p ad=40p ps=240u pd=240u
xrs1 c1 r1 0 0 sg13_lv_nmos w=20u l=0.13u ng=2 as=4p ad=4p ps=24u pd=24u
xcl1 0 c1 0 0 sg13_lv_nmos w=5.5u l=10u ng=1 as=1.6p ad=1.6p ps=12u pd=12u
vsw2 g2 0 dc {vdd} pwl(0 {vdd} 4.2u {vdd} 4.20003u 0)
vrs2 r2 0 dc {vdd} pwl(0 {vdd} 4.19u {vdd} 4.19003u 0)
vq2 vgh q2 0
xsw2 c2 g2 q2 vgh sg13_lv_pmos w=400u l=0.13u ng=40 as=80p ad=80p ps=480u pd=480u
xrs2 c2 r2 0 0 sg13_lv_nmos w=40u l=0.13u ng=4 as=8p ad=8p ps=48u pd=48u
xcl2 0 c2 0 0 sg13_lv_nmos w=20u l=10u ng=2 as=6p ad=6p ps=42u pd=42u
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
* the rail's sense input on VGH itself (benches/gate_rail_ac.sp breaks the loop there)
xr vbn vbc pd vgh vgh vddr 0 rivane_gate_rail
vrsh rsh_probe 0 {rsh_rppd}
.control
set num_threads=1
.options reltol=1e-5
set cells = ( u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14 b5 b4 b3 b2 b1 b0 v0_3 v1_2 v1_3 v2_1 v2_2 v2_3 v3_0 v3_1 v3_2 v3_3 v4_0 v4_1 v4_2 v4_3 v5_0 v5_1 v5_2 v5_3 anc )
op
let vg = v(vgh)
let dr = 1000*(v(vddr) - v(vgh))
let ir = -1e6*i(vddr) - 100
echo "vgh_v = $&vg"
echo "vdda_less_vgh_mv = $&dr"
echo "static_ua = $&ir"
let vdss_src = @n.xb.xmaster.nsg13_lv_nmos[vdss]
let msw = 1
let mcas = 1
let msrc = 1
foreach c $cells
  let m = v(outp) - v(xc_{$c}.tail) - @n.xc_{$c}.xswp.nsg13_lv_nmos[vdss]
  if m < msw
    let msw = m
    set csw = $c
  end
  let m = v(xc_{$c}.tail) - v($c) - @n.xc_{$c}.xcas.nsg13_lv_nmos[vdss]
  if m < mcas
    let mcas = m
    set ccas = $c
  end
  let m = v($c) - vdss_src
  if m < msrc
    let msrc = m
  end
end
let a = 1000*msw
echo "array_min_sw_mv = $&a"
let a = 1000*mcas
echo "array_min_cas_mv = $&a"
let a = 1000*msrc
echo "array_min_src_mv = $&a"
echo "binding: switch $csw cascode $ccas"
* the aim: the gate level that splits the spare voltage equally (a higher gate takes from the switch
* and gives to the cascode), capped at VDDA
let aim = v(vgh) + (msw - mcas)/2
if aim > v(vddr)
  let aim = v(vddr)
end
let a = 1000*(v(vddr) - aim)
echo "aim_vdda_less_mv = $&a"
let a = 1000*(v(vgh) - aim)
echo "vgh_less_aim_mv = $&a"
let a = 1000*(v(xr.rout) - v(xr.rtail) - @n.xr.xrw.nsg13_lv_nmos[vdss])
echo "replica_sw_margin_mv = $&a"
let a = 1000*(v(xr.rtail) - v(xr.rsrc) - @n.xr.xrc.nsg13_lv_nmos[vdss])
echo "replica_cas_margin_mv = $&a"
let a = 1000*(v(xr.rout) - v(outp))
echo "replica_out_less_outp_mv = $&a"
let a = 1000*(v(xr.rtail) - v(xr.rmid))
echo "replica_tail_less_mid_mv = $&a"
let a = v(xr.ea)
echo "ea_v = $&a"
let a = v(xr.gp)
echo "gp_v = $&a"

* LOAD REGULATION: no load and 300 uA
alter vlsel dc = 0
op
let v0 = v(vgh)
set v0s = $&v0
let a = 1000*(v(vddr) - v(vgh))
echo "vdda_less_vgh_0ua_mv = $&a"
let a = 1000*(v(xr.rtail) - v(xr.rmid))
echo "replica_tail_less_mid_0ua_mv = $&a"
let a = v(xr.ea)
echo "ea_0ua_v = $&a"
alter vlsel dc = 300
op
let a = 1000*($v0s - v(vgh))
echo "vgh_drop_0_to_300ua_mv = $&a"
let a = 1000*(v(vddr) - v(vgh))
echo "vdda_less_vgh_300ua_mv = $&a"
let a = 1000*(v(xr.rtail) - v(xr.rmid))
echo "replica_tail_less_mid_300ua_mv = $&a"
let a = v(xr.ea)
echo "ea_300ua_v = $&a"
alter vlsel dc = 100

* POWER-DOWN, WAKE-UP AND THE SIGN FLIP
save vgh vddr#branch vq1#branch vq2#branch
tran 1n 5u 0 2n
meas tran ipd avg vddr#branch from=0.8u to=0.99u
let a = -ipd*1e6
echo "ipd_ua = $&a"
meas tran vpdl avg vgh from=0.8u to=0.99u
let a = 1000*vpdl
echo "vgh_in_pd_mv = $&a"
meas tran vfin avg vgh from=3.0u to=3.19u
meas tran vmid avg vgh from=2.5u to=2.69u
let err = abs(v(vgh) - vfin)
meas tran tlast when err=5m cross=last from=1u to=3.19u
let a = (tlast - 1u)*1e6
echo "t_wake_5mv_us = $&a"
let a = 1000*abs(vmid - vfin)
echo "wake_drift_mv = $&a"
meas tran vmin1 min vgh from=3.2u to=3.3u
meas tran qf1 integ vq1#branch from=3.19u to=3.4u
let a = 1000*(vfin - vmin1)
echo "droop_output_stages_mv = $&a"
let a = qf1*1e12
echo "charge_output_stages_pc = $&a"
meas tran vfin2 avg vgh from=4.0u to=4.19u
let err2 = abs(v(vgh) - vfin2)
meas tran trec when err2=1m cross=last from=3.2u to=4.19u
let a = (trec - 3.2u)*1e9
echo "recovery_1mv_ns = $&a"
meas tran vmin2 min vgh from=4.2u to=4.3u
meas tran qf2 integ vq2#branch from=4.19u to=4.4u
let a = 1000*(vfin2 - vmin2)
echo "droop_whole_drivers_mv = $&a"
let a = qf2*1e12
echo "charge_whole_drivers_pc = $&a"
.endc
.end
