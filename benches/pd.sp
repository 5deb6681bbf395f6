rivane pd bench: power-down entered through reset and clocks, clock stopped low and high, decode as kit gates

* BENCH SUPPLIES
* The supplies ramp up from zero with reset held, and the run starts without an operating point: with VDDD
* under VDDA the operating point fails, and ngspice's fallback leaves the digital stimulus dead.
.param ramp=20n
vbench_a bench_a 0 pwl(0 0 {ramp} {vdd})
vbench_d bench_d 0 pwl(0 0 {ramp} {vddd})
.model to_vddd dac_bridge(out_low=0 out_high={vddd} t_rise=50p t_fall=50p)
.model to_vdda dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)

* CLOCK STOPPED LOW
vdda_low vdda_low 0 pwl(0 0 {ramp} {vdd})
vddd_low vddd_low 0 pwl(0 0 {ramp} {vddd})
iref_low 0 iref_low 50u
rref_low iref_low 0 1meg
cref_low iref_low 0 1p
asource_low [slow_clk slow_rst_n slow_pd slow_phase9 slow_phase8 slow_phase7 slow_phase6 slow_phase5 slow_phase4 slow_phase3 slow_phase2 slow_phase1 slow_phase0] stimulus_low
.model stimulus_low d_source(input_file="$ROOT/build/stim/pd_low.txt")
abridge_low [slow_clk slow_rst_n slow_phase9 slow_phase8 slow_phase7 slow_phase6 slow_phase5 slow_phase4 slow_phase3 slow_phase2 slow_phase1 slow_phase0] [blow_clk blow_rst_n blow_phase9 blow_phase8 blow_phase7 blow_phase6 blow_phase5 blow_phase4 blow_phase3 blow_phase2 blow_phase1 blow_phase0] to_vddd
abridge_pd_low [slow_pd] [blow_pd] to_vdda
xbclk_low low_clk blow_clk bench_d 0 sg13g2_buf_4
xbrst_low low_rst_n blow_rst_n bench_d 0 sg13g2_buf_1
xbpd_low low_pd blow_pd bench_a 0 sg13g2_buf_1
xbp9_low low_phase9 blow_phase9 bench_d 0 sg13g2_buf_1
xbp8_low low_phase8 blow_phase8 bench_d 0 sg13g2_buf_1
xbp7_low low_phase7 blow_phase7 bench_d 0 sg13g2_buf_1
xbp6_low low_phase6 blow_phase6 bench_d 0 sg13g2_buf_1
xbp5_low low_phase5 blow_phase5 bench_d 0 sg13g2_buf_1
xbp4_low low_phase4 blow_phase4 bench_d 0 sg13g2_buf_1
xbp3_low low_phase3 blow_phase3 bench_d 0 sg13g2_buf_1
xbp2_low low_phase2 blow_phase2 bench_d 0 sg13g2_buf_1
xbp1_low low_phase1 blow_phase1 bench_d 0 sg13g2_buf_1
xbp0_low low_phase0 blow_phase0 bench_d 0 sg13g2_buf_1
xdut_low vdda_low vddd_low 0 low_clk low_rst_n low_pd low_phase9 low_phase8 low_phase7 low_phase6 low_phase5 low_phase4 low_phase3 low_phase2 low_phase1 low_phase0 iref_low outp_low outn_low rivane_top
cloadp_low outp_low 0 1p
cloadn_low outn_low 0 1p

