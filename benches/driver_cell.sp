driver and switch cell bench

* SUPPLIES AND STIMULUS
vdda vdda 0 {vdd}
vd64 vdda64 0 {vdd}
vidl vddai 0 {vdd}
vck vddack 0 {vdd}
vckw vddackw 0 {vdd}
vddd vddd 0 {vddd}
vpd pdin 0 0
vclk clksrc 0 pulse(0 {vddd} 1n 50p 50p 2.45n 5n)
vdat datsrc 0 pulse(0 {vddd} 1.2n 50p 50p 9.95n 20n)
xbclk clk clksrc vddd 0 sg13g2_buf_1
xbdat dat datsrc vddd 0 sg13g2_buf_1

* CLOCK BUFFER UNDER TEST AND ITS TWIN WITH THE WIRE LOAD ALONE
xck clk pdin ck ckb vddack vddd 0 rivane_clkbuf
xckw clk pdin ckw ckbw vddackw vddd 0 rivane_clkbuf

* BIAS
* 50 uA pushed into IREF from the reference's own supply, with its output impedance
iref 0 iref 50u
rref iref 0 1meg
cref iref 0 1p
xb iref pdin vbn vbc vdda 0 rivane_bias
xcvbn vbn 0 cparasitic c=1p

* LOADS
* the rest of the array at mid-scale, 445 LSB a side (0.87 mA), puts the outputs 0.1 V under VDDA
* as two held cells of the real cell and fingers, gates at the driver's rails
* every source is array fingers as the array draws them: a device a site of 16, 0.51 p of diffusion a finger
xl vdda outp outn 0 rivane_load
xsrp srp vbn 0 0 sg13_lv_nmos w=667.5u l=10u ng=445 as=226.95p ad=226.95p ps=1637.6u pd=1637.6u
xcsrp srp 0 cparasitic c=200f
xcrp srp vbc vdda 0 outp outn 0 rivane_cell units=445
xsrn srn vbn 0 0 sg13_lv_nmos w=667.5u l=10u ng=445 as=226.95p ad=226.95p ps=1637.6u pd=1637.6u
xcsrn srn 0 cparasitic c=200f
xcrn srn vbc 0 vdda outp outn 0 rivane_cell units=445
xcop outp 0 cparasitic c=1p
xcon outn 0 cparasitic c=1p

* CELL OF 0.5 LSB
xd05 dat ck ckb pdin dp05 dn05 vdda vddd 0 rivane_driver units=0.5
xs05a s05 vbn m05 0 sg13_lv_nmos w=1.5u l=10u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xs05b m05 vbn 0 0 sg13_lv_nmos w=1.5u l=10u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xcs05 s05 0 cparasitic c=15f
xc05 s05 vbc gp05 gn05 op05 on05 0 rivane_cell units=0.5
vop05 outp op05 0
vgp05 dp05 gp05 0
vgn05 dn05 gn05 0
von05 outn on05 0

* CELL OF 1 LSB
xd1 dat ck ckb pdin dp1 dn1 vdda vddd 0 rivane_driver units=1
xs1 s1 vbn 0 0 sg13_lv_nmos w=1.5u l=10u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xcs1 s1 0 cparasitic c=15f
xc1 s1 vbc gp1 gn1 op1 on1 0 rivane_cell units=1
vop1 outp op1 0
vgp1 dp1 gp1 0
vgn1 dn1 gn1 0
von1 outn on1 0

* CELL OF 2 LSB
xd2 dat ck ckb pdin dp2 dn2 vdda vddd 0 rivane_driver units=2
xs2 s2 vbn 0 0 sg13_lv_nmos w=3u l=10u ng=2 as=1.02p ad=1.02p ps=7.36u pd=7.36u
xcs2 s2 0 cparasitic c=15f
xc2 s2 vbc gp2 gn2 op2 on2 0 rivane_cell units=2
vop2 outp op2 0
vgp2 dp2 gp2 0
vgn2 dn2 gn2 0
von2 outn on2 0

