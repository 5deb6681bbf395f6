.subckt rivane_vernier d_v0_3 d_v1_2 d_v1_3 d_v2_1 d_v2_2 d_v2_3 d_v3_0 d_v3_1 d_v3_2 d_v3_3 d_v4_0 d_v4_1 d_v4_2 d_v4_3 d_v5_0 d_v5_1 d_v5_2 d_v5_3 d_anc v0_3 v1_2 v1_3 v2_1 v2_2 v2_3 v3_0 v3_1 v3_2 v3_3 v4_0 v4_1 v4_2 v4_3 v5_0 v5_1 v5_2 v5_3 anc ck ckb pd vbc outp outn vdda vddd vss

* PARTIAL PRODUCTS
xd_v0_3 d_v0_3 ck ckb pd gp_v0_3 gn_v0_3 vdda vddd vss rivane_driver units=0.5
xc_v0_3 v0_3 vbc gp_v0_3 gn_v0_3 outp outn vss rivane_cell units=0.5
xd_v1_2 d_v1_2 ck ckb pd gp_v1_2 gn_v1_2 vdda vddd vss rivane_driver units=0.5
xc_v1_2 v1_2 vbc gp_v1_2 gn_v1_2 outp outn vss rivane_cell units=0.5
xd_v1_3 d_v1_3 ck ckb pd gp_v1_3 gn_v1_3 vdda vddd vss rivane_driver units=1
xc_v1_3 v1_3 vbc gp_v1_3 gn_v1_3 outp outn vss rivane_cell units=1
xd_v2_1 d_v2_1 ck ckb pd gp_v2_1 gn_v2_1 vdda vddd vss rivane_driver units=0.5
xc_v2_1 v2_1 vbc gp_v2_1 gn_v2_1 outp outn vss rivane_cell units=0.5
xd_v2_2 d_v2_2 ck ckb pd gp_v2_2 gn_v2_2 vdda vddd vss rivane_driver units=1
xc_v2_2 v2_2 vbc gp_v2_2 gn_v2_2 outp outn vss rivane_cell units=1
xd_v2_3 d_v2_3 ck ckb pd gp_v2_3 gn_v2_3 vdda vddd vss rivane_driver units=2
xc_v2_3 v2_3 vbc gp_v2_3 gn_v2_3 outp outn vss rivane_cell units=2
xd_v3_0 d_v3_0 ck ckb pd gp_v3_0 gn_v3_0 vdda vddd vss rivane_driver units=0.5
xc_v3_0 v3_0 vbc gp_v3_0 gn_v3_0 outp outn vss rivane_cell units=0.5
xd_v3_1 d_v3_1 ck ckb pd gp_v3_1 gn_v3_1 vdda vddd vss rivane_driver units=1
xc_v3_1 v3_1 vbc gp_v3_1 gn_v3_1 outp outn vss rivane_cell units=1
xd_v3_2 d_v3_2 ck ckb pd gp_v3_2 gn_v3_2 vdda vddd vss rivane_driver units=2
xc_v3_2 v3_2 vbc gp_v3_2 gn_v3_2 outp outn vss rivane_cell units=2
xd_v3_3 d_v3_3 ck ckb pd gp_v3_3 gn_v3_3 vdda vddd vss rivane_driver units=4
xc_v3_3 v3_3 vbc gp_v3_3 gn_v3_3 outp outn vss rivane_cell units=4
xd_v4_0 d_v4_0 ck ckb pd gp_v4_0 gn_v4_0 vdda vddd vss rivane_driver units=1
xc_v4_0 v4_0 vbc gp_v4_0 gn_v4_0 outp outn vss rivane_cell units=1
xd_v4_1 d_v4_1 ck ckb pd gp_v4_1 gn_v4_1 vdda vddd vss rivane_driver units=2
xc_v4_1 v4_1 vbc gp_v4_1 gn_v4_1 outp outn vss rivane_cell units=2
xd_v4_2 d_v4_2 ck ckb pd gp_v4_2 gn_v4_2 vdda vddd vss rivane_driver units=4
xc_v4_2 v4_2 vbc gp_v4_2 gn_v4_2 outp outn vss rivane_cell units=4
xd_v4_3 d_v4_3 ck ckb pd gp_v4_3 gn_v4_3 vdda vddd vss rivane_driver units=8
xc_v4_3 v4_3 vbc gp_v4_3 gn_v4_3 outp outn vss rivane_cell units=8
xd_v5_0 d_v5_0 ck ckb pd gp_v5_0 gn_v5_0 vdda vddd vss rivane_driver units=2
xc_v5_0 v5_0 vbc gp_v5_0 gn_v5_0 outp outn vss rivane_cell units=2
xd_v5_1 d_v5_1 ck ckb pd gp_v5_1 gn_v5_1 vdda vddd vss rivane_driver units=4
xc_v5_1 v5_1 vbc gp_v5_1 gn_v5_1 outp outn vss rivane_cell units=4
xd_v5_2 d_v5_2 ck ckb pd gp_v5_2 gn_v5_2 vdda vddd vss rivane_driver units=8
xc_v5_2 v5_2 vbc gp_v5_2 gn_v5_2 outp outn vss rivane_cell units=8
xd_v5_3 d_v5_3 ck ckb pd gp_v5_3 gn_v5_3 vdda vddd vss rivane_driver units=16
xc_v5_3 v5_3 vbc gp_v5_3 gn_v5_3 outp outn vss rivane_cell units=16

* ANCHOR
xd_anc d_anc ck ckb pd gp_anc gn_anc vdda vddd vss rivane_driver units=6
xc_anc anc vbc gp_anc gn_anc outp outn vss rivane_cell units=6

* OUTPUT BUS
xcoutp outp vss cparasitic c=20f
xcoutn outn vss cparasitic c=20f
.ends rivane_vernier
