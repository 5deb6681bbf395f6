.subckt rivane_offset_dac d_u1 d_u2 d_u3 d_u4 d_u5 d_u6 d_u7 d_u8 d_u9 d_u10 d_u11 d_u12 d_u13 d_u14 d_b5 d_b4 d_b3 d_b2 d_b1 d_b0 u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14 b5 b4 b3 b2 b1 b0 ck ckb pd vbc outp outn vdda vddd vss

* UNARY CELLS, 64 LSB
xd_u1 d_u1 ck ckb pd gp_u1 gn_u1 vdda vddd vss rivane_driver units=64
xc_u1 u1 vbc gp_u1 gn_u1 outp outn vss rivane_cell units=64
xd_u2 d_u2 ck ckb pd gp_u2 gn_u2 vdda vddd vss rivane_driver units=64
xc_u2 u2 vbc gp_u2 gn_u2 outp outn vss rivane_cell units=64
xd_u3 d_u3 ck ckb pd gp_u3 gn_u3 vdda vddd vss rivane_driver units=64
xc_u3 u3 vbc gp_u3 gn_u3 outp outn vss rivane_cell units=64
xd_u4 d_u4 ck ckb pd gp_u4 gn_u4 vdda vddd vss rivane_driver units=64
xc_u4 u4 vbc gp_u4 gn_u4 outp outn vss rivane_cell units=64
xd_u5 d_u5 ck ckb pd gp_u5 gn_u5 vdda vddd vss rivane_driver units=64
xc_u5 u5 vbc gp_u5 gn_u5 outp outn vss rivane_cell units=64
xd_u6 d_u6 ck ckb pd gp_u6 gn_u6 vdda vddd vss rivane_driver units=64
xc_u6 u6 vbc gp_u6 gn_u6 outp outn vss rivane_cell units=64
xd_u7 d_u7 ck ckb pd gp_u7 gn_u7 vdda vddd vss rivane_driver units=64
xc_u7 u7 vbc gp_u7 gn_u7 outp outn vss rivane_cell units=64
xd_u8 d_u8 ck ckb pd gp_u8 gn_u8 vdda vddd vss rivane_driver units=64
xc_u8 u8 vbc gp_u8 gn_u8 outp outn vss rivane_cell units=64
xd_u9 d_u9 ck ckb pd gp_u9 gn_u9 vdda vddd vss rivane_driver units=64
xc_u9 u9 vbc gp_u9 gn_u9 outp outn vss rivane_cell units=64
xd_u10 d_u10 ck ckb pd gp_u10 gn_u10 vdda vddd vss rivane_driver units=64
xc_u10 u10 vbc gp_u10 gn_u10 outp outn vss rivane_cell units=64
xd_u11 d_u11 ck ckb pd gp_u11 gn_u11 vdda vddd vss rivane_driver units=64
xc_u11 u11 vbc gp_u11 gn_u11 outp outn vss rivane_cell units=64
xd_u12 d_u12 ck ckb pd gp_u12 gn_u12 vdda vddd vss rivane_driver units=64
xc_u12 u12 vbc gp_u12 gn_u12 outp outn vss rivane_cell units=64
xd_u13 d_u13 ck ckb pd gp_u13 gn_u13 vdda vddd vss rivane_driver units=64
xc_u13 u13 vbc gp_u13 gn_u13 outp outn vss rivane_cell units=64
xd_u14 d_u14 ck ckb pd gp_u14 gn_u14 vdda vddd vss rivane_driver units=64
xc_u14 u14 vbc gp_u14 gn_u14 outp outn vss rivane_cell units=64

* BINARY CELLS
xd_b5 d_b5 ck ckb pd gp_b5 gn_b5 vdda vddd vss rivane_driver units=32
xc_b5 b5 vbc gp_b5 gn_b5 outp outn vss rivane_cell units=32
xd_b4 d_b4 ck ckb pd gp_b4 gn_b4 vdda vddd vss rivane_driver units=16
xc_b4 b4 vbc gp_b4 gn_b4 outp outn vss rivane_cell units=16
xd_b3 d_b3 ck ckb pd gp_b3 gn_b3 vdda vddd vss rivane_driver units=8
xc_b3 b3 vbc gp_b3 gn_b3 outp outn vss rivane_cell units=8
xd_b2 d_b2 ck ckb pd gp_b2 gn_b2 vdda vddd vss rivane_driver units=4
xc_b2 b2 vbc gp_b2 gn_b2 outp outn vss rivane_cell units=4
xd_b1 d_b1 ck ckb pd gp_b1 gn_b1 vdda vddd vss rivane_driver units=2
xc_b1 b1 vbc gp_b1 gn_b1 outp outn vss rivane_cell units=2
xd_b0 d_b0 ck ckb pd gp_b0 gn_b0 vdda vddd vss rivane_driver units=1
xc_b0 b0 vbc gp_b0 gn_b0 outp outn vss rivane_cell units=1

* OUTPUT BUS
* two 400 um lines over the unary columns
xcoutp outp vss cparasitic c=60f
xcoutn outn vss cparasitic c=60f
.ends rivane_offset_dac
