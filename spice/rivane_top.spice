.subckt rivane_top vdda vddd vss clk rst_n pd phase9 phase8 phase7 phase6 phase5 phase4 phase3 phase2 phase1 phase0 iref outp outn

* DECODE
xdecode clk rst_n phase9 phase8 phase7 phase6 phase5 phase4 phase3 phase2 phase1 phase0 d_u1 d_u2 d_u3 d_u4 d_u5 d_u6 d_u7 d_u8 d_u9 d_u10 d_u11 d_u12 d_u13 d_u14 d_b5 d_b4 d_b3 d_b2 d_b1 d_b0 d_v0_3 d_v1_2 d_v1_3 d_v2_1 d_v2_2 d_v2_3 d_v3_0 d_v3_1 d_v3_2 d_v3_3 d_v4_0 d_v4_1 d_v4_2 d_v4_3 d_v5_0 d_v5_1 d_v5_2 d_v5_3 d_anc vddd vss rivane_decode_view
xcw_u1 d_u1 vss cparasitic c=15f
xcw_u2 d_u2 vss cparasitic c=15f
xcw_u3 d_u3 vss cparasitic c=15f
xcw_u4 d_u4 vss cparasitic c=15f
xcw_u5 d_u5 vss cparasitic c=15f
xcw_u6 d_u6 vss cparasitic c=15f
xcw_u7 d_u7 vss cparasitic c=15f
xcw_u8 d_u8 vss cparasitic c=15f
xcw_u9 d_u9 vss cparasitic c=15f
xcw_u10 d_u10 vss cparasitic c=15f
xcw_u11 d_u11 vss cparasitic c=15f
xcw_u12 d_u12 vss cparasitic c=15f
xcw_u13 d_u13 vss cparasitic c=15f
xcw_u14 d_u14 vss cparasitic c=15f
xcw_b5 d_b5 vss cparasitic c=15f
xcw_b4 d_b4 vss cparasitic c=15f
xcw_b3 d_b3 vss cparasitic c=15f
xcw_b2 d_b2 vss cparasitic c=15f
xcw_b1 d_b1 vss cparasitic c=15f
xcw_b0 d_b0 vss cparasitic c=15f
xcw_v0_3 d_v0_3 vss cparasitic c=15f
xcw_v1_2 d_v1_2 vss cparasitic c=15f
xcw_v1_3 d_v1_3 vss cparasitic c=15f
xcw_v2_1 d_v2_1 vss cparasitic c=15f
xcw_v2_2 d_v2_2 vss cparasitic c=15f
xcw_v2_3 d_v2_3 vss cparasitic c=15f
xcw_v3_0 d_v3_0 vss cparasitic c=15f
xcw_v3_1 d_v3_1 vss cparasitic c=15f
xcw_v3_2 d_v3_2 vss cparasitic c=15f
xcw_v3_3 d_v3_3 vss cparasitic c=15f
xcw_v4_0 d_v4_0 vss cparasitic c=15f
xcw_v4_1 d_v4_1 vss cparasitic c=15f
xcw_v4_2 d_v4_2 vss cparasitic c=15f
xcw_v4_3 d_v4_3 vss cparasitic c=15f
xcw_v5_0 d_v5_0 vss cparasitic c=15f
xcw_v5_1 d_v5_1 vss cparasitic c=15f
xcw_v5_2 d_v5_2 vss cparasitic c=15f
xcw_v5_3 d_v5_3 vss cparasitic c=15f
xcw_anc d_anc vss cparasitic c=15f

* CLOCK AND BIAS
xclock clk pd ck ckb vdda vddd vss rivane_clkbuf
xbias iref pd vbn vbc vdda vss rivane_bias
* VBN runs 1 mm around the array, VBC 0.6 mm along the cascode rows
xcvbn vbn vss cparasitic c=1p
xcvbc vbc vss cparasitic c=0.5p

* CURRENT SOURCES
* the drawn array: the sign-off simulates its netlist from the layout (make layout-pex), with the VBN grid,
* the drain buses, their coupling and the VSS mesh
xarray vbn vss u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14 b5 b4 b3 b2 b1 b0 v0_3 v1_2 v1_3 v2_1 v2_2 v2_3 v3_0 v3_1 v3_2 v3_3 v4_0 v4_1 v4_2 v4_3 v5_0 v5_1 v5_2 v5_3 anc rivane_unit_array

* OFFSET DAC AND VERNIER
xoffset d_u1 d_u2 d_u3 d_u4 d_u5 d_u6 d_u7 d_u8 d_u9 d_u10 d_u11 d_u12 d_u13 d_u14 d_b5 d_b4 d_b3 d_b2 d_b1 d_b0 u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14 b5 b4 b3 b2 b1 b0 ck ckb pd vbc outp outn vdda vddd vss rivane_offset_dac
xvernier d_v0_3 d_v1_2 d_v1_3 d_v2_1 d_v2_2 d_v2_3 d_v3_0 d_v3_1 d_v3_2 d_v3_3 d_v4_0 d_v4_1 d_v4_2 d_v4_3 d_v5_0 d_v5_1 d_v5_2 d_v5_3 d_anc v0_3 v1_2 v1_3 v2_1 v2_2 v2_3 v3_0 v3_1 v3_2 v3_3 v4_0 v4_1 v4_2 v4_3 v5_0 v5_1 v5_2 v5_3 anc ck ckb pd vbc outp outn vdda vddd vss rivane_vernier

* LOADS
xload vdda outp outn vss rivane_load
.ends rivane_top
