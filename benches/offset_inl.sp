rivane offset_inl bench: offset DAC with bias, drivers and loads, through every state the decode can set
.model stimulus d_source(input_file="$ROOT/build/stim/offset.txt")
.model offset_codes d_source(input_file="$ROOT/build/stim/offset_controls.txt")
.include offset_bench.spice

* reltol 3e-4 with abstol 1e-13: 0.7 times the time points of 1e-4, the same INL within 0.001 LSB, all 20 seeds
* in two runs (design notes); the tone deck keeps 1e-4
.option method=gear reltol=3e-4 abstol=1e-13
.control
set num_threads=1
set xtrtol=7
set numdgt=12
save outp outn
tran 100p 193.0n
let vdiff = v(outp) - v(outn)
wrdata offset.dat vdiff
.endc
.end
