PHOQ model cascade AC, many copies
* The long runs write model_batch.spice: copies of the loaded cascade, each
* with its own model cards, fed from in and saving only its I and Q outputs.
.include model_batch.spice

* input through the source impedance, as on the macro
* The buffer of each copy draws no input current, so one source serves all.
vsource src 0 dc {vdd/2} ac 1
rsource src in 10k
vreference vref 0 dc {vdd/2}

.control
ac dec 50 300 3k
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata model_yield.txt all
.endc
.end
