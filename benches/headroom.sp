headroom: bias, unit array, 39 cells and loads at the peak and zero codes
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
.control
set num_threads=1
.options reltol=1e-5

* PEAK CODE
op
let mg = vector(117)
let mg[0] = v(u1) - 0 - @n.xa.xu1.nsg13_lv_nmos[vdss]
let mg[1] = v(u2) - 0 - @n.xa.xu2.nsg13_lv_nmos[vdss]
let mg[2] = v(u3) - 0 - @n.xa.xu3.nsg13_lv_nmos[vdss]
let mg[3] = v(u4) - 0 - @n.xa.xu4.nsg13_lv_nmos[vdss]
let mg[4] = v(u5) - 0 - @n.xa.xu5.nsg13_lv_nmos[vdss]
let mg[5] = v(u6) - 0 - @n.xa.xu6.nsg13_lv_nmos[vdss]
let mg[6] = v(u7) - 0 - @n.xa.xu7.nsg13_lv_nmos[vdss]
let mg[7] = v(u8) - 0 - @n.xa.xu8.nsg13_lv_nmos[vdss]
let mg[8] = v(u9) - 0 - @n.xa.xu9.nsg13_lv_nmos[vdss]
let mg[9] = v(u10) - 0 - @n.xa.xu10.nsg13_lv_nmos[vdss]
let mg[10] = v(u11) - 0 - @n.xa.xu11.nsg13_lv_nmos[vdss]
let mg[11] = v(u12) - 0 - @n.xa.xu12.nsg13_lv_nmos[vdss]
let mg[12] = v(u13) - 0 - @n.xa.xu13.nsg13_lv_nmos[vdss]
let mg[13] = v(u14) - 0 - @n.xa.xu14.nsg13_lv_nmos[vdss]
let mg[14] = v(b5) - 0 - @n.xa.xb5.nsg13_lv_nmos[vdss]
let mg[15] = v(b4) - 0 - @n.xa.xb4.nsg13_lv_nmos[vdss]
let mg[16] = v(b3) - 0 - @n.xa.xb3.nsg13_lv_nmos[vdss]
let mg[17] = v(b2) - 0 - @n.xa.xb2.nsg13_lv_nmos[vdss]
let mg[18] = v(b1) - 0 - @n.xa.xb1.nsg13_lv_nmos[vdss]
let mg[19] = v(b0) - 0 - @n.xa.xb0.nsg13_lv_nmos[vdss]
let mg[20] = v(v0_3) - v(xa.v0_3_mid) - @n.xa.xv0_3_top.nsg13_lv_nmos[vdss]
let mg[21] = v(v1_2) - v(xa.v1_2_mid) - @n.xa.xv1_2_top.nsg13_lv_nmos[vdss]
let mg[22] = v(v1_3) - 0 - @n.xa.xv1_3.nsg13_lv_nmos[vdss]
let mg[23] = v(v2_1) - v(xa.v2_1_mid) - @n.xa.xv2_1_top.nsg13_lv_nmos[vdss]
let mg[24] = v(v2_2) - 0 - @n.xa.xv2_2.nsg13_lv_nmos[vdss]
let mg[25] = v(v2_3) - 0 - @n.xa.xv2_3.nsg13_lv_nmos[vdss]
let mg[26] = v(v3_0) - v(xa.v3_0_mid) - @n.xa.xv3_0_top.nsg13_lv_nmos[vdss]
let mg[27] = v(v3_1) - 0 - @n.xa.xv3_1.nsg13_lv_nmos[vdss]
let mg[28] = v(v3_2) - 0 - @n.xa.xv3_2.nsg13_lv_nmos[vdss]
let mg[29] = v(v3_3) - 0 - @n.xa.xv3_3.nsg13_lv_nmos[vdss]
let mg[30] = v(v4_0) - 0 - @n.xa.xv4_0.nsg13_lv_nmos[vdss]
let mg[31] = v(v4_1) - 0 - @n.xa.xv4_1.nsg13_lv_nmos[vdss]
let mg[32] = v(v4_2) - 0 - @n.xa.xv4_2.nsg13_lv_nmos[vdss]
let mg[33] = v(v4_3) - 0 - @n.xa.xv4_3.nsg13_lv_nmos[vdss]
let mg[34] = v(v5_0) - 0 - @n.xa.xv5_0.nsg13_lv_nmos[vdss]
let mg[35] = v(v5_1) - 0 - @n.xa.xv5_1.nsg13_lv_nmos[vdss]
let mg[36] = v(v5_2) - 0 - @n.xa.xv5_2.nsg13_lv_nmos[vdss]
let mg[37] = v(v5_3) - 0 - @n.xa.xv5_3.nsg13_lv_nmos[vdss]
let mg[38] = v(anc) - 0 - @n.xa.xanc.nsg13_lv_nmos[vdss]
let mg[39] = v(xc_u1.tail) - v(u1) - @n.xc_u1.xcas.nsg13_lv_nmos[vdss]
let mg[40] = v(xc_u2.tail) - v(u2) - @n.xc_u2.xcas.nsg13_lv_nmos[vdss]
let mg[41] = v(xc_u3.tail) - v(u3) - @n.xc_u3.xcas.nsg13_lv_nmos[vdss]
let mg[42] = v(xc_u4.tail) - v(u4) - @n.xc_u4.xcas.nsg13_lv_nmos[vdss]
let mg[43] = v(xc_u5.tail) - v(u5) - @n.xc_u5.xcas.nsg13_lv_nmos[vdss]
let mg[44] = v(xc_u6.tail) - v(u6) - @n.xc_u6.xcas.nsg13_lv_nmos[vdss]
let mg[45] = v(xc_u7.tail) - v(u7) - @n.xc_u7.xcas.nsg13_lv_nmos[vdss]
let mg[46] = v(xc_u8.tail) - v(u8) - @n.xc_u8.xcas.nsg13_lv_nmos[vdss]
let mg[47] = v(xc_u9.tail) - v(u9) - @n.xc_u9.xcas.nsg13_lv_nmos[vdss]
let mg[48] = v(xc_u10.tail) - v(u10) - @n.xc_u10.xcas.nsg13_lv_nmos[vdss]
let mg[49] = v(xc_u11.tail) - v(u11) - @n.xc_u11.xcas.nsg13_lv_nmos[vdss]
let mg[50] = v(xc_u12.tail) - v(u12) - @n.xc_u12.xcas.nsg13_lv_nmos[vdss]
let mg[51] = v(xc_u13.tail) - v(u13) - @n.xc_u13.xcas.nsg13_lv_nmos[vdss]
let mg[52] = v(xc_u14.tail) - v(u14) - @n.xc_u14.xcas.nsg13_lv_nmos[vdss]
let mg[53] = v(xc_b5.tail) - v(b5) - @n.xc_b5.xcas.nsg13_lv_nmos[vdss]
let mg[54] = v(xc_b4.tail) - v(b4) - @n.xc_b4.xcas.nsg13_lv_nmos[vdss]
let mg[55] = v(xc_b3.tail) - v(b3) - @n.xc_b3.xcas.nsg13_lv_nmos[vdss]
let mg[56] = v(xc_b2.tail) - v(b2) - @n.xc_b2.xcas.nsg13_lv_nmos[vdss]
let mg[57] = v(xc_b1.tail) - v(b1) - @n.xc_b1.xcas.nsg13_lv_nmos[vdss]
let mg[58] = v(xc_b0.tail) - v(b0) - @n.xc_b0.xcas.nsg13_lv_nmos[vdss]
let mg[59] = v(xc_v0_3.tail) - v(v0_3) - @n.xc_v0_3.xcas.nsg13_lv_nmos[vdss]
let mg[60] = v(xc_v1_2.tail) - v(v1_2) - @n.xc_v1_2.xcas.nsg13_lv_nmos[vdss]
let mg[61] = v(xc_v1_3.tail) - v(v1_3) - @n.xc_v1_3.xcas.nsg13_lv_nmos[vdss]
let mg[62] = v(xc_v2_1.tail) - v(v2_1) - @n.xc_v2_1.xcas.nsg13_lv_nmos[vdss]
let mg[63] = v(xc_v2_2.tail) - v(v2_2) - @n.xc_v2_2.xcas.nsg13_lv_nmos[vdss]
let mg[64] = v(xc_v2_3.tail) - v(v2_3) - @n.xc_v2_3.xcas.nsg13_lv_nmos[vdss]
let mg[65] = v(xc_v3_0.tail) - v(v3_0) - @n.xc_v3_0.xcas.nsg13_lv_nmos[vdss]
let mg[66] = v(xc_v3_1.tail) - v(v3_1) - @n.xc_v3_1.xcas.nsg13_lv_nmos[vdss]
let mg[67] = v(xc_v3_2.tail) - v(v3_2) - @n.xc_v3_2.xcas.nsg13_lv_nmos[vdss]
let mg[68] = v(xc_v3_3.tail) - v(v3_3) - @n.xc_v3_3.xcas.nsg13_lv_nmos[vdss]
let mg[69] = v(xc_v4_0.tail) - v(v4_0) - @n.xc_v4_0.xcas.nsg13_lv_nmos[vdss]
let mg[70] = v(xc_v4_1.tail) - v(v4_1) - @n.xc_v4_1.xcas.nsg13_lv_nmos[vdss]
let mg[71] = v(xc_v4_2.tail) - v(v4_2) - @n.xc_v4_2.xcas.nsg13_lv_nmos[vdss]
let mg[72] = v(xc_v4_3.tail) - v(v4_3) - @n.xc_v4_3.xcas.nsg13_lv_nmos[vdss]
let mg[73] = v(xc_v5_0.tail) - v(v5_0) - @n.xc_v5_0.xcas.nsg13_lv_nmos[vdss]
let mg[74] = v(xc_v5_1.tail) - v(v5_1) - @n.xc_v5_1.xcas.nsg13_lv_nmos[vdss]
let mg[75] = v(xc_v5_2.tail) - v(v5_2) - @n.xc_v5_2.xcas.nsg13_lv_nmos[vdss]
let mg[76] = v(xc_v5_3.tail) - v(v5_3) - @n.xc_v5_3.xcas.nsg13_lv_nmos[vdss]
let mg[77] = v(xc_anc.tail) - v(anc) - @n.xc_anc.xcas.nsg13_lv_nmos[vdss]
let mg[78] = v(outp) - v(xc_u1.tail) - @n.xc_u1.xswp.nsg13_lv_nmos[vdss]
let mg[79] = v(outp) - v(xc_u2.tail) - @n.xc_u2.xswp.nsg13_lv_nmos[vdss]
let mg[80] = v(outp) - v(xc_u3.tail) - @n.xc_u3.xswp.nsg13_lv_nmos[vdss]
let mg[81] = v(outp) - v(xc_u4.tail) - @n.xc_u4.xswp.nsg13_lv_nmos[vdss]
let mg[82] = v(outp) - v(xc_u5.tail) - @n.xc_u5.xswp.nsg13_lv_nmos[vdss]
let mg[83] = v(outp) - v(xc_u6.tail) - @n.xc_u6.xswp.nsg13_lv_nmos[vdss]
let mg[84] = v(outp) - v(xc_u7.tail) - @n.xc_u7.xswp.nsg13_lv_nmos[vdss]
let mg[85] = v(outp) - v(xc_u8.tail) - @n.xc_u8.xswp.nsg13_lv_nmos[vdss]
let mg[86] = v(outp) - v(xc_u9.tail) - @n.xc_u9.xswp.nsg13_lv_nmos[vdss]
let mg[87] = v(outp) - v(xc_u10.tail) - @n.xc_u10.xswp.nsg13_lv_nmos[vdss]
let mg[88] = v(outp) - v(xc_u11.tail) - @n.xc_u11.xswp.nsg13_lv_nmos[vdss]
let mg[89] = v(outp) - v(xc_u12.tail) - @n.xc_u12.xswp.nsg13_lv_nmos[vdss]
let mg[90] = v(outp) - v(xc_u13.tail) - @n.xc_u13.xswp.nsg13_lv_nmos[vdss]
let mg[91] = v(outp) - v(xc_u14.tail) - @n.xc_u14.xswp.nsg13_lv_nmos[vdss]
let mg[92] = v(outp) - v(xc_b5.tail) - @n.xc_b5.xswp.nsg13_lv_nmos[vdss]
let mg[93] = v(outp) - v(xc_b4.tail) - @n.xc_b4.xswp.nsg13_lv_nmos[vdss]
let mg[94] = v(outp) - v(xc_b3.tail) - @n.xc_b3.xswp.nsg13_lv_nmos[vdss]
let mg[95] = v(outp) - v(xc_b2.tail) - @n.xc_b2.xswp.nsg13_lv_nmos[vdss]
let mg[96] = v(outp) - v(xc_b1.tail) - @n.xc_b1.xswp.nsg13_lv_nmos[vdss]
let mg[97] = v(outp) - v(xc_b0.tail) - @n.xc_b0.xswp.nsg13_lv_nmos[vdss]
let mg[98] = v(outp) - v(xc_v0_3.tail) - @n.xc_v0_3.xswp.nsg13_lv_nmos[vdss]
let mg[99] = v(outp) - v(xc_v1_2.tail) - @n.xc_v1_2.xswp.nsg13_lv_nmos[vdss]
let mg[100] = v(outp) - v(xc_v1_3.tail) - @n.xc_v1_3.xswp.nsg13_lv_nmos[vdss]
let mg[101] = v(outp) - v(xc_v2_1.tail) - @n.xc_v2_1.xswp.nsg13_lv_nmos[vdss]
let mg[102] = v(outp) - v(xc_v2_2.tail) - @n.xc_v2_2.xswp.nsg13_lv_nmos[vdss]
let mg[103] = v(outp) - v(xc_v2_3.tail) - @n.xc_v2_3.xswp.nsg13_lv_nmos[vdss]
let mg[104] = v(outp) - v(xc_v3_0.tail) - @n.xc_v3_0.xswp.nsg13_lv_nmos[vdss]
let mg[105] = v(outp) - v(xc_v3_1.tail) - @n.xc_v3_1.xswp.nsg13_lv_nmos[vdss]
let mg[106] = v(outp) - v(xc_v3_2.tail) - @n.xc_v3_2.xswp.nsg13_lv_nmos[vdss]
let mg[107] = v(outp) - v(xc_v3_3.tail) - @n.xc_v3_3.xswp.nsg13_lv_nmos[vdss]
let mg[108] = v(outp) - v(xc_v4_0.tail) - @n.xc_v4_0.xswp.nsg13_lv_nmos[vdss]
let mg[109] = v(outp) - v(xc_v4_1.tail) - @n.xc_v4_1.xswp.nsg13_lv_nmos[vdss]
let mg[110] = v(outp) - v(xc_v4_2.tail) - @n.xc_v4_2.xswp.nsg13_lv_nmos[vdss]
let mg[111] = v(outp) - v(xc_v4_3.tail) - @n.xc_v4_3.xswp.nsg13_lv_nmos[vdss]
let mg[112] = v(outp) - v(xc_v5_0.tail) - @n.xc_v5_0.xswp.nsg13_lv_nmos[vdss]
let mg[113] = v(outp) - v(xc_v5_1.tail) - @n.xc_v5_1.xswp.nsg13_lv_nmos[vdss]
let mg[114] = v(outp) - v(xc_v5_2.tail) - @n.xc_v5_2.xswp.nsg13_lv_nmos[vdss]
let mg[115] = v(outp) - v(xc_v5_3.tail) - @n.xc_v5_3.xswp.nsg13_lv_nmos[vdss]
let mg[116] = v(outp) - v(xc_anc.tail) - @n.xc_anc.xswp.nsg13_lv_nmos[vdss]
let peak_src = 1000*vecmin(mg[0,38])
let peak_cas = 1000*vecmin(mg[39,77])
let peak_sw = 1000*vecmin(mg[78,116])
let peak_min = 1000*vecmin(mg)
let fs = -1000*i(vdda)
let ib = -1e6*i(vddb)
let vbcm = 1000*(v(vddb) - 0.15 - v(vbc))
let vratio = @n.xa.xv5_3.nsg13_lv_nmos[ids]/(16*@n.xa.xb0.nsg13_lv_nmos[ids])
let lsb_ua = 1e6*@n.xa.xb0.nsg13_lv_nmos[ids]
let vb = v(vbn)
let vc = v(vbc)
let vsrc = v(u1)
let vtail = v(xc_u1.tail)
let vout = v(outp)
echo "peak: vbn=$&vb vbc=$&vc src_u1=$&vsrc tail_u1=$&vtail outp=$&vout"
echo "peak: src $&peak_src cas $&peak_cas sw $&peak_sw (mV)"
set peak_min_s = $&peak_min
set fs_s = $&fs
set ib_s = $&ib
set vbcm_s = $&vbcm
set vratio_s = $&vratio
set lsb_s = $&lsb_ua

