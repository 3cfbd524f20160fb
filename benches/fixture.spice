* PHOQ bench fixture

* trim pins from the code
.include benches/trim_pins.spice

* supply, system reference and sense pin
vsupply vdd 0 dc {vdd}
vground vss 0 dc 0
vsystem system 0 dc {vdd/2}
vsense isense 0 dc 1.0

* VREF pin from a 100 kOhm divider of the system, decoupled by 100 nF
* The capacitor joins the pin directly. Any series resistance, with the pin's
* wiring, is a pole of a few femtoseconds that stalls the time step at the
* switching edges.
vreference divider 0 dc {vdd/2}
rreference divider vref 50k
creference vref 0 100n

* source impedance of the input and of the PD driver
rsource src in 10k
rpd pdsrc pd 1k

xdut vdd vss vref in i q pd trim0 trim1 trim2 trim3 isense phoq

* output loads, returned to the system's reference, not to the pin
* Setting loads_to_vss=1 returns both 100 kOhm loads to VSS, which puts 16.5 uA
* of DC load on each output at 3.3 V. The last .param wins, so a corner's
* value must follow this file in the deck.
.param loads_to_vss=0
.if (loads_to_vss == 1)
rloadi i vss 100k
cloadi i 0 5p
rloadq q vss 100k
cloadq q 0 5p
.else
rloadi i system 100k
cloadi i 0 5p
rloadq q system 100k
cloadq q 0 5p
.endif
