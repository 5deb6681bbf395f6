driver and clock buffer power-down bench

* CLOCK RUNS, DATA TOGGLES, PD RISES AT 21 NS, CLOCK STOPS LOW AT 24 NS
vpd pdin 0 pwl(0 0 21n 0 21.05n {vdd})
vclk clksrc 0 pwl(0 0 1n 0 1.05n {vddd} 3.5n {vddd} 3.55n 0 6n 0 6.05n {vddd} 8.5n {vddd} 8.55n 0 11n 0 11.05n {vddd} 13.5n {vddd} 13.55n 0 16n 0 16.05n {vddd} 18.5n {vddd} 18.55n 0 21n 0 21.05n {vddd} 23.5n {vddd} 23.55n 0)
vdat datsrc 0 pwl(0 0 1.2n 0 1.25n {vddd} 11.2n {vddd} 11.25n 0 21.2n 0 21.25n {vddd})

* BIAS, POWERED DOWN WITH THE DRIVERS
* 50 uA pushed into IREF from the reference's own supply, with its output impedance
vdda vdda 0 {vdd}
iref 0 iref 50u
rref iref 0 1meg
cref iref 0 1p
xb iref pdin vbn vbc vdda 0 rivane_bias
xcvbn vbn 0 cparasitic c=1p

* COPY WITH VDDD = {vddd}
vddde vddde 0 {vddd}
vcke vcke 0 {vdd}
vd64e vd64e 0 {vdd}
vd05e vd05e 0 {vdd}
xbclke clke clksrc vddde 0 sg13g2_buf_1
xbdate date datsrc vddde 0 sg13g2_buf_1
xcke clke pdin cke ckbe vcke vddde 0 rivane_clkbuf
xd64e date cke ckbe pdin gp64e gn64e vd64e vddde 0 rivane_driver units=64
xd05e date cke ckbe pdin gp05e gn05e vd05e vddde 0 rivane_driver units=0.5
xle vdda ope one 0 rivane_load
xcope ope 0 cparasitic c=1p
xcone one 0 cparasitic c=1p
* each driver loaded with the real cell of its weight on real array fingers (a device a site of 16)
xs64e_a s64e vbn 0 0 sg13_lv_nmos w=24u l=10u ng=16 as=8.16p ad=8.16p ps=58.88u pd=58.88u
xs64e_b s64e vbn 0 0 sg13_lv_nmos w=24u l=10u ng=16 as=8.16p ad=8.16p ps=58.88u pd=58.88u
xs64e_c s64e vbn 0 0 sg13_lv_nmos w=24u l=10u ng=16 as=8.16p ad=8.16p ps=58.88u pd=58.88u
xs64e_d s64e vbn 0 0 sg13_lv_nmos w=24u l=10u ng=16 as=8.16p ad=8.16p ps=58.88u pd=58.88u
xcs64e s64e 0 cparasitic c=60f
xc64e s64e vbc gp64e gn64e ope one 0 rivane_cell units=64
xs05ea s05e vbn m05e 0 sg13_lv_nmos w=1.5u l=10u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xs05eb m05e vbn 0 0 sg13_lv_nmos w=1.5u l=10u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xcs05e s05e 0 cparasitic c=15f
xc05e s05e vbc gp05e gn05e ope one 0 rivane_cell units=0.5

* COPY WITH VDDD = 1.08
vdddl vdddl 0 1.08
vckl vckl 0 {vdd}
vd64l vd64l 0 {vdd}
vd05l vd05l 0 {vdd}
xbclkl clkl clksrc vdddl 0 sg13g2_buf_1
xbdatl datl datsrc vdddl 0 sg13g2_buf_1
xckl clkl pdin ckl ckbl vckl vdddl 0 rivane_clkbuf
xd64l datl ckl ckbl pdin gp64l gn64l vd64l vdddl 0 rivane_driver units=64
xd05l datl ckl ckbl pdin gp05l gn05l vd05l vdddl 0 rivane_driver units=0.5
xll vdda opl onl 0 rivane_load
xcopl opl 0 cparasitic c=1p
xconl onl 0 cparasitic c=1p
* each driver loaded with the real cell of its weight on real array fingers (a device a site of 16)
xs64l_a s64l vbn 0 0 sg13_lv_nmos w=24u l=10u ng=16 as=8.16p ad=8.16p ps=58.88u pd=58.88u
xs64l_b s64l vbn 0 0 sg13_lv_nmos w=24u l=10u ng=16 as=8.16p ad=8.16p ps=58.88u pd=58.88u
xs64l_c s64l vbn 0 0 sg13_lv_nmos w=24u l=10u ng=16 as=8.16p ad=8.16p ps=58.88u pd=58.88u
xs64l_d s64l vbn 0 0 sg13_lv_nmos w=24u l=10u ng=16 as=8.16p ad=8.16p ps=58.88u pd=58.88u
xcs64l s64l 0 cparasitic c=60f
xc64l s64l vbc gp64l gn64l opl onl 0 rivane_cell units=64
xs05la s05l vbn m05l 0 sg13_lv_nmos w=1.5u l=10u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xs05lb m05l vbn 0 0 sg13_lv_nmos w=1.5u l=10u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xcs05l s05l 0 cparasitic c=15f
xc05l s05l vbc gp05l gn05l opl onl 0 rivane_cell units=0.5


.option method=gear
.control
set num_threads=1
save i(vcke) i(vd64e) i(vd05e) i(vckl) i(vd64l) i(vd05l) v(gp64e) v(gn64e) v(gp64l) v(gn64l) v(cke) v(ckbe)
tran 50p 3u 0 5n
let worstd = 0
let worstc = 0
foreach tag e l
  meas tran q64 integ i(vd64$tag) from=2u to=3u
  meas tran q64a integ i(vd64$tag) from=1u to=2u
  meas tran q05 integ i(vd05$tag) from=2u to=3u
  meas tran qck integ i(vck$tag) from=2u to=3u
  meas tran gmax max v(gp64$tag) from=2u to=3u
  let i64 = -q64/1u*1e9
  let i64a = -q64a/1u*1e9
  let i05 = -q05/1u*1e9
  let ick = -qck/1u*1e9
  echo "ipd 64 LSB driver, vddd $tag: $&i64 nA (previous microsecond $&i64a nA), 0.5 LSB: $&i05 nA, clkbuf $&ick nA, gp max $&gmax V"
  if i64 > worstd
    let worstd = i64
  end
  if i05 > worstd
    let worstd = i05
  end
  if ick > worstc
    let worstc = ick
  end
end
meas tran ql integ i(vd64l) from=2u to=3u
let il = -ql/1u*1e9
echo "ipd_driver_low_vddd_na = $&il"
echo "ipd_driver_na = $&worstd"
echo "ipd_clkbuf_na = $&worstc"
.endc
.end