* ZERO CODE
alter vgp dc=0
let vdd_now = v(vddb)
alter vgn dc=$&vdd_now
op
let mg = vector(117)
let mg[0] = v(u1) - 0 - @n.xa.xu1.nsg13_lv_nmos[vdss]
let mg[1] = v(u2) - 0 - @n.xa.xu2.nsg13_lv_nmos[vdss]
let mg[2] = v(u3) - 0 - @n.xa.xu3.nsg13_lv_nmos[vdss]
let mg[3] = v(u4) - 0 - @n.xa.xu4.nsg13_lv_nmos[vdss]
let mg[4] = v(u5) - 0 - @n.xa.xu5.nsg13_lv_nmos[vdss]
let mg[5] = v(u6) - 0 - @n.xa.xu6.nsg13_lv_nmos[vdss]
let mg[6] = v(u7) - 0 - @n.xa.xu7.nsg13_lv_nmos[vdss]
let mg[7] = v(u8) - 0 - @n.xa.xu8.nsg13_lv_nmos[vdss]
let mg[8] = v(u9) - 0 - @n.xa.xu9.nsg13_lv_nmos[vdss]
let mg[9] = v(u10) - 0 - @n.xa.xu10.nsg13_lv_nmos[vdss]
let mg[10] = v(u11) - 0 - @n.xa.xu11.nsg13_lv_nmos[vdss]
let mg[11] = v(u12) - 0 - @n.xa.xu12.nsg13_lv_nmos[vdss]
let mg[12] = v(u13) - 0 - @n.xa.xu13.nsg13_lv_nmos[vdss]
let mg[13] = v(u14) - 0 - @n.xa.xu14.nsg13_lv_nmos[vdss]
let mg[14] = v(b5) - 0 - @n.xa.xb5.nsg13_lv_nmos[vdss]
let mg[15] = v(b4) - 0 - @n.xa.xb4.nsg13_lv_nmos[vdss]
let mg[16] = v(b3) - 0 - @n.xa.xb3.nsg13_lv_nmos[vdss]
let mg[17] = v(b2) - 0 - @n.xa.xb2.nsg13_lv_nmos[vdss]
let mg[18] = v(b1) - 0 - @n.xa.xb1.nsg13_lv_nmos[vdss]
let mg[19] = v(b0) - 0 - @n.xa.xb0.nsg13_lv_nmos[vdss]
let mg[20] = v(v0_3) - v(xa.v0_3_mid) - @n.xa.xv0_3_top.nsg13_lv_nmos[vdss]
let mg[21] = v(v1_2) - v(xa.v1_2_mid) - @n.xa.xv1_2_top.nsg13_lv_nmos[vdss]
let mg[22] = v(v1_3) - 0 - @n.xa.xv1_3.nsg13_lv_nmos[vdss]
let mg[23] = v(v2_1) - v(xa.v2_1_mid) - @n.xa.xv2_1_top.nsg13_lv_nmos[vdss]
let mg[24] = v(v2_2) - 0 - @n.xa.xv2_2.nsg13_lv_nmos[vdss]
let mg[25] = v(v2_3) - 0 - @n.xa.xv2_3.nsg13_lv_nmos[vdss]
let mg[26] = v(v3_0) - v(xa.v3_0_mid) - @n.xa.xv3_0_top.nsg13_lv_nmos[vdss]
let mg[27] = v(v3_1) - 0 - @n.xa.xv3_1.nsg13_lv_nmos[vdss]
let mg[28] = v(v3_2) - 0 - @n.xa.xv3_2.nsg13_lv_nmos[vdss]
let mg[29] = v(v3_3) - 0 - @n.xa.xv3_3.nsg13_lv_nmos[vdss]
let mg[30] = v(v4_0) - 0 - @n.xa.xv4_0.nsg13_lv_nmos[vdss]
let mg[31] = v(v4_1) - 0 - @n.xa.xv4_1.nsg13_lv_nmos[vdss]
let mg[32] = v(v4_2) - 0 - @n.xa.xv4_2.nsg13_lv_nmos[vdss]
let mg[33] = v(v4_3) - 0 - @n.xa.xv4_3.nsg13_lv_nmos[vdss]
let mg[34] = v(v5_0) - 0 - @n.xa.xv5_0.nsg13_lv_nmos[vdss]
let mg[35] = v(v5_1) - 0 - @n.xa.xv5_1.nsg13_lv_nmos[vdss]
let mg[36] = v(v5_2) - 0 - @n.xa.xv5_2.nsg13_lv_nmos[vdss]
let mg[37] = v(v5_3) - 0 - @n.xa.xv5_3.nsg13_lv_nmos[vdss]
let mg[38] = v(anc) - 0 - @n.xa.xanc.nsg13_lv_nmos[vdss]
let mg[39] = v(xc_u1.tail) - v(u1) - @n.xc_u1.xcas.nsg13_lv_nmos[vdss]
let mg[40] = v(xc_u2.tail) - v(u2) - @n.xc_u2.xcas.nsg13_lv_nmos[vdss]
let mg[41] = v(xc_u3.tail) - v(u3) - @n.xc_u3.xcas.nsg13_lv_nmos[vdss]
let mg[42] = v(xc_u4.tail) - v(u4) - @n.xc_u4.xcas.nsg13_lv_nmos[vdss]
let mg[43] = v(xc_u5.tail) - v(u5) - @n.xc_u5.xcas.nsg13_lv_nmos[vdss]
let mg[44] = v(xc_u6.tail) - v(u6) - @n.xc_u6.xcas.nsg13_lv_nmos[vdss]
let mg[45] = v(xc_u7.tail) - v(u7) - @n.xc_u7.xcas.nsg13_lv_nmos[vdss]
let mg[46] = v(xc_u8.tail) - v(u8) - @n.xc_u8.xcas.nsg13_lv_nmos[vdss]
let mg[47] = v(xc_u9.tail) - v(u9) - @n.xc_u9.xcas.nsg13_lv_nmos[vdss]
let mg[48] = v(xc_u10.tail) - v(u10) - @n.xc_u10.xcas.nsg13_lv_nmos[vdss]
let mg[49] = v(xc_u11.tail) - v(u11) - @n.xc_u11.xcas.nsg13_lv_nmos[vdss]
let mg[50] = v(xc_u12.tail) - v(u12) - @n.xc_u12.xcas.nsg13_lv_nmos[vdss]
let mg[51] = v(xc_u13.tail) - v(u13) - @n.xc_u13.xcas.nsg13_lv_nmos[vdss]
let mg[52] = v(xc_u14.tail) - v(u14) - @n.xc_u14.xcas.nsg13_lv_nmos[vdss]
let mg[53] = v(xc_b5.tail) - v(b5) - @n.xc_b5.xcas.nsg13_lv_nmos[vdss]
let mg[54] = v(xc_b4.tail) - v(b4) - @n.xc_b4.xcas.nsg13_lv_nmos[vdss]
let mg[55] = v(xc_b3.tail) - v(b3) - @n.xc_b3.xcas.nsg13_lv_nmos[vdss]
let mg[56] = v(xc_b2.tail) - v(b2) - @n.xc_b2.xcas.nsg13_lv_nmos[vdss]
let mg[57] = v(xc_b1.tail) - v(b1) - @n.xc_b1.xcas.nsg13_lv_nmos[vdss]
let mg[58] = v(xc_b0.tail) - v(b0) - @n.xc_b0.xcas.nsg13_lv_nmos[vdss]
let mg[59] = v(xc_v0_3.tail) - v(v0_3) - @n.xc_v0_3.xcas.nsg13_lv_nmos[vdss]
let mg[60] = v(xc_v1_2.tail) - v(v1_2) - @n.xc_v1_2.xcas.nsg13_lv_nmos[vdss]
let mg[61] = v(xc_v1_3.tail) - v(v1_3) - @n.xc_v1_3.xcas.nsg13_lv_nmos[vdss]
let mg[62] = v(xc_v2_1.tail) - v(v2_1) - @n.xc_v2_1.xcas.nsg13_lv_nmos[vdss]
let mg[63] = v(xc_v2_2.tail) - v(v2_2) - @n.xc_v2_2.xcas.nsg13_lv_nmos[vdss]
let mg[64] = v(xc_v2_3.tail) - v(v2_3) - @n.xc_v2_3.xcas.nsg13_lv_nmos[vdss]
let mg[65] = v(xc_v3_0.tail) - v(v3_0) - @n.xc_v3_0.xcas.nsg13_lv_nmos[vdss]
let mg[66] = v(xc_v3_1.tail) - v(v3_1) - @n.xc_v3_1.xcas.nsg13_lv_nmos[vdss]
let mg[67] = v(xc_v3_2.tail) - v(v3_2) - @n.xc_v3_2.xcas.nsg13_lv_nmos[vdss]
let mg[68] = v(xc_v3_3.tail) - v(v3_3) - @n.xc_v3_3.xcas.nsg13_lv_nmos[vdss]
let mg[69] = v(xc_v4_0.tail) - v(v4_0) - @n.xc_v4_0.xcas.nsg13_lv_nmos[vdss]
let mg[70] = v(xc_v4_1.tail) - v(v4_1) - @n.xc_v4_1.xcas.nsg13_lv_nmos[vdss]
let mg[71] = v(xc_v4_2.tail) - v(v4_2) - @n.xc_v4_2.xcas.nsg13_lv_nmos[vdss]
let mg[72] = v(xc_v4_3.tail) - v(v4_3) - @n.xc_v4_3.xcas.nsg13_lv_nmos[vdss]
let mg[73] = v(xc_v5_0.tail) - v(v5_0) - @n.xc_v5_0.xcas.nsg13_lv_nmos[vdss]
let mg[74] = v(xc_v5_1.tail) - v(v5_1) - @n.xc_v5_1.xcas.nsg13_lv_nmos[vdss]
let mg[75] = v(xc_v5_2.tail) - v(v5_2) - @n.xc_v5_2.xcas.nsg13_lv_nmos[vdss]
let mg[76] = v(xc_v5_3.tail) - v(v5_3) - @n.xc_v5_3.xcas.nsg13_lv_nmos[vdss]
let mg[77] = v(xc_anc.tail) - v(anc) - @n.xc_anc.xcas.nsg13_lv_nmos[vdss]
let mg[78] = v(outn) - v(xc_u1.tail) - @n.xc_u1.xswn.nsg13_lv_nmos[vdss]
let mg[79] = v(outn) - v(xc_u2.tail) - @n.xc_u2.xswn.nsg13_lv_nmos[vdss]
let mg[80] = v(outn) - v(xc_u3.tail) - @n.xc_u3.xswn.nsg13_lv_nmos[vdss]
let mg[81] = v(outn) - v(xc_u4.tail) - @n.xc_u4.xswn.nsg13_lv_nmos[vdss]
let mg[82] = v(outn) - v(xc_u5.tail) - @n.xc_u5.xswn.nsg13_lv_nmos[vdss]
let mg[83] = v(outn) - v(xc_u6.tail) - @n.xc_u6.xswn.nsg13_lv_nmos[vdss]
let mg[84] = v(outn) - v(xc_u7.tail) - @n.xc_u7.xswn.nsg13_lv_nmos[vdss]
let mg[85] = v(outn) - v(xc_u8.tail) - @n.xc_u8.xswn.nsg13_lv_nmos[vdss]
let mg[86] = v(outn) - v(xc_u9.tail) - @n.xc_u9.xswn.nsg13_lv_nmos[vdss]
let mg[87] = v(outn) - v(xc_u10.tail) - @n.xc_u10.xswn.nsg13_lv_nmos[vdss]
let mg[88] = v(outn) - v(xc_u11.tail) - @n.xc_u11.xswn.nsg13_lv_nmos[vdss]
let mg[89] = v(outn) - v(xc_u12.tail) - @n.xc_u12.xswn.nsg13_lv_nmos[vdss]
let mg[90] = v(outn) - v(xc_u13.tail) - @n.xc_u13.xswn.nsg13_lv_nmos[vdss]
let mg[91] = v(outn) - v(xc_u14.tail) - @n.xc_u14.xswn.nsg13_lv_nmos[vdss]
let mg[92] = v(outn) - v(xc_b5.tail) - @n.xc_b5.xswn.nsg13_lv_nmos[vdss]
let mg[93] = v(outn) - v(xc_b4.tail) - @n.xc_b4.xswn.nsg13_lv_nmos[vdss]
let mg[94] = v(outn) - v(xc_b3.tail) - @n.xc_b3.xswn.nsg13_lv_nmos[vdss]
let mg[95] = v(outn) - v(xc_b2.tail) - @n.xc_b2.xswn.nsg13_lv_nmos[vdss]
let mg[96] = v(outn) - v(xc_b1.tail) - @n.xc_b1.xswn.nsg13_lv_nmos[vdss]
let mg[97] = v(outn) - v(xc_b0.tail) - @n.xc_b0.xswn.nsg13_lv_nmos[vdss]
let mg[98] = v(outn) - v(xc_v0_3.tail) - @n.xc_v0_3.xswn.nsg13_lv_nmos[vdss]
let mg[99] = v(outn) - v(xc_v1_2.tail) - @n.xc_v1_2.xswn.nsg13_lv_nmos[vdss]
let mg[100] = v(outn) - v(xc_v1_3.tail) - @n.xc_v1_3.xswn.nsg13_lv_nmos[vdss]
let mg[101] = v(outn) - v(xc_v2_1.tail) - @n.xc_v2_1.xswn.nsg13_lv_nmos[vdss]
let mg[102] = v(outn) - v(xc_v2_2.tail) - @n.xc_v2_2.xswn.nsg13_lv_nmos[vdss]
let mg[103] = v(outn) - v(xc_v2_3.tail) - @n.xc_v2_3.xswn.nsg13_lv_nmos[vdss]
let mg[104] = v(outn) - v(xc_v3_0.tail) - @n.xc_v3_0.xswn.nsg13_lv_nmos[vdss]
let mg[105] = v(outn) - v(xc_v3_1.tail) - @n.xc_v3_1.xswn.nsg13_lv_nmos[vdss]
let mg[106] = v(outn) - v(xc_v3_2.tail) - @n.xc_v3_2.xswn.nsg13_lv_nmos[vdss]
let mg[107] = v(outn) - v(xc_v3_3.tail) - @n.xc_v3_3.xswn.nsg13_lv_nmos[vdss]
let mg[108] = v(outn) - v(xc_v4_0.tail) - @n.xc_v4_0.xswn.nsg13_lv_nmos[vdss]
let mg[109] = v(outn) - v(xc_v4_1.tail) - @n.xc_v4_1.xswn.nsg13_lv_nmos[vdss]
let mg[110] = v(outn) - v(xc_v4_2.tail) - @n.xc_v4_2.xswn.nsg13_lv_nmos[vdss]
let mg[111] = v(outn) - v(xc_v4_3.tail) - @n.xc_v4_3.xswn.nsg13_lv_nmos[vdss]
let mg[112] = v(outn) - v(xc_v5_0.tail) - @n.xc_v5_0.xswn.nsg13_lv_nmos[vdss]
let mg[113] = v(outn) - v(xc_v5_1.tail) - @n.xc_v5_1.xswn.nsg13_lv_nmos[vdss]
let mg[114] = v(outn) - v(xc_v5_2.tail) - @n.xc_v5_2.xswn.nsg13_lv_nmos[vdss]
let mg[115] = v(outn) - v(xc_v5_3.tail) - @n.xc_v5_3.xswn.nsg13_lv_nmos[vdss]
let mg[116] = v(outn) - v(xc_anc.tail) - @n.xc_anc.xswn.nsg13_lv_nmos[vdss]
let zero_src = 1000*vecmin(mg[0,38])
let zero_cas = 1000*vecmin(mg[39,77])
let zero_sw = 1000*vecmin(mg[78,116])
let zero_min = 1000*vecmin(mg)
echo "zero: src $&zero_src cas $&zero_cas sw $&zero_sw (mV)"
let peak_min = $peak_min_s
let msat = peak_min
if zero_min < peak_min
let msat = zero_min
end

echo "min_sat_margin_mv = $&msat"
echo "vbc_margin_mv = $vbcm_s"
echo "vernier_ratio = $vratio_s"
echo "full_scale_ma = $fs_s"
echo "ivdda_bias_ua = $ib_s"
echo "lsb_ua = $lsb_s"
.endc
.end
