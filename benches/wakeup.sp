rivane wakeup bench: peak code, PD released with CLK running
.model stimulus d_source(input_file="$ROOT/build/stim/wake.txt")
.include macro_bench.spice
.include ../spice/rivane_decode_rtl.spice

.option method=gear
.control
set num_threads=1
set xtrtol=7
set numdgt=12
save outp outn
tran 100p 1.030u
let vdiff = v(outp) - v(outn)
wrdata wake.dat vdiff
.endc
.end
