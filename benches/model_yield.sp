PHOQ model cascade AC, many copies
* The long runs write model_batch.spice: copies of the loaded cascade, each
* with its own model cards, fed from in and saving only its I and Q outputs.
.include model_batch.spice

* input through the source impedance, as on the macro
* No copy draws current from the input or the pin, so one source and one
* divider serve all.
vsource src 0 dc {vdd/2} ac 1
rsource src in 10k

* system reference, and the VREF pin from its divider, as in the fixture
vsystem system 0 dc {vdd/2}
vreference divider 0 dc {vdd/2}
rreference divider vref 50k
creference vref 0 100n

.control
ac dec 50 300 3k
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata model_yield.txt all
.endc
.end
