rivane dcsweep bench: every control word the decode sets, one each clock at 200 MS/s
.model stimulus d_source(input_file="$ROOT/build/stim/sweep.txt")
.include macro_bench.spice
.include ../spice/rivane_decode_rtl.spice

.option method=gear
.control
set num_threads=1
set numdgt=12
save outp outn
tran 100p 2623.0n
let vdiff = v(outp) - v(outn)
wrdata sweep.dat vdiff
.endc
.end
