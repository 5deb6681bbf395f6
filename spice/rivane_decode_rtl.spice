.subckt rivane_decode_view clk rst_n phase9 phase8 phase7 phase6 phase5 phase4 phase3 phase2 phase1 phase0 d_u1 d_u2 d_u3 d_u4 d_u5 d_u6 d_u7 d_u8 d_u9 d_u10 d_u11 d_u12 d_u13 d_u14 d_b5 d_b4 d_b3 d_b2 d_b1 d_b0 d_v0_3 d_v1_2 d_v1_3 d_v2_1 d_v2_2 d_v2_3 d_v3_0 d_v3_1 d_v3_2 d_v3_3 d_v4_0 d_v4_1 d_v4_2 d_v4_3 d_v5_0 d_v5_1 d_v5_2 d_v5_3 d_anc vddd vss

* RTL IN ICARUS
* The 20 ps bridge and 230 ps co-simulation delays stand for the flops' 250 ps clock-to-output time at typical.
* A bridge delay of 1 ps put events a rounding error after analog time points and stopped ngspice with
* 'timestep too small' at random times.
abridge_in [clk rst_n phase9 phase8 phase7 phase6 phase5 phase4 phase3 phase2 phase1 phase0] [dclk drst_n dphase9 dphase8 dphase7 dphase6 dphase5 dphase4 dphase3 dphase2 dphase1 dphase0] decode_in
.model decode_in adc_bridge(in_low={vddd/2} in_high={vddd/2} rise_delay=20p fall_delay=20p)
adecode [dclk drst_n dphase9 dphase8 dphase7 dphase6 dphase5 dphase4 dphase3 dphase2 dphase1 dphase0] [q_u1 q_u2 q_u3 q_u4 q_u5 q_u6 q_u7 q_u8 q_u9 q_u10 q_u11 q_u12 q_u13 q_u14 q_b5 q_b4 q_b3 q_b2 q_b1 q_b0 q_v0_3 q_v1_2 q_v1_3 q_v2_1 q_v2_2 q_v2_3 q_v3_0 q_v3_1 q_v3_2 q_v3_3 q_v4_0 q_v4_1 q_v4_2 q_v4_3 q_v5_0 q_v5_1 q_v5_2 q_v5_3 q_anc] rivane_decode_rtl
.model rivane_decode_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/rivane_decode.vvp"] delay=230p
abridge_out [q_u1 q_u2 q_u3 q_u4 q_u5 q_u6 q_u7 q_u8 q_u9 q_u10 q_u11 q_u12 q_u13 q_u14 q_b5 q_b4 q_b3 q_b2 q_b1 q_b0 q_v0_3 q_v1_2 q_v1_3 q_v2_1 q_v2_2 q_v2_3 q_v3_0 q_v3_1 q_v3_2 q_v3_3 q_v4_0 q_v4_1 q_v4_2 q_v4_3 q_v5_0 q_v5_1 q_v5_2 q_v5_3 q_anc] [o_u1 o_u2 o_u3 o_u4 o_u5 o_u6 o_u7 o_u8 o_u9 o_u10 o_u11 o_u12 o_u13 o_u14 o_b5 o_b4 o_b3 o_b2 o_b1 o_b0 o_v0_3 o_v1_2 o_v1_3 o_v2_1 o_v2_2 o_v2_3 o_v3_0 o_v3_1 o_v3_2 o_v3_3 o_v4_0 o_v4_1 o_v4_2 o_v4_3 o_v5_0 o_v5_1 o_v5_2 o_v5_3 o_anc] decode_out
.model decode_out dac_bridge(out_low=0 out_high={vddd} t_rise=50p t_fall=50p)

* OUTPUT CELLS
xbuf_u1 d_u1 o_u1 vddd vss sg13g2_buf_1
xbuf_u2 d_u2 o_u2 vddd vss sg13g2_buf_1
xbuf_u3 d_u3 o_u3 vddd vss sg13g2_buf_1
xbuf_u4 d_u4 o_u4 vddd vss sg13g2_buf_1
xbuf_u5 d_u5 o_u5 vddd vss sg13g2_buf_1
xbuf_u6 d_u6 o_u6 vddd vss sg13g2_buf_1
xbuf_u7 d_u7 o_u7 vddd vss sg13g2_buf_1
xbuf_u8 d_u8 o_u8 vddd vss sg13g2_buf_1
xbuf_u9 d_u9 o_u9 vddd vss sg13g2_buf_1
xbuf_u10 d_u10 o_u10 vddd vss sg13g2_buf_1
xbuf_u11 d_u11 o_u11 vddd vss sg13g2_buf_1
xbuf_u12 d_u12 o_u12 vddd vss sg13g2_buf_1
xbuf_u13 d_u13 o_u13 vddd vss sg13g2_buf_1
xbuf_u14 d_u14 o_u14 vddd vss sg13g2_buf_1
xbuf_b5 d_b5 o_b5 vddd vss sg13g2_buf_1
xbuf_b4 d_b4 o_b4 vddd vss sg13g2_buf_1
xbuf_b3 d_b3 o_b3 vddd vss sg13g2_buf_1
xbuf_b2 d_b2 o_b2 vddd vss sg13g2_buf_1
xbuf_b1 d_b1 o_b1 vddd vss sg13g2_buf_1
xbuf_b0 d_b0 o_b0 vddd vss sg13g2_buf_1
xbuf_v0_3 d_v0_3 o_v0_3 vddd vss sg13g2_buf_1
xbuf_v1_2 d_v1_2 o_v1_2 vddd vss sg13g2_buf_1
xbuf_v1_3 d_v1_3 o_v1_3 vddd vss sg13g2_buf_1
xbuf_v2_1 d_v2_1 o_v2_1 vddd vss sg13g2_buf_1
xbuf_v2_2 d_v2_2 o_v2_2 vddd vss sg13g2_buf_1
xbuf_v2_3 d_v2_3 o_v2_3 vddd vss sg13g2_buf_1
xbuf_v3_0 d_v3_0 o_v3_0 vddd vss sg13g2_buf_1
xbuf_v3_1 d_v3_1 o_v3_1 vddd vss sg13g2_buf_1
xbuf_v3_2 d_v3_2 o_v3_2 vddd vss sg13g2_buf_1
xbuf_v3_3 d_v3_3 o_v3_3 vddd vss sg13g2_buf_1
xbuf_v4_0 d_v4_0 o_v4_0 vddd vss sg13g2_buf_1
xbuf_v4_1 d_v4_1 o_v4_1 vddd vss sg13g2_buf_1
xbuf_v4_2 d_v4_2 o_v4_2 vddd vss sg13g2_buf_1
xbuf_v4_3 d_v4_3 o_v4_3 vddd vss sg13g2_buf_1
xbuf_v5_0 d_v5_0 o_v5_0 vddd vss sg13g2_buf_1
xbuf_v5_1 d_v5_1 o_v5_1 vddd vss sg13g2_buf_1
xbuf_v5_2 d_v5_2 o_v5_2 vddd vss sg13g2_buf_1
xbuf_v5_3 d_v5_3 o_v5_3 vddd vss sg13g2_buf_1
xbuf_anc d_anc o_anc vddd vss sg13g2_buf_1
.ends rivane_decode_view
