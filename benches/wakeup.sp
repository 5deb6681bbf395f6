rivane wakeup bench: peak code, PD released with CLK running
.model stimulus d_source(input_file="$ROOT/build/stim/wake.txt")
.include macro_bench.spice
.include ../spice/rivane_decode_rtl.spice

.option method=gear
* The operating point starts powered down. With the array as drawn (its VSS mesh) it failed at ss_cold with
* the 1 Tohm shunt of the macro bench (gmin and source stepping), and the fallback left the stimulus dead.
* 1 Gohm shunts converge it; they leak about 1 nA a node, nothing against the 2 uA of one LSB.
.option rshunt=1e9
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
