driver data-arrival bench

* SUPPLIES AND CLOCK
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vpd pdin 0 0
vclk clksrc 0 pulse(0 {vddd} 1n 50p 50p 2.45n 5n)
xbclk clk clksrc vddd 0 sg13g2_buf_1
xck clk pdin ck ckb vdda vddd 0 rivane_clkbuf

* BIAS
* 50 uA pushed into IREF from the reference's own supply, with its output impedance
iref 0 iref 50u
rref iref 0 1meg
cref iref 0 1p
xb iref pdin vbn vbc vdda 0 rivane_bias
xcvbn vbn 0 cparasitic c=1p

* SEVEN 64-LSB CELLS, EACH ON ITS OWN LOAD
* each copy is the real cell on 64 real fingers drawn as the array draws them (a device a site of 16,
* 0.51 p of diffusion a finger); the rest of the array at mid-scale, 445 LSB a side,
* holds the outputs 0.1 V under VDDA as in the macro, as two held cells on real fingers

* 64 LSB CELL, DATA -300 PS FROM CLK RISING
vdat0 datsrc0 0 pulse(0 {vddd} 700p 50p 50p 9.95n 20n)
xbdat0 dat0 datsrc0 vddd 0 sg13g2_buf_1
xd0 dat0 ck ckb pdin gp0 gn0 vdda vddd 0 rivane_driver units=64
xs0_a s0 vbn 0 0 sg13_lv_nmos w=24u l=10u ng=16 as=8.16p ad=8.16p ps=58.88u pd=58.88u
xs0_b s0 vbn 0 0 sg13_lv_nmos w=24u l=10u ng=16 as=8.16p ad=8.16p ps=58.88u pd=58.88u
xs0_c s0 vbn 0 0 sg13_lv_nmos w=24u l=10u ng=16 as=8.16p ad=8.16p ps=58.88u pd=58.88u
xs0_d s0 vbn 0 0 sg13_lv_nmos w=24u l=10u ng=16 as=8.16p ad=8.16p ps=58.88u pd=58.88u
xcs0 s0 0 cparasitic c=60f
xc0 s0 vbc gp0 gn0 op0 on0 0 rivane_cell units=64
xl0 vdda op0 on0 0 rivane_load
xhp0 hp0 vbn 0 0 sg13_lv_nmos w=667.5u l=10u ng=445 as=226.95p ad=226.95p ps=1637.6u pd=1637.6u
xchp0 hp0 0 cparasitic c=200f
xcp0 hp0 vbc vdda 0 op0 on0 0 rivane_cell units=445
xhn0 hn0 vbn 0 0 sg13_lv_nmos w=667.5u l=10u ng=445 as=226.95p ad=226.95p ps=1637.6u pd=1637.6u
xchn0 hn0 0 cparasitic c=200f
xcn0 hn0 vbc 0 vdda op0 on0 0 rivane_cell units=445
xcop0 op0 0 cparasitic c=1p
xcon0 on0 0 cparasitic c=1p

* 64 LSB CELL, DATA 0 PS FROM CLK RISING
vdat1 datsrc1 0 pulse(0 {vddd} 1000p 50p 50p 9.95n 20n)
xbdat1 dat1 datsrc1 vddd 0 sg13g2_buf_1
xd1 dat1 ck ckb pdin gp1 gn1 vdda vddd 0 rivane_driver units=64
xs1_a s1 vbn 0 0 sg13_lv_nmos w=24u l=10u ng=16 as=8.16p ad=8.16p ps=58.88u pd=58.88u
xs1_b s1 vbn 0 0 sg13_lv_nmos w=24u l=10u ng=16 as=8.16p ad=8.16p ps=58.88u pd=58.88u
xs1_c s1 vbn 0 0 sg13_lv_nmos w=24u l=10u ng=16 as=8.16p ad=8.16p ps=58.88u pd=58.88u
xs1_d s1 vbn 0 0 sg13_lv_nmos w=24u l=10u ng=16 as=8.16p ad=8.16p ps=58.88u pd=58.88u
xcs1 s1 0 cparasitic c=60f
xc1 s1 vbc gp1 gn1 op1 on1 0 rivane_cell units=64
xl1 vdda op1 on1 0 rivane_load
xhp1 hp1 vbn 0 0 sg13_lv_nmos w=667.5u l=10u ng=445 as=226.95p ad=226.95p ps=1637.6u pd=1637.6u
xchp1 hp1 0 cparasitic c=200f
xcp1 hp1 vbc vdda 0 op1 on1 0 rivane_cell units=445
xhn1 hn1 vbn 0 0 sg13_lv_nmos w=667.5u l=10u ng=445 as=226.95p ad=226.95p ps=1637.6u pd=1637.6u
xchn1 hn1 0 cparasitic c=200f
xcn1 hn1 vbc 0 vdda op1 on1 0 rivane_cell units=445
xcop1 op1 0 cparasitic c=1p
xcon1 on1 0 cparasitic c=1p

