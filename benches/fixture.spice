* PHOQ bench fixture

* trim pins from the code
.include benches/trim_pins.spice

* supply, system reference and sense pin
vsupply vdd 0 dc {vdd}
vground vss 0 dc 0
vsystem system 0 dc {vdd/2}
vsense isense 0 dc 1.0

* VREF pin from a 100 kOhm divider of the system, decoupled by 100 nF with
* its series resistance. The pin's 1 pF pad is left out: behind the 0.1 Ohm it
* is a pole near 1.6 THz, which made the time step stall at VREF at fast edges,
* and the 100 nF holds the pin at every frequency of interest.
vreference divider 0 dc {vdd/2}
rreference divider vref 50k
rdecoupling vref decoupling 0.1
creference decoupling 0 100n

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
