tonebiquad blocks alone, run at 1 us with the bias already on, for the model's start-up delay
.param vtune=2.55 vb=2.15
.include common/cells.spice
.include common/blocks.spice

.control
set num_threads=1
* a failed operating point stops the run, where ngspice would take a 10 us transient for one
optran 1 1 1 0 10u 0
* gear integration, since trapezoidal steps collapsed in the lone blocks' start at ff_hot and never recovered
option method=gear
save run_on band_outp band_outn low_outp low_outn sum_outp sum_outn vcm
tran 20n 16u 0 50n
wrdata start.txt v(run_on) v(band_outp) v(band_outn) v(low_outp) v(low_outn) v(sum_outp) v(sum_outn) v(vcm)
.endc
.end