* 64 LSB CELL, DATA 300 PS FROM CLK RISING
vdat2 datsrc2 0 pulse(0 {vddd} 1300p 50p 50p 9.95n 20n)
xbdat2 dat2 datsrc2 vddd 0 sg13g2_buf_1
xd2 dat2 ck ckb pdin gp2 gn2 vdda vddd 0 rivane_driver units=64
xs2_a s2 vbn 0 0 sg13_lv_nmos w=24u l=10u ng=16 as=8.16p ad=8.16p ps=58.88u pd=58.88u
xs2_b s2 vbn 0 0 sg13_lv_nmos w=24u l=10u ng=16 as=8.16p ad=8.16p ps=58.88u pd=58.88u
xs2_c s2 vbn 0 0 sg13_lv_nmos w=24u l=10u ng=16 as=8.16p ad=8.16p ps=58.88u pd=58.88u
xs2_d s2 vbn 0 0 sg13_lv_nmos w=24u l=10u ng=16 as=8.16p ad=8.16p ps=58.88u pd=58.88u
xcs2 s2 0 cparasitic c=60f
xc2 s2 vbc gp2 gn2 op2 on2 0 rivane_cell units=64
xl2 vdda op2 on2 0 rivane_load
xhp2 hp2 vbn 0 0 sg13_lv_nmos w=667.5u l=10u ng=445 as=226.95p ad=226.95p ps=1637.6u pd=1637.6u
xchp2 hp2 0 cparasitic c=200f
xcp2 hp2 vbc vdda 0 op2 on2 0 rivane_cell units=445
xhn2 hn2 vbn 0 0 sg13_lv_nmos w=667.5u l=10u ng=445 as=226.95p ad=226.95p ps=1637.6u pd=1637.6u
xchn2 hn2 0 cparasitic c=200f
xcn2 hn2 vbc 0 vdda op2 on2 0 rivane_cell units=445
xcop2 op2 0 cparasitic c=1p
xcon2 on2 0 cparasitic c=1p

* 64 LSB CELL, DATA 700 PS FROM CLK RISING
vdat3 datsrc3 0 pulse(0 {vddd} 1700p 50p 50p 9.95n 20n)
xbdat3 dat3 datsrc3 vddd 0 sg13g2_buf_1
xd3 dat3 ck ckb pdin gp3 gn3 vdda vddd 0 rivane_driver units=64
xs3_a s3 vbn 0 0 sg13_lv_nmos w=24u l=10u ng=16 as=8.16p ad=8.16p ps=58.88u pd=58.88u
xs3_b s3 vbn 0 0 sg13_lv_nmos w=24u l=10u ng=16 as=8.16p ad=8.16p ps=58.88u pd=58.88u
xs3_c s3 vbn 0 0 sg13_lv_nmos w=24u l=10u ng=16 as=8.16p ad=8.16p ps=58.88u pd=58.88u
xs3_d s3 vbn 0 0 sg13_lv_nmos w=24u l=10u ng=16 as=8.16p ad=8.16p ps=58.88u pd=58.88u
xcs3 s3 0 cparasitic c=60f
xc3 s3 vbc gp3 gn3 op3 on3 0 rivane_cell units=64
xl3 vdda op3 on3 0 rivane_load
xhp3 hp3 vbn 0 0 sg13_lv_nmos w=667.5u l=10u ng=445 as=226.95p ad=226.95p ps=1637.6u pd=1637.6u
xchp3 hp3 0 cparasitic c=200f
xcp3 hp3 vbc vdda 0 op3 on3 0 rivane_cell units=445
xhn3 hn3 vbn 0 0 sg13_lv_nmos w=667.5u l=10u ng=445 as=226.95p ad=226.95p ps=1637.6u pd=1637.6u
xchn3 hn3 0 cparasitic c=200f
xcn3 hn3 vbc 0 vdda op3 on3 0 rivane_cell units=445
xcop3 op3 0 cparasitic c=1p
xcon3 on3 0 cparasitic c=1p

