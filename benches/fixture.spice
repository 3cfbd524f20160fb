* PHOQ bench fixture

* trim pins from the code
.include benches/trim_pins.spice

* supply, reference and sense pin
vsupply vdd 0 dc {vdd}
vground vss 0 dc 0
vreference vref 0 dc {vdd/2}
vsense isense 0 dc 1.0

* source impedance of the input and of the PD driver
rsource src in 10k
rpd pdsrc pd 1k

xdut vdd vss vref in i q pd trim0 trim1 trim2 trim3 isense phoq

* output loads
* Setting loads_to_vss=1 returns both 100 kOhm loads to VSS, which puts 16.5 uA
* of DC load on each output at 3.3 V. The default keeps them on VREF. The last
* .param wins, so a corner's value must follow this file in the deck.
.param loads_to_vss=0
.if (loads_to_vss == 1)
rloadi i vss 100k
cloadi i 0 5p
rloadq q vss 100k
cloadq q 0 5p
.else
rloadi i vref 100k
cloadi i 0 5p
rloadq q vref 100k
cloadq q 0 5p
.endif
