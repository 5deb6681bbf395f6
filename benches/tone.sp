rivane tone bench: FTW 56, 128 samples at 200 MS/s
.model stimulus d_source(input_file="$ROOT/build/stim/tone.txt")
.include macro_bench.spice
.include ../spice/rivane_decode_rtl.spice

* TOLERANCE
* reltol 1e-4 (default 1e-3): at the default, 50 ps steps reach the drivers' master latches mid-flip (17 of 39
* at once, 0.3 ns after ck rising, ss_cold with VDDA 1.32 V), Newton fails there and the step falls to the
* floor ('timestep too small'); at 1e-4 the same flips (full swing 0.36 ns after ck) pass in 8 to 47 ps steps.
* Reltol 3e-4 with abstol 1e-13 (0.7 times the time points) ran the hard cases in trials but stopped the tone at
* ss_cold at 81 ns in a CI run (design notes).
.option method=gear reltol=1e-4
* the kit's rppd sheet resistance (ohm/sq) as a node voltage, printed beside the tone
vrsh rsh_probe 0 {rsh_rppd}
.control
set num_threads=1
set xtrtol=7
set numdgt=12
save outp outn i(vdda) i(vddd) rsh_probe
tran 100p 703.0n
let vdiff = v(outp) - v(outn)
wrdata tone.dat vdiff
meas tran ivdda_avg avg i(vdda) from=60n to=703.0n
meas tran ivddd_avg avg i(vddd) from=60n to=703.0n
let ivdda_ma = -ivdda_avg * 1000
echo "ivdda_ma = $&ivdda_ma"
echo "ivdda_ma = $&ivdda_ma" > supply.txt
meas tran rsh_rppd_ohm_sq avg v(rsh_probe) from=60n to=703.0n
.endc
.end