* CLOCK STOPPED HIGH
vdda_high vdda_high 0 pwl(0 0 {ramp} {vdd})
vddd_high vddd_high 0 pwl(0 0 {ramp} {vddd})
iref_high 0 iref_high 50u
rref_high iref_high 0 1meg
cref_high iref_high 0 1p
asource_high [shigh_clk shigh_rst_n shigh_pd shigh_phase9 shigh_phase8 shigh_phase7 shigh_phase6 shigh_phase5 shigh_phase4 shigh_phase3 shigh_phase2 shigh_phase1 shigh_phase0] stimulus_high
.model stimulus_high d_source(input_file="$ROOT/build/stim/pd_high.txt")
abridge_high [shigh_clk shigh_rst_n shigh_phase9 shigh_phase8 shigh_phase7 shigh_phase6 shigh_phase5 shigh_phase4 shigh_phase3 shigh_phase2 shigh_phase1 shigh_phase0] [bhigh_clk bhigh_rst_n bhigh_phase9 bhigh_phase8 bhigh_phase7 bhigh_phase6 bhigh_phase5 bhigh_phase4 bhigh_phase3 bhigh_phase2 bhigh_phase1 bhigh_phase0] to_vddd
abridge_pd_high [shigh_pd] [bhigh_pd] to_vdda
xbclk_high high_clk bhigh_clk bench_d 0 sg13g2_buf_4
xbrst_high high_rst_n bhigh_rst_n bench_d 0 sg13g2_buf_1
xbpd_high high_pd bhigh_pd bench_a 0 sg13g2_buf_1
xbp9_high high_phase9 bhigh_phase9 bench_d 0 sg13g2_buf_1
xbp8_high high_phase8 bhigh_phase8 bench_d 0 sg13g2_buf_1
xbp7_high high_phase7 bhigh_phase7 bench_d 0 sg13g2_buf_1
xbp6_high high_phase6 bhigh_phase6 bench_d 0 sg13g2_buf_1
xbp5_high high_phase5 bhigh_phase5 bench_d 0 sg13g2_buf_1
xbp4_high high_phase4 bhigh_phase4 bench_d 0 sg13g2_buf_1
xbp3_high high_phase3 bhigh_phase3 bench_d 0 sg13g2_buf_1
xbp2_high high_phase2 bhigh_phase2 bench_d 0 sg13g2_buf_1
xbp1_high high_phase1 bhigh_phase1 bench_d 0 sg13g2_buf_1
xbp0_high high_phase0 bhigh_phase0 bench_d 0 sg13g2_buf_1
xdut_high vdda_high vddd_high 0 high_clk high_rst_n high_pd high_phase9 high_phase8 high_phase7 high_phase6 high_phase5 high_phase4 high_phase3 high_phase2 high_phase1 high_phase0 iref_high outp_high outn_high rivane_top
cloadp_high outp_high 0 1p
cloadn_high outn_high 0 1p

.include ../spice/rivane_top.spice
.include ../spice/rivane_offset_dac.spice
.include ../spice/rivane_vernier.spice
.include ../build/rtl/rivane_decode_gates.spice

* reltol 1e-4, as in the tone deck: at the default the run stopped with VDDD at 1.08 V (timestep too small at
* 107.5 ns, node iref_low) while the drivers' master latches settle after the supplies ramp
* abstol 1e-13 (default 1e-12): at ff_hot with VDDD 1.32 V the run stopped at 107.5 ns (timestep too small,
* node xbp9_low.net1), where the clock is stopped and the phase inputs still toggle; with the tighter current
* tolerance it runs past that point in the same time, as it does with a 1 ns step cap (trials of 2026-12-23
* to 130 ns; reltol 5e-5 had not got there when both had)
* at reltol 3e-4 with that abstol both VDDD cases ran in a trial but VDDD 1.08 V stopped at 107.5 ns in a CI run
.option method=gear reltol=1e-4 abstol=1e-13
.control
set num_threads=1
set xtrtol=7
save v(vddd_low) i(vdda_low) i(vdda_high) i(vddd_low) i(vddd_high) v(xdut_low.d_u1) v(xdut_low.d_u2) v(xdut_low.d_u3) v(xdut_low.d_u4) v(xdut_low.d_u5) v(xdut_low.d_u6) v(xdut_low.d_u7) v(xdut_low.d_u8) v(xdut_low.d_u9) v(xdut_low.d_u10) v(xdut_low.d_u11) v(xdut_low.d_u12) v(xdut_low.d_u13) v(xdut_low.d_u14) v(xdut_low.d_b5) v(xdut_low.d_b4) v(xdut_low.d_b3) v(xdut_low.d_b2) v(xdut_low.d_b1) v(xdut_low.d_b0) v(xdut_low.d_v0_3) v(xdut_low.d_v1_2) v(xdut_low.d_v1_3) v(xdut_low.d_v2_1) v(xdut_low.d_v2_2) v(xdut_low.d_v2_3) v(xdut_low.d_v3_0) v(xdut_low.d_v3_1) v(xdut_low.d_v3_2) v(xdut_low.d_v3_3) v(xdut_low.d_v4_0) v(xdut_low.d_v4_1) v(xdut_low.d_v4_2) v(xdut_low.d_v4_3) v(xdut_low.d_v5_0) v(xdut_low.d_v5_1) v(xdut_low.d_v5_2) v(xdut_low.d_v5_3) v(xdut_low.d_anc) v(xdut_high.d_u1) v(xdut_high.d_u2) v(xdut_high.d_u3) v(xdut_high.d_u4) v(xdut_high.d_u5) v(xdut_high.d_u6) v(xdut_high.d_u7) v(xdut_high.d_u8) v(xdut_high.d_u9) v(xdut_high.d_u10) v(xdut_high.d_u11) v(xdut_high.d_u12) v(xdut_high.d_u13) v(xdut_high.d_u14) v(xdut_high.d_b5) v(xdut_high.d_b4) v(xdut_high.d_b3) v(xdut_high.d_b2) v(xdut_high.d_b1) v(xdut_high.d_b0) v(xdut_high.d_v0_3) v(xdut_high.d_v1_2) v(xdut_high.d_v1_3) v(xdut_high.d_v2_1) v(xdut_high.d_v2_2) v(xdut_high.d_v2_3) v(xdut_high.d_v3_0) v(xdut_high.d_v3_1) v(xdut_high.d_v3_2) v(xdut_high.d_v3_3) v(xdut_high.d_v4_0) v(xdut_high.d_v4_1) v(xdut_high.d_v4_2) v(xdut_high.d_v4_3) v(xdut_high.d_v5_0) v(xdut_high.d_v5_1) v(xdut_high.d_v5_2) v(xdut_high.d_v5_3) v(xdut_high.d_anc)
tran 100p 1.2u 0 5n uic

