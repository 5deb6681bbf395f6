headroom: bias, unit array, 39 cells and loads at the peak and zero codes
* The array is read at its ports only, so the same deck judges the schematic and the extraction.
vdda vdda 0 {vdd}
vddb vddb 0 {vdd}
iref 0 iref 50u
rref iref 0 1meg
cref iref 0 1p
vpd pd 0 0
vgp gp 0 {vdd}
vgn gn 0 0
xb iref pd vbn vbc vddb 0 rivane_bias
xa vbn 0 u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14 b5 b4 b3 b2 b1 b0 v0_3 v1_2 v1_3 v2_1 v2_2 v2_3 v3_0 v3_1 v3_2 v3_3 v4_0 v4_1 v4_2 v4_3 v5_0 v5_1 v5_2 v5_3 anc rivane_unit_array
xc_u1 u1 vbc gp gn outp outn 0 rivane_cell units=64
xc_u2 u2 vbc gp gn outp outn 0 rivane_cell units=64
xc_u3 u3 vbc gp gn outp outn 0 rivane_cell units=64
xc_u4 u4 vbc gp gn outp outn 0 rivane_cell units=64
xc_u5 u5 vbc gp gn outp outn 0 rivane_cell units=64
xc_u6 u6 vbc gp gn outp outn 0 rivane_cell units=64
xc_u7 u7 vbc gp gn outp outn 0 rivane_cell units=64
xc_u8 u8 vbc gp gn outp outn 0 rivane_cell units=64
xc_u9 u9 vbc gp gn outp outn 0 rivane_cell units=64
xc_u10 u10 vbc gp gn outp outn 0 rivane_cell units=64
xc_u11 u11 vbc gp gn outp outn 0 rivane_cell units=64
xc_u12 u12 vbc gp gn outp outn 0 rivane_cell units=64
xc_u13 u13 vbc gp gn outp outn 0 rivane_cell units=64
xc_u14 u14 vbc gp gn outp outn 0 rivane_cell units=64
xc_b5 b5 vbc gp gn outp outn 0 rivane_cell units=32
xc_b4 b4 vbc gp gn outp outn 0 rivane_cell units=16
xc_b3 b3 vbc gp gn outp outn 0 rivane_cell units=8
xc_b2 b2 vbc gp gn outp outn 0 rivane_cell units=4
xc_b1 b1 vbc gp gn outp outn 0 rivane_cell units=2
xc_b0 b0 vbc gp gn outp outn 0 rivane_cell units=1
xc_v0_3 v0_3 vbc gp gn outp outn 0 rivane_cell units=0.5
xc_v1_2 v1_2 vbc gp gn outp outn 0 rivane_cell units=0.5
xc_v1_3 v1_3 vbc gp gn outp outn 0 rivane_cell units=1
xc_v2_1 v2_1 vbc gp gn outp outn 0 rivane_cell units=0.5
xc_v2_2 v2_2 vbc gp gn outp outn 0 rivane_cell units=1
xc_v2_3 v2_3 vbc gp gn outp outn 0 rivane_cell units=2
xc_v3_0 v3_0 vbc gp gn outp outn 0 rivane_cell units=0.5
xc_v3_1 v3_1 vbc gp gn outp outn 0 rivane_cell units=1
xc_v3_2 v3_2 vbc gp gn outp outn 0 rivane_cell units=2
xc_v3_3 v3_3 vbc gp gn outp outn 0 rivane_cell units=4
xc_v4_0 v4_0 vbc gp gn outp outn 0 rivane_cell units=1
xc_v4_1 v4_1 vbc gp gn outp outn 0 rivane_cell units=2
xc_v4_2 v4_2 vbc gp gn outp outn 0 rivane_cell units=4
xc_v4_3 v4_3 vbc gp gn outp outn 0 rivane_cell units=8
xc_v5_0 v5_0 vbc gp gn outp outn 0 rivane_cell units=2
xc_v5_1 v5_1 vbc gp gn outp outn 0 rivane_cell units=4
xc_v5_2 v5_2 vbc gp gn outp outn 0 rivane_cell units=8
xc_v5_3 v5_3 vbc gp gn outp outn 0 rivane_cell units=16
xc_anc anc vbc gp gn outp outn 0 rivane_cell units=6
xl vdda outp outn 0 rivane_load
coutp outp 0 1p
coutn outn 0 1p
* the kit's rppd sheet resistance (ohm/sq) as a node voltage, printed beside the load it gives
vrsh rsh_probe 0 {rsh_rppd}
.control
set num_threads=1
.options reltol=1e-5
echo "headroom margins in mV: code part cell margin" > margins.txt

