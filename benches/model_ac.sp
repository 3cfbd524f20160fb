PHOQ model cascade AC
.include model/cascade.spice
.include model_cards.spice

* input through the source impedance, as on the macro
vsource src 0 dc {vdd/2} ac 1
rsource src in 10k
vreference vref 0 dc {vdd/2}
xmodel in i q vref phoq_model_loaded

.control
ac dec 50 300 3k
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata model_ac.txt v(i) v(q)
.endc
.end