* CELL OF 4 LSB
xd4 dat ck ckb pdin dp4 dn4 vdda vddd 0 rivane_driver units=4
xs4 s4 vbn 0 0 sg13_lv_nmos w=6u l=10u ng=4 as=2.04p ad=2.04p ps=14.72u pd=14.72u
xcs4 s4 0 cparasitic c=15f
xc4 s4 vbc gp4 gn4 op4 on4 0 rivane_cell units=4
vop4 outp op4 0
vgp4 dp4 gp4 0
vgn4 dn4 gn4 0
von4 outn on4 0

* CELL OF 6 LSB
xd6 dat ck ckb pdin dp6 dn6 vdda vddd 0 rivane_driver units=6
xs6 s6 vbn 0 0 sg13_lv_nmos w=9u l=10u ng=6 as=3.06p ad=3.06p ps=22.08u pd=22.08u
xcs6 s6 0 cparasitic c=15f
xc6 s6 vbc gp6 gn6 op6 on6 0 rivane_cell units=6
vop6 outp op6 0
vgp6 dp6 gp6 0
vgn6 dn6 gn6 0
von6 outn on6 0

* CELL OF 8 LSB
xd8 dat ck ckb pdin dp8 dn8 vdda vddd 0 rivane_driver units=8
xs8 s8 vbn 0 0 sg13_lv_nmos w=12u l=10u ng=8 as=4.08p ad=4.08p ps=29.44u pd=29.44u
xcs8 s8 0 cparasitic c=15f
xc8 s8 vbc gp8 gn8 op8 on8 0 rivane_cell units=8
vop8 outp op8 0
vgp8 dp8 gp8 0
vgn8 dn8 gn8 0
von8 outn on8 0

* CELL OF 16 LSB
xd16 dat ck ckb pdin dp16 dn16 vdda vddd 0 rivane_driver units=16
xs16 s16 vbn 0 0 sg13_lv_nmos w=24u l=10u ng=16 as=8.16p ad=8.16p ps=58.88u pd=58.88u
xcs16 s16 0 cparasitic c=25f
xc16 s16 vbc gp16 gn16 op16 on16 0 rivane_cell units=16
vop16 outp op16 0
vgp16 dp16 gp16 0
vgn16 dn16 gn16 0
von16 outn on16 0

* CELL OF 32 LSB
xd32 dat ck ckb pdin dp32 dn32 vdda vddd 0 rivane_driver units=32
xs32_a s32 vbn 0 0 sg13_lv_nmos w=24u l=10u ng=16 as=8.16p ad=8.16p ps=58.88u pd=58.88u
xs32_b s32 vbn 0 0 sg13_lv_nmos w=24u l=10u ng=16 as=8.16p ad=8.16p ps=58.88u pd=58.88u
xcs32 s32 0 cparasitic c=40f
xc32 s32 vbc gp32 gn32 op32 on32 0 rivane_cell units=32
vop32 outp op32 0
vgp32 dp32 gp32 0
vgn32 dn32 gn32 0
von32 outn on32 0

* CELL OF 64 LSB
xd64 dat ck ckb pdin dp64 dn64 vdda64 vddd 0 rivane_driver units=64
xs64_a s64 vbn 0 0 sg13_lv_nmos w=24u l=10u ng=16 as=8.16p ad=8.16p ps=58.88u pd=58.88u
xs64_b s64 vbn 0 0 sg13_lv_nmos w=24u l=10u ng=16 as=8.16p ad=8.16p ps=58.88u pd=58.88u
xs64_c s64 vbn 0 0 sg13_lv_nmos w=24u l=10u ng=16 as=8.16p ad=8.16p ps=58.88u pd=58.88u
xs64_d s64 vbn 0 0 sg13_lv_nmos w=24u l=10u ng=16 as=8.16p ad=8.16p ps=58.88u pd=58.88u
xcs64 s64 0 cparasitic c=60f
xc64 s64 vbc gp64 gn64 op64 on64 0 rivane_cell units=64
vop64 outp op64 0
vgp64 dp64 gp64 0
vgn64 dn64 gn64 0
von64 outn on64 0

