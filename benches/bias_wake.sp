bias_wake: power-down release with the array, 39 cells and loads at full scale
.option method=gear
vdda vdda 0 {vdd}
vddb vddb 0 {vdd}
iref 0 iref 50u
rref iref 0 1meg
cref iref 0 1p
* PD released at 1 us; the dc value is for the line capacitance analysis
vpd pd 0 dc 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
vgp gp 0 {vdd}
vgn gn 0 0
iacn 0 vbn dc 0 ac 1
iacc 0 vbc dc 0 ac 0
* VBN line raised to 1.3 x its estimate in the second run
cvbnx vbn 0 1f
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
save outp outn vbn vbc vddb#branch

* NOMINAL VBN LINE
tran 1n 4u 0 5n
let vd = v(outp) - v(outn)
meas tran vfin avg vd from=3.8u to=4u
meas tran vlate avg vd from=3.0u to=3.2u
let err = abs(vd - vfin)
meas tran tlast when err=0.391m cross=last
let twake = (tlast - 1u)*1e6
let drift = abs(vfin - vlate)/0.391m
set twake = $&twake
set drift = $&drift
meas tran ipd avg vddb#branch from=0.8u to=0.99u
let ipdua = -ipd*1e6
set ipd_s = $&ipdua

* LINE CAPACITANCES AT 1 MHZ
ac lin 1 1meg 1meg
let cvbn = imag(1/v(vbn))/(2*pi*1e6)
set cvbn_s = $&cvbn
alter @iacn[acmag] = 0
alter @iacc[acmag] = 1
ac lin 1 1meg 1meg
let cvbc = imag(1/v(vbc))/(2*pi*1e6)
set cvbc_s = $&cvbc
alter @iacc[acmag] = 0

* VBN LINE AT 1.3 X
let cx = 0.3*$cvbn_s
alter cvbnx c = $&cx
tran 1n 4u 0 5n
let vd = v(outp) - v(outn)
meas tran vfin avg vd from=3.8u to=4u
meas tran vlate avg vd from=3.0u to=3.2u
let err = abs(vd - vfin)
meas tran tlast when err=0.391m cross=last
let twake = (tlast - 1u)*1e6
let drift = abs(vfin - vlate)/0.391m
set twake13 = $&twake
set drift13 = $&drift

let cvbn_pf = $cvbn_s*1e12
let cvbc_pf = $cvbc_s*1e12
echo "t_wake_us = $twake"
echo "t_wake_13_us = $twake13"
echo "wake_drift_lsb = $drift"
echo "ipd_bias_ua = $ipd_s"
echo "vbn_line_pf = $&cvbn_pf"
echo "vbc_line_pf = $&cvbc_pf"
.endc
.end
