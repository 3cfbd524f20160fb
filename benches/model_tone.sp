PHOQ model cascade tone
.include model/cascade.spice
.include model_cards.spice

* 200 mV peak through the source impedance, as on the macro
vsource src 0 dc {vdd/2} sin({vdd/2} 0.2 {tone_hz})
rsource src in 10k

* system reference, and the VREF pin from its divider, as in the fixture
* The model's pin draws no current, and the macro's next to none, so the
* divider moves no figure. It stays so that a model that loads the pin shows it.
vsystem system 0 dc {vdd/2}
vreference divider 0 dc {vdd/2}
rreference divider vref 50k
creference vref 0 100n
xmodel in i q vref system phoq_model_loaded

* Keep 1.001 s from 99 ms on. The slowest pole (38 Hz, 4.1 ms) has then
* decayed by more than 20 time constants before the record starts at 100 ms.
.control
tran 1u 1.1 0.099 1u
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata model_tone.txt v(i) v(q)
.endc
.end