* 64 LSB CELL, DATA 1200 PS FROM CLK RISING
vdat4 datsrc4 0 pulse(0 {vddd} 2200p 50p 50p 9.95n 20n)
xbdat4 dat4 datsrc4 vddd 0 sg13g2_buf_1
xd4 dat4 ck ckb pdin gp4 gn4 vdda vddd 0 rivane_driver units=64
xs4_a s4 vbn 0 0 sg13_lv_nmos w=24u l=10u ng=16 as=8.16p ad=8.16p ps=58.88u pd=58.88u
xs4_b s4 vbn 0 0 sg13_lv_nmos w=24u l=10u ng=16 as=8.16p ad=8.16p ps=58.88u pd=58.88u
xs4_c s4 vbn 0 0 sg13_lv_nmos w=24u l=10u ng=16 as=8.16p ad=8.16p ps=58.88u pd=58.88u
xs4_d s4 vbn 0 0 sg13_lv_nmos w=24u l=10u ng=16 as=8.16p ad=8.16p ps=58.88u pd=58.88u
xcs4 s4 0 cparasitic c=60f
xc4 s4 vbc gp4 gn4 op4 on4 0 rivane_cell units=64
xl4 vdda op4 on4 0 rivane_load
xhp4 hp4 vbn 0 0 sg13_lv_nmos w=667.5u l=10u ng=445 as=226.95p ad=226.95p ps=1637.6u pd=1637.6u
xchp4 hp4 0 cparasitic c=200f
xcp4 hp4 vbc vdda 0 op4 on4 0 rivane_cell units=445
xhn4 hn4 vbn 0 0 sg13_lv_nmos w=667.5u l=10u ng=445 as=226.95p ad=226.95p ps=1637.6u pd=1637.6u
xchn4 hn4 0 cparasitic c=200f
xcn4 hn4 vbc 0 vdda op4 on4 0 rivane_cell units=445
xcop4 op4 0 cparasitic c=1p
xcon4 on4 0 cparasitic c=1p

* 64 LSB CELL, DATA 1600 PS FROM CLK RISING
vdat5 datsrc5 0 pulse(0 {vddd} 2600p 50p 50p 9.95n 20n)
xbdat5 dat5 datsrc5 vddd 0 sg13g2_buf_1
xd5 dat5 ck ckb pdin gp5 gn5 vdda vddd 0 rivane_driver units=64
xs5_a s5 vbn 0 0 sg13_lv_nmos w=24u l=10u ng=16 as=8.16p ad=8.16p ps=58.88u pd=58.88u
xs5_b s5 vbn 0 0 sg13_lv_nmos w=24u l=10u ng=16 as=8.16p ad=8.16p ps=58.88u pd=58.88u
xs5_c s5 vbn 0 0 sg13_lv_nmos w=24u l=10u ng=16 as=8.16p ad=8.16p ps=58.88u pd=58.88u
xs5_d s5 vbn 0 0 sg13_lv_nmos w=24u l=10u ng=16 as=8.16p ad=8.16p ps=58.88u pd=58.88u
xcs5 s5 0 cparasitic c=60f
xc5 s5 vbc gp5 gn5 op5 on5 0 rivane_cell units=64
xl5 vdda op5 on5 0 rivane_load
xhp5 hp5 vbn 0 0 sg13_lv_nmos w=667.5u l=10u ng=445 as=226.95p ad=226.95p ps=1637.6u pd=1637.6u
xchp5 hp5 0 cparasitic c=200f
xcp5 hp5 vbc vdda 0 op5 on5 0 rivane_cell units=445
xhn5 hn5 vbn 0 0 sg13_lv_nmos w=667.5u l=10u ng=445 as=226.95p ad=226.95p ps=1637.6u pd=1637.6u
xchn5 hn5 0 cparasitic c=200f
xcn5 hn5 vbc 0 vdda op5 on5 0 rivane_cell units=445
xcop5 op5 0 cparasitic c=1p
xcon5 on5 0 cparasitic c=1p