* THE OTHER 30 DRIVERS ON THE CLOCK, DATA HELD LOW
xi0 0 ck ckb pdin gpi0 gni0 vddai vddd 0 rivane_driver units=64
xi1 0 ck ckb pdin gpi1 gni1 vddai vddd 0 rivane_driver units=64
xi2 0 ck ckb pdin gpi2 gni2 vddai vddd 0 rivane_driver units=64
xi3 0 ck ckb pdin gpi3 gni3 vddai vddd 0 rivane_driver units=64
xi4 0 ck ckb pdin gpi4 gni4 vddai vddd 0 rivane_driver units=64
xi5 0 ck ckb pdin gpi5 gni5 vddai vddd 0 rivane_driver units=64
xi6 0 ck ckb pdin gpi6 gni6 vddai vddd 0 rivane_driver units=64
xi7 0 ck ckb pdin gpi7 gni7 vddai vddd 0 rivane_driver units=64
xi8 0 ck ckb pdin gpi8 gni8 vddai vddd 0 rivane_driver units=64
xi9 0 ck ckb pdin gpi9 gni9 vddai vddd 0 rivane_driver units=64
xi10 0 ck ckb pdin gpi10 gni10 vddai vddd 0 rivane_driver units=64
xi11 0 ck ckb pdin gpi11 gni11 vddai vddd 0 rivane_driver units=64
xi12 0 ck ckb pdin gpi12 gni12 vddai vddd 0 rivane_driver units=64
xi13 0 ck ckb pdin gpi13 gni13 vddai vddd 0 rivane_driver units=16
xi14 0 ck ckb pdin gpi14 gni14 vddai vddd 0 rivane_driver units=8
xi15 0 ck ckb pdin gpi15 gni15 vddai vddd 0 rivane_driver units=8
xi16 0 ck ckb pdin gpi16 gni16 vddai vddd 0 rivane_driver units=4
xi17 0 ck ckb pdin gpi17 gni17 vddai vddd 0 rivane_driver units=4
xi18 0 ck ckb pdin gpi18 gni18 vddai vddd 0 rivane_driver units=4
xi19 0 ck ckb pdin gpi19 gni19 vddai vddd 0 rivane_driver units=2
xi20 0 ck ckb pdin gpi20 gni20 vddai vddd 0 rivane_driver units=2
xi21 0 ck ckb pdin gpi21 gni21 vddai vddd 0 rivane_driver units=2
xi22 0 ck ckb pdin gpi22 gni22 vddai vddd 0 rivane_driver units=2
xi23 0 ck ckb pdin gpi23 gni23 vddai vddd 0 rivane_driver units=1
xi24 0 ck ckb pdin gpi24 gni24 vddai vddd 0 rivane_driver units=1
xi25 0 ck ckb pdin gpi25 gni25 vddai vddd 0 rivane_driver units=1
xi26 0 ck ckb pdin gpi26 gni26 vddai vddd 0 rivane_driver units=1
xi27 0 ck ckb pdin gpi27 gni27 vddai vddd 0 rivane_driver units=0.5
xi28 0 ck ckb pdin gpi28 gni28 vddai vddd 0 rivane_driver units=0.5
xi29 0 ck ckb pdin gpi29 gni29 vddai vddd 0 rivane_driver units=0.5

.option method=gear
.control
set num_threads=1
save v(clk) v(vddd) v(vbc) i(vd64) i(vck) i(vckw) i(vidl)
foreach s 05 1 2 4 6 8 16 32 64
  save v(gp$s) v(gn$s) v(xc{$s}.tail) v(s$s) @n.xc{$s}.xcas.nsg13_lv_nmos[vdss]
  save @n.xc{$s}.xcas.nsg13_lv_nmos[ids] @n.xc{$s}.xcas.nsg13_lv_nmos[cdd] @n.xc{$s}.xcas.nsg13_lv_nmos[cjd]
  save @n.xc{$s}.xcas.nsg13_lv_nmos[cgdol] @n.xc{$s}.xcas.nsg13_lv_nmos[cdg] @n.xc{$s}.xcas.nsg13_lv_nmos[cds]
