rivane power bench: the tone's first 32 judged clocks at 200 MS/s
* The VDDA current is 2 mA of cells and loads and about 0.48 mA of bias, steady, plus the drivers' and
* clock buffer's switching, which a quarter of the tone's 128 clocks (1.75 periods of its sine) averages
* as well as the whole record: the whole tone cost three times the CPU for the same figure.
.model stimulus d_source(input_file="$ROOT/build/stim/tone.txt")
.include macro_bench.spice
.include ../spice/rivane_decode_rtl.spice

* TOLERANCE: reltol 3e-4 with abstol 1e-13, as offset_inl: 0.7 times the time points of the tone's 1e-4; it ran
* at tt in CI and at ss_cold with VDDA 1.32 V in a trial (design notes)
.option method=gear reltol=3e-4 abstol=1e-13
.control
set num_threads=1
set xtrtol=7
set numdgt=12
save i(vdda) i(vddd)
tran 100p 220n
meas tran ivdda_avg avg i(vdda) from=60n to=220n
let ivdda_ma = -ivdda_avg * 1000
echo "ivdda_ma = $&ivdda_ma"
echo "ivdda_ma = $&ivdda_ma" > supply.txt
.endc
.end