* 64 LSB CELL, DATA 2000 PS FROM CLK RISING
vdat6 datsrc6 0 pulse(0 {vddd} 3000p 50p 50p 9.95n 20n)
xbdat6 dat6 datsrc6 vddd 0 sg13g2_buf_1
xd6 dat6 ck ckb pdin gp6 gn6 vdda vddd 0 rivane_driver units=64
xs6_a s6 vbn 0 0 sg13_lv_nmos w=24u l=10u ng=16 as=8.16p ad=8.16p ps=58.88u pd=58.88u
xs6_b s6 vbn 0 0 sg13_lv_nmos w=24u l=10u ng=16 as=8.16p ad=8.16p ps=58.88u pd=58.88u
xs6_c s6 vbn 0 0 sg13_lv_nmos w=24u l=10u ng=16 as=8.16p ad=8.16p ps=58.88u pd=58.88u
xs6_d s6 vbn 0 0 sg13_lv_nmos w=24u l=10u ng=16 as=8.16p ad=8.16p ps=58.88u pd=58.88u
xcs6 s6 0 cparasitic c=60f
xc6 s6 vbc gp6 gn6 op6 on6 0 rivane_cell units=64
xl6 vdda op6 on6 0 rivane_load
xhp6 hp6 vbn 0 0 sg13_lv_nmos w=667.5u l=10u ng=445 as=226.95p ad=226.95p ps=1637.6u pd=1637.6u
xchp6 hp6 0 cparasitic c=200f
xcp6 hp6 vbc vdda 0 op6 on6 0 rivane_cell units=445
xhn6 hn6 vbn 0 0 sg13_lv_nmos w=667.5u l=10u ng=445 as=226.95p ad=226.95p ps=1637.6u pd=1637.6u
xchn6 hn6 0 cparasitic c=200f
xcn6 hn6 vbc 0 vdda op6 on6 0 rivane_cell units=445
xcop6 op6 0 cparasitic c=1p
xcon6 on6 0 cparasitic c=1p

* THE OTHER 32 DRIVERS OF THE MACRO ON THE CLOCK, DATA HELD LOW
xi0 0 ck ckb pdin gpi0 gni0 vdda vddd 0 rivane_driver units=64
xi1 0 ck ckb pdin gpi1 gni1 vdda vddd 0 rivane_driver units=64
xi2 0 ck ckb pdin gpi2 gni2 vdda vddd 0 rivane_driver units=64
xi3 0 ck ckb pdin gpi3 gni3 vdda vddd 0 rivane_driver units=64
xi4 0 ck ckb pdin gpi4 gni4 vdda vddd 0 rivane_driver units=64
xi5 0 ck ckb pdin gpi5 gni5 vdda vddd 0 rivane_driver units=64
xi6 0 ck ckb pdin gpi6 gni6 vdda vddd 0 rivane_driver units=64
xi7 0 ck ckb pdin gpi7 gni7 vdda vddd 0 rivane_driver units=32
xi8 0 ck ckb pdin gpi8 gni8 vdda vddd 0 rivane_driver units=16
xi9 0 ck ckb pdin gpi9 gni9 vdda vddd 0 rivane_driver units=16
xi10 0 ck ckb pdin gpi10 gni10 vdda vddd 0 rivane_driver units=8
xi11 0 ck ckb pdin gpi11 gni11 vdda vddd 0 rivane_driver units=8
xi12 0 ck ckb pdin gpi12 gni12 vdda vddd 0 rivane_driver units=8
xi13 0 ck ckb pdin gpi13 gni13 vdda vddd 0 rivane_driver units=6
xi14 0 ck ckb pdin gpi14 gni14 vdda vddd 0 rivane_driver units=4
xi15 0 ck ckb pdin gpi15 gni15 vdda vddd 0 rivane_driver units=4
xi16 0 ck ckb pdin gpi16 gni16 vdda vddd 0 rivane_driver units=4
xi17 0 ck ckb pdin gpi17 gni17 vdda vddd 0 rivane_driver units=4
xi18 0 ck ckb pdin gpi18 gni18 vdda vddd 0 rivane_driver units=2
xi19 0 ck ckb pdin gpi19 gni19 vdda vddd 0 rivane_driver units=2
xi20 0 ck ckb pdin gpi20 gni20 vdda vddd 0 rivane_driver units=2
xi21 0 ck ckb pdin gpi21 gni21 vdda vddd 0 rivane_driver units=2
xi22 0 ck ckb pdin gpi22 gni22 vdda vddd 0 rivane_driver units=2
xi23 0 ck ckb pdin gpi23 gni23 vdda vddd 0 rivane_driver units=1
xi24 0 ck ckb pdin gpi24 gni24 vdda vddd 0 rivane_driver units=1
xi25 0 ck ckb pdin gpi25 gni25 vdda vddd 0 rivane_driver units=1
xi26 0 ck ckb pdin gpi26 gni26 vdda vddd 0 rivane_driver units=1
xi27 0 ck ckb pdin gpi27 gni27 vdda vddd 0 rivane_driver units=1
xi28 0 ck ckb pdin gpi28 gni28 vdda vddd 0 rivane_driver units=0.5
xi29 0 ck ckb pdin gpi29 gni29 vdda vddd 0 rivane_driver units=0.5
xi30 0 ck ckb pdin gpi30 gni30 vdda vddd 0 rivane_driver units=0.5
xi31 0 ck ckb pdin gpi31 gni31 vdda vddd 0 rivane_driver units=0.5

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