* PEAK CODE: every cell on OUTP
op
set out = outp
set sw = xswp
set code = peak
* A source's vdsat is the bias master's: the same fingers at the same current and, through its
* cascode, the same VDS. A series 0.5-LSB pair is judged as one device at its port.
let vdss_src = @n.xb.xmaster.nsg13_lv_nmos[vdss]
foreach c u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14 b5 b4 b3 b2 b1 b0 v0_3 v1_2 v1_3 v2_1 v2_2 v2_3 v3_0 v3_1 v3_2 v3_3 v4_0 v4_1 v4_2 v4_3 v5_0 v5_1 v5_2 v5_3 anc
  unlet m
  let m = 1000*(v($c) - vdss_src)
  echo "$code src $c $&m" >> margins.txt
  unlet m
  let m = 1000*(v(xc_{$c}.tail) - v($c) - @n.xc_{$c}.xcas.nsg13_lv_nmos[vdss])
  echo "$code cas $c $&m" >> margins.txt
  unlet m
  let m = 1000*(v($out) - v(xc_{$c}.tail) - @n.xc_{$c}.{$sw}.nsg13_lv_nmos[vdss])
  echo "$code sw $c $&m" >> margins.txt
end
* cell currents through the cascodes, outside the array
let fs = -1000*i(vdda)
* at the peak code the whole current flows through OUTP's load
let rload = (v(vdda) - v(outp))/(-i(vdda))
let ib = -1e6*i(vddb)
let vbcm = 1000*(v(vddb) - 0.15 - v(vbc))
let vratio = @n.xc_v5_3.xcas.nsg13_lv_nmos[ids]/(16*@n.xc_b0.xcas.nsg13_lv_nmos[ids])
let hratio = @n.xc_v0_3.xcas.nsg13_lv_nmos[ids]/(0.5*@n.xc_b0.xcas.nsg13_lv_nmos[ids])
let lsb_ua = 1e6*@n.xc_b0.xcas.nsg13_lv_nmos[ids]
let vb = v(vbn)
let vc = v(vbc)
let vsrc = v(u1)
let vtail = v(xc_u1.tail)
let vout = v(outp)
echo "peak: vbn=$&vb vbc=$&vc src_u1=$&vsrc tail_u1=$&vtail outp=$&vout"
echo "vbc_margin_mv = $&vbcm"
echo "vernier_ratio = $&vratio"
echo "half_lsb_ratio = $&hratio"
echo "full_scale_ma = $&fs"
echo "load_ohm = $&rload"
let rsh = v(rsh_probe)
let vd_peak = v(outn) - v(outp)
set vd_peak_s = $&vd_peak
echo "rsh_rppd_ohm_sq = $&rsh"
echo "ivdda_bias_ua = $&ib"
echo "lsb_ua = $&lsb_ua"

* ZERO CODE: every cell on OUTN
alter vgp dc=0
let vdd_now = v(vddb)
alter vgn dc=$&vdd_now
op
set out = outn
set sw = xswn
set code = zero
let vdss_src = @n.xb.xmaster.nsg13_lv_nmos[vdss]
foreach c u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14 b5 b4 b3 b2 b1 b0 v0_3 v1_2 v1_3 v2_1 v2_2 v2_3 v3_0 v3_1 v3_2 v3_3 v4_0 v4_1 v4_2 v4_3 v5_0 v5_1 v5_2 v5_3 anc
  unlet m
  let m = 1000*(v($c) - vdss_src)
  echo "$code src $c $&m" >> margins.txt
  unlet m
  let m = 1000*(v(xc_{$c}.tail) - v($c) - @n.xc_{$c}.xcas.nsg13_lv_nmos[vdss])
  echo "$code cas $c $&m" >> margins.txt
  unlet m
  let m = 1000*(v($out) - v(xc_{$c}.tail) - @n.xc_{$c}.{$sw}.nsg13_lv_nmos[vdss])
  echo "$code sw $c $&m" >> margins.txt
end
* the output's DC swing from the peak to the zero code, the tone's peak-to-peak with the table's ends
let dc_vpp = $vd_peak_s - (v(outn) - v(outp))
echo "dc_vpp_v = $&dc_vpp"
.endc
.end
