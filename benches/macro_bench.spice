* SUPPLIES
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vbench_a bench_a 0 {vdd}
vbench_d bench_d 0 {vddd}

* BENCH REFERENCE
* 50 uA pushed into IREF from the reference's own supply, with its output impedance
iref 0 iref 50u
rref iref 0 1meg
cref iref 0 1p

* DIGITAL STIMULUS
asource [s_clk s_rst_n s_pd s_phase9 s_phase8 s_phase7 s_phase6 s_phase5 s_phase4 s_phase3 s_phase2 s_phase1 s_phase0] stimulus
abridge [s_clk s_rst_n s_phase9 s_phase8 s_phase7 s_phase6 s_phase5 s_phase4 s_phase3 s_phase2 s_phase1 s_phase0] [b_clk b_rst_n b_phase9 b_phase8 b_phase7 b_phase6 b_phase5 b_phase4 b_phase3 b_phase2 b_phase1 b_phase0] to_vddd
.model to_vddd dac_bridge(out_low=0 out_high={vddd} t_rise=50p t_fall=50p)
abridge_pd [s_pd] [b_pd] to_vdda
.model to_vdda dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)
xbclk clk b_clk bench_d 0 sg13g2_buf_4
xbrst rst_n b_rst_n bench_d 0 sg13g2_buf_1
xbpd pd b_pd bench_a 0 sg13g2_buf_1
xbp9 phase9 b_phase9 bench_d 0 sg13g2_buf_1
xbp8 phase8 b_phase8 bench_d 0 sg13g2_buf_1
xbp7 phase7 b_phase7 bench_d 0 sg13g2_buf_1
xbp6 phase6 b_phase6 bench_d 0 sg13g2_buf_1
xbp5 phase5 b_phase5 bench_d 0 sg13g2_buf_1
xbp4 phase4 b_phase4 bench_d 0 sg13g2_buf_1
xbp3 phase3 b_phase3 bench_d 0 sg13g2_buf_1
xbp2 phase2 b_phase2 bench_d 0 sg13g2_buf_1
xbp1 phase1 b_phase1 bench_d 0 sg13g2_buf_1
xbp0 phase0 b_phase0 bench_d 0 sg13g2_buf_1

* MACRO
xdut vdda vddd 0 clk rst_n pd phase9 phase8 phase7 phase6 phase5 phase4 phase3 phase2 phase1 phase0 iref outp outn rivane_top
cloadp outp 0 1p
cloadn outn 0 1p
.include ../spice/rivane_top.spice
.include ../spice/rivane_offset_dac.spice
.include ../spice/rivane_vernier.spice

* OPERATING POINT
* Nodes that float in power-down (driver supplies) stop the operating point without a 1 Tohm shunt, and
* ngspice's fallback transient operating point leaves the digital stimulus dead.
.option rshunt=1e12
