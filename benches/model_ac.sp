PHOQ model cascade AC
.include model/cascade.spice
.include model_cards.spice

* input through the source impedance, as on the macro
vsource src 0 dc {vdd/2} ac 1
rsource src in 10k

* system reference, and the VREF pin from its divider, as in the fixture
* The model's pin draws no current, and the macro's next to none, so the
* divider moves no figure. It stays so that a model that loads the pin shows it.
vsystem system 0 dc {vdd/2}
vreference divider 0 dc {vdd/2}
rreference divider vref 50k
creference vref 0 100n
xmodel in i q vref system phoq_model_loaded

.control
ac dec 50 300 3k
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata model_ac.txt v(i) v(q)
.endc
.end
