rivane offset_inl_full bench: offset DAC with bias, drivers and loads, every code 0 to 959
.model stimulus d_source(input_file="$ROOT/build/stim/offset_full.txt")
.model offset_codes d_source(input_file="$ROOT/build/stim/offset_full_controls.txt")
.include offset_bench.spice

.option method=gear reltol=1e-4
.control
set num_threads=1
set xtrtol=7
set numdgt=12
save outp outn
tran 100p 4833.0n
let vdiff = v(outp) - v(outn)
wrdata offset_full.dat vdiff
.endc
.end
