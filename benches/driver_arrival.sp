driver data-arrival bench

* SUPPLIES AND CLOCK
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vpd pdin 0 0
vclk clksrc 0 pulse(0 {vddd} 1n 50p 50p 2.45n 5n)
xbclk clk clksrc vddd 0 sg13g2_buf_1
xck clk pdin ck ckb vdda vddd 0 rivane_clkbuf

* BIAS MIRROR
iref vdda vbn 1.955u
xm0 vbn vbn 0 0 sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
ibc vdda vbc 1.955u
xcb vbc vbc x 0 sg13_lv_nmos w=0.7u l=0.5u ng=1 as=0.24p ad=0.24p ps=2.08u pd=2.08u
xsb x x 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* 64 LSB CELL, DATA -300 PS FROM CLK RISING
vdat0 datsrc0 0 pulse(0 {vddd} 700p 50p 50p 9.95n 20n)
xbdat0 dat0 datsrc0 vddd 0 sg13g2_buf_1
xd0 dat0 ck ckb pdin gp0 gn0 vdda vddd 0 rivane_driver units=64
xcs0 cs0 vbn 0 0 sg13_lv_nmos w=64u l=2u ng=64 as=21.8p ad=21.8p ps=171u pd=171u
xcc0 t0 vbc cs0 0 sg13_lv_nmos w=44.8u l=0.5u ng=64 as=15.2p ad=15.2p ps=133u pd=133u
xwp0 op0 gp0 t0 0 sg13_lv_nmos w=44.8u l=0.5u ng=64 as=15.2p ad=15.2p ps=133u pd=133u
xwn0 on0 gn0 t0 0 sg13_lv_nmos w=44.8u l=0.5u ng=64 as=15.2p ad=15.2p ps=133u pd=133u
xrp0 vdda op0 0 rppd w=2.6u l=1u b=0
xrn0 vdda on0 0 rppd w=2.6u l=1u b=0

* 64 LSB CELL, DATA 0 PS FROM CLK RISING
vdat1 datsrc1 0 pulse(0 {vddd} 1000p 50p 50p 9.95n 20n)
xbdat1 dat1 datsrc1 vddd 0 sg13g2_buf_1
xd1 dat1 ck ckb pdin gp1 gn1 vdda vddd 0 rivane_driver units=64
xcs1 cs1 vbn 0 0 sg13_lv_nmos w=64u l=2u ng=64 as=21.8p ad=21.8p ps=171u pd=171u
xcc1 t1 vbc cs1 0 sg13_lv_nmos w=44.8u l=0.5u ng=64 as=15.2p ad=15.2p ps=133u pd=133u
xwp1 op1 gp1 t1 0 sg13_lv_nmos w=44.8u l=0.5u ng=64 as=15.2p ad=15.2p ps=133u pd=133u
xwn1 on1 gn1 t1 0 sg13_lv_nmos w=44.8u l=0.5u ng=64 as=15.2p ad=15.2p ps=133u pd=133u
xrp1 vdda op1 0 rppd w=2.6u l=1u b=0
xrn1 vdda on1 0 rppd w=2.6u l=1u b=0

* 64 LSB CELL, DATA 300 PS FROM CLK RISING
vdat2 datsrc2 0 pulse(0 {vddd} 1300p 50p 50p 9.95n 20n)
xbdat2 dat2 datsrc2 vddd 0 sg13g2_buf_1
xd2 dat2 ck ckb pdin gp2 gn2 vdda vddd 0 rivane_driver units=64
xcs2 cs2 vbn 0 0 sg13_lv_nmos w=64u l=2u ng=64 as=21.8p ad=21.8p ps=171u pd=171u
xcc2 t2 vbc cs2 0 sg13_lv_nmos w=44.8u l=0.5u ng=64 as=15.2p ad=15.2p ps=133u pd=133u
xwp2 op2 gp2 t2 0 sg13_lv_nmos w=44.8u l=0.5u ng=64 as=15.2p ad=15.2p ps=133u pd=133u
xwn2 on2 gn2 t2 0 sg13_lv_nmos w=44.8u l=0.5u ng=64 as=15.2p ad=15.2p ps=133u pd=133u
xrp2 vdda op2 0 rppd w=2.6u l=1u b=0
xrn2 vdda on2 0 rppd w=2.6u l=1u b=0

* 64 LSB CELL, DATA 700 PS FROM CLK RISING
vdat3 datsrc3 0 pulse(0 {vddd} 1700p 50p 50p 9.95n 20n)
xbdat3 dat3 datsrc3 vddd 0 sg13g2_buf_1
xd3 dat3 ck ckb pdin gp3 gn3 vdda vddd 0 rivane_driver units=64
xcs3 cs3 vbn 0 0 sg13_lv_nmos w=64u l=2u ng=64 as=21.8p ad=21.8p ps=171u pd=171u
xcc3 t3 vbc cs3 0 sg13_lv_nmos w=44.8u l=0.5u ng=64 as=15.2p ad=15.2p ps=133u pd=133u
xwp3 op3 gp3 t3 0 sg13_lv_nmos w=44.8u l=0.5u ng=64 as=15.2p ad=15.2p ps=133u pd=133u
xwn3 on3 gn3 t3 0 sg13_lv_nmos w=44.8u l=0.5u ng=64 as=15.2p ad=15.2p ps=133u pd=133u
xrp3 vdda op3 0 rppd w=2.6u l=1u b=0
xrn3 vdda on3 0 rppd w=2.6u l=1u b=0

