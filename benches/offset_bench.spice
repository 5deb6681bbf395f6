* SUPPLIES
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vbench_a bench_a 0 {vdd}
vbench_d bench_d 0 {vddd}

* BENCH REFERENCE
iref 0 iref 50u
rref iref 0 1meg
cref iref 0 1p

* CLOCK, RESET AND POWER-DOWN
asource [s_clk s_rst_n s_pd s_phase9 s_phase8 s_phase7 s_phase6 s_phase5 s_phase4 s_phase3 s_phase2 s_phase1 s_phase0] stimulus
abridge [s_clk] [b_clk] to_vddd
.model to_vddd dac_bridge(out_low=0 out_high={vddd} t_rise=50p t_fall=50p)
abridge_pd [s_pd] [b_pd] to_vdda
.model to_vdda dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)
xbclk clk b_clk bench_d 0 sg13g2_buf_4
xbpd pd b_pd bench_a 0 sg13g2_buf_1

* OFFSET CODES
* Control words stand in for the decode, so the DAC can be held at the decode's offsets and their complements.
acodes [q_u1 q_u2 q_u3 q_u4 q_u5 q_u6 q_u7 q_u8 q_u9 q_u10 q_u11 q_u12 q_u13 q_u14 q_b5 q_b4 q_b3 q_b2 q_b1 q_b0] offset_codes
abridge_codes [q_u1 q_u2 q_u3 q_u4 q_u5 q_u6 q_u7 q_u8 q_u9 q_u10 q_u11 q_u12 q_u13 q_u14 q_b5 q_b4 q_b3 q_b2 q_b1 q_b0] [o_u1 o_u2 o_u3 o_u4 o_u5 o_u6 o_u7 o_u8 o_u9 o_u10 o_u11 o_u12 o_u13 o_u14 o_b5 o_b4 o_b3 o_b2 o_b1 o_b0] to_vddd
xbuf_u1 d_u1 o_u1 vddd 0 sg13g2_buf_1
xbuf_u2 d_u2 o_u2 vddd 0 sg13g2_buf_1
xbuf_u3 d_u3 o_u3 vddd 0 sg13g2_buf_1
xbuf_u4 d_u4 o_u4 vddd 0 sg13g2_buf_1
xbuf_u5 d_u5 o_u5 vddd 0 sg13g2_buf_1
xbuf_u6 d_u6 o_u6 vddd 0 sg13g2_buf_1
xbuf_u7 d_u7 o_u7 vddd 0 sg13g2_buf_1
xbuf_u8 d_u8 o_u8 vddd 0 sg13g2_buf_1
xbuf_u9 d_u9 o_u9 vddd 0 sg13g2_buf_1
xbuf_u10 d_u10 o_u10 vddd 0 sg13g2_buf_1
xbuf_u11 d_u11 o_u11 vddd 0 sg13g2_buf_1
xbuf_u12 d_u12 o_u12 vddd 0 sg13g2_buf_1
xbuf_u13 d_u13 o_u13 vddd 0 sg13g2_buf_1
xbuf_u14 d_u14 o_u14 vddd 0 sg13g2_buf_1
xbuf_b5 d_b5 o_b5 vddd 0 sg13g2_buf_1
xbuf_b4 d_b4 o_b4 vddd 0 sg13g2_buf_1
xbuf_b3 d_b3 o_b3 vddd 0 sg13g2_buf_1
xbuf_b2 d_b2 o_b2 vddd 0 sg13g2_buf_1
xbuf_b1 d_b1 o_b1 vddd 0 sg13g2_buf_1
xbuf_b0 d_b0 o_b0 vddd 0 sg13g2_buf_1

* OFFSET DAC
xclock clk pd ck ckb vdda vddd 0 rivane_clkbuf
xbias iref pd vbn vbc vdda 0 rivane_bias
xcvbn vbn 0 cparasitic c=1p
xcvbc vbc 0 cparasitic c=0.5p
xarray vbn 0 u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14 b5 b4 b3 b2 b1 b0 vernier_v0_3 vernier_v1_2 vernier_v1_3 vernier_v2_1 vernier_v2_2 vernier_v2_3 vernier_v3_0 vernier_v3_1 vernier_v3_2 vernier_v3_3 vernier_v4_0 vernier_v4_1 vernier_v4_2 vernier_v4_3 vernier_v5_0 vernier_v5_1 vernier_v5_2 vernier_v5_3 vernier_anc rivane_unit_array
xoffset d_u1 d_u2 d_u3 d_u4 d_u5 d_u6 d_u7 d_u8 d_u9 d_u10 d_u11 d_u12 d_u13 d_u14 d_b5 d_b4 d_b3 d_b2 d_b1 d_b0 u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14 b5 b4 b3 b2 b1 b0 ck ckb pd vbc outp outn vdda vddd 0 rivane_offset_dac
* VERNIER, HELD: its sources carry their current through their own cells, drivers held at zero, so the VSS
* line, VBN and VBC see the whole array; the constant it adds to OUTN falls out of the endpoint fit
xvernier 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vernier_v0_3 vernier_v1_2 vernier_v1_3 vernier_v2_1 vernier_v2_2 vernier_v2_3 vernier_v3_0 vernier_v3_1 vernier_v3_2 vernier_v3_3 vernier_v4_0 vernier_v4_1 vernier_v4_2 vernier_v4_3 vernier_v5_0 vernier_v5_1 vernier_v5_2 vernier_v5_3 vernier_anc ck ckb pd vbc outp outn vdda vddd 0 rivane_vernier
xload vdda outp outn 0 rivane_load
cloadp outp 0 1p
cloadn outn 0 1p
.include ../spice/rivane_offset_dac.spice
.include ../spice/rivane_vernier.spice

* OPERATING POINT
* Nodes that float in power-down (driver supplies) stop the operating point without a 1 Tohm shunt, and
* ngspice's fallback transient operating point leaves the digital stimulus dead.
.option rshunt=1e12