* SUPPLY CURRENTS, averaged once the leakage has settled
meas tran ia_low avg i(vdda_low) from=1.0u to=1.2u
meas tran ia_high avg i(vdda_high) from=1.0u to=1.2u
meas tran id_low avg i(vddd_low) from=1.0u to=1.2u
meas tran id_high avg i(vddd_high) from=1.0u to=1.2u
let ivdda_ua = -1e6 * ia_low
if ia_high < ia_low
  let ivdda_ua = -1e6 * ia_high
end
let ivddd_ua = -1e6 * id_low
if id_high < id_low
  let ivddd_ua = -1e6 * id_high
end
echo "ivdda_ua = $&ivdda_ua"
echo "ivddd_ua = $&ivddd_ua"
let ivdda_low_ua = -1e6 * ia_low
let ivdda_high_ua = -1e6 * ia_high
echo "ivdda_low_ua = $&ivdda_low_ua"
echo "ivdda_high_ua = $&ivdda_high_ua"

* LATCH GUARD
* Every decode output must sit within 10% of a rail at the end; a balanced latch fails the run.
let unresolved = 0
foreach node xdut_low.d_u1 xdut_low.d_u2 xdut_low.d_u3 xdut_low.d_u4 xdut_low.d_u5 xdut_low.d_u6 xdut_low.d_u7 xdut_low.d_u8 xdut_low.d_u9 xdut_low.d_u10 xdut_low.d_u11 xdut_low.d_u12 xdut_low.d_u13 xdut_low.d_u14 xdut_low.d_b5 xdut_low.d_b4 xdut_low.d_b3 xdut_low.d_b2 xdut_low.d_b1 xdut_low.d_b0 xdut_low.d_v0_3 xdut_low.d_v1_2 xdut_low.d_v1_3 xdut_low.d_v2_1 xdut_low.d_v2_2 xdut_low.d_v2_3 xdut_low.d_v3_0 xdut_low.d_v3_1 xdut_low.d_v3_2 xdut_low.d_v3_3 xdut_low.d_v4_0 xdut_low.d_v4_1 xdut_low.d_v4_2 xdut_low.d_v4_3 xdut_low.d_v5_0 xdut_low.d_v5_1 xdut_low.d_v5_2 xdut_low.d_v5_3 xdut_low.d_anc xdut_high.d_u1 xdut_high.d_u2 xdut_high.d_u3 xdut_high.d_u4 xdut_high.d_u5 xdut_high.d_u6 xdut_high.d_u7 xdut_high.d_u8 xdut_high.d_u9 xdut_high.d_u10 xdut_high.d_u11 xdut_high.d_u12 xdut_high.d_u13 xdut_high.d_u14 xdut_high.d_b5 xdut_high.d_b4 xdut_high.d_b3 xdut_high.d_b2 xdut_high.d_b1 xdut_high.d_b0 xdut_high.d_v0_3 xdut_high.d_v1_2 xdut_high.d_v1_3 xdut_high.d_v2_1 xdut_high.d_v2_2 xdut_high.d_v2_3 xdut_high.d_v3_0 xdut_high.d_v3_1 xdut_high.d_v3_2 xdut_high.d_v3_3 xdut_high.d_v4_0 xdut_high.d_v4_1 xdut_high.d_v4_2 xdut_high.d_v4_3 xdut_high.d_v5_0 xdut_high.d_v5_1 xdut_high.d_v5_2 xdut_high.d_v5_3 xdut_high.d_anc
  let level = v($node)[length(v($node)) - 1] / v(vddd_low)[length(v(vddd_low)) - 1]
  if level > 0.1 & level < 0.9
    let unresolved = unresolved + 1
    echo "unresolved latch node $node"
  end
end
echo "unresolved_nodes = $&unresolved"
.endc
.end