end
tran 10p 44n
* CHARGE THROUGH THE TAIL (tools/bench_post.py driver_cell)
* The switch sources feed the cascode's drain and the tail wire. The kit device shows no terminal current, so
* the drain's is its channel current plus its charge: cdd + cjd + cgdol on the tail, cdg + cgdol on VBC, cds on
* the source node (within 0.1 % of a series probe on a lone device).
foreach s 05 1 2 4 6 8 16 32 64
  let icas$s = @n.xc{$s}.xcas.nsg13_lv_nmos[ids]
  let cw$s = @c.xc{$s}.xctail.c1[capacitance]
  let ctd$s = @n.xc{$s}.xcas.nsg13_lv_nmos[cdd] + @n.xc{$s}.xcas.nsg13_lv_nmos[cjd] + @n.xc{$s}.xcas.nsg13_lv_nmos[cgdol] + cw$s
  let ctg$s = @n.xc{$s}.xcas.nsg13_lv_nmos[cdg] + @n.xc{$s}.xcas.nsg13_lv_nmos[cgdol]
  let cts$s = @n.xc{$s}.xcas.nsg13_lv_nmos[cds]
  let vt$s = v(xc{$s}.tail)
  let vs$s = v(s$s)
end
wrdata tail.dat v(clk) v(vbc) icas05 ctd05 ctg05 cts05 vt05 vs05 icas1 ctd1 ctg1 cts1 vt1 vs1 icas2 ctd2 ctg2 cts2 vt2 vs2 icas4 ctd4 ctg4 cts4 vt4 vs4 icas6 ctd6 ctg6 cts6 vt6 vs6 icas8 ctd8 ctg8 cts8 vt8 vs8 icas16 ctd16 ctg16 cts16 vt16 vs16 icas32 ctd32 ctg32 cts32 vt32 vs32 icas64 ctd64 ctg64 cts64 vt64 vs64
let hv = v(vddd)[0]/2
let dipmax = 0
let spreadmax = 0
let lvl = 10
let mgmin = 1e9
foreach edge 23n 33n
  let tlo = 1e9
  let thi = -1e9
  meas tran tref when v(clk)=$&hv fall=1 td=$edge
  let tend = tref + 3n
  foreach s 05 1 2 4 6 8 16 32 64
    meas tran tx when v(gp$s)=v(gn$s) td=$&tref
    meas tran vx find v(gp$s) at=$&tx
    meas tran base find v(xc{$s}.tail) at=$&tref
    meas tran vlow min v(xc{$s}.tail) from=$&tref to=$&tend
    * cascode vds - vdsat
    let mgc = v(xc{$s}.tail) - v(s$s) - @n.xc{$s}.xcas.nsg13_lv_nmos[vdss]
    meas tran mg min mgc from=$&tref to=$&tend
    let dly = (tx - tref)*1e12
    let dip = (base - vlow)*1e3
    let mgmv = mg*1e3
    echo "cell $s edge $edge: crossing $&dly ps at $&vx V, dip $&dip mV, cascode margin $&mgmv mV"
    if dip > dipmax
      let dipmax = dip
    end
    if vx < lvl
      let lvl = vx
    end
    if mgmv < mgmin
      let mgmin = mgmv
    end
    if dly < tlo
      let tlo = dly
    end
    if dly > thi
      let thi = dly
    end
  end
  let spr = thi - tlo
  if spr > spreadmax
    let spreadmax = spr
  end
end
meas tran q64 integ i(vd64) from=23n to=43n
meas tran qck integ i(vck) from=23n to=43n
meas tran qckw integ i(vckw) from=23n to=43n
meas tran qidl integ i(vidl) from=23n to=43n
let idrv = -q64/20n*1e6
let ick = -qck/20n*1e6
let ickw = -qckw/20n*1e6
let iidl = -qidl/20n*1e6/30
echo "tail_dip_mv = $&dipmax"
echo "crossing_spread_ps = $&spreadmax"
echo "ivdda_driver_ua = $&idrv"
echo "cross_level_v = $&lvl"
echo "iclkbuf_ua = $&ick"
echo "iclkbuf_wire_only_ua = $&ickw"
echo "ivdda_idle_driver_ua = $&iidl"
echo "cascode_sat_margin_mv = $&mgmin"
.endc
.end