* 64 LSB CELL, DATA 1200 PS FROM CLK RISING
vdat4 datsrc4 0 pulse(0 {vddd} 2200p 50p 50p 9.95n 20n)
xbdat4 dat4 datsrc4 vddd 0 sg13g2_buf_1
xd4 dat4 ck ckb pdin gp4 gn4 vdda vddd 0 rivane_driver units=64
xcs4 cs4 vbn 0 0 sg13_lv_nmos w=64u l=2u ng=64 as=21.8p ad=21.8p ps=171u pd=171u
xcc4 t4 vbc cs4 0 sg13_lv_nmos w=44.8u l=0.5u ng=64 as=15.2p ad=15.2p ps=133u pd=133u
xwp4 op4 gp4 t4 0 sg13_lv_nmos w=44.8u l=0.5u ng=64 as=15.2p ad=15.2p ps=133u pd=133u
xwn4 on4 gn4 t4 0 sg13_lv_nmos w=44.8u l=0.5u ng=64 as=15.2p ad=15.2p ps=133u pd=133u
xrp4 vdda op4 0 rppd w=2.6u l=1u b=0
xrn4 vdda on4 0 rppd w=2.6u l=1u b=0

* 64 LSB CELL, DATA 1600 PS FROM CLK RISING
vdat5 datsrc5 0 pulse(0 {vddd} 2600p 50p 50p 9.95n 20n)
xbdat5 dat5 datsrc5 vddd 0 sg13g2_buf_1
xd5 dat5 ck ckb pdin gp5 gn5 vdda vddd 0 rivane_driver units=64
xcs5 cs5 vbn 0 0 sg13_lv_nmos w=64u l=2u ng=64 as=21.8p ad=21.8p ps=171u pd=171u
xcc5 t5 vbc cs5 0 sg13_lv_nmos w=44.8u l=0.5u ng=64 as=15.2p ad=15.2p ps=133u pd=133u
xwp5 op5 gp5 t5 0 sg13_lv_nmos w=44.8u l=0.5u ng=64 as=15.2p ad=15.2p ps=133u pd=133u
xwn5 on5 gn5 t5 0 sg13_lv_nmos w=44.8u l=0.5u ng=64 as=15.2p ad=15.2p ps=133u pd=133u
xrp5 vdda op5 0 rppd w=2.6u l=1u b=0
xrn5 vdda on5 0 rppd w=2.6u l=1u b=0

* 64 LSB CELL, DATA 2000 PS FROM CLK RISING
vdat6 datsrc6 0 pulse(0 {vddd} 3000p 50p 50p 9.95n 20n)
xbdat6 dat6 datsrc6 vddd 0 sg13g2_buf_1
xd6 dat6 ck ckb pdin gp6 gn6 vdda vddd 0 rivane_driver units=64
xcs6 cs6 vbn 0 0 sg13_lv_nmos w=64u l=2u ng=64 as=21.8p ad=21.8p ps=171u pd=171u
xcc6 t6 vbc cs6 0 sg13_lv_nmos w=44.8u l=0.5u ng=64 as=15.2p ad=15.2p ps=133u pd=133u
xwp6 op6 gp6 t6 0 sg13_lv_nmos w=44.8u l=0.5u ng=64 as=15.2p ad=15.2p ps=133u pd=133u
xwn6 on6 gn6 t6 0 sg13_lv_nmos w=44.8u l=0.5u ng=64 as=15.2p ad=15.2p ps=133u pd=133u
xrp6 vdda op6 0 rppd w=2.6u l=1u b=0
xrn6 vdda on6 0 rppd w=2.6u l=1u b=0


.option method=gear
.control
set num_threads=1
save v(clk) v(vddd) v(gp0) v(gn0) v(gp1) v(gn1) v(gp2) v(gn2) v(gp3) v(gn3) v(gp4) v(gn4) v(gp5) v(gn5) v(gp6) v(gn6)
tran 10p 36n
let hv = v(vddd)[0]/2
let shiftmax = 0
foreach edge 23n 33n
  meas tran tref when v(clk)=$&hv fall=1 td=$edge
  let tlo = 1e9
  let thi = -1e9
  foreach i 0 1 2 3 4 5 6
    meas tran tx when v(gp$i)=v(gn$i) td=$&tref
    let dly = (tx - tref)*1e12
    echo "crossing copy $i edge $edge: $&dly ps"
    if dly < tlo
      let tlo = dly
    end
    if dly > thi
      let thi = dly
    end
  end
  let spr = thi - tlo
  if spr > shiftmax
    let shiftmax = spr
  end
end
echo "arrival_shift_ps = $&shiftmax"
.endc
.end
