* PHOQ bench fixture

* trim pins from the code
.param code=6
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)} bit3={floor(code/8)}
vtrim0 trim0 0 dc {vdd*bit0}
vtrim1 trim1 0 dc {vdd*bit1}
vtrim2 trim2 0 dc {vdd*bit2}
vtrim3 trim3 0 dc {vdd*bit3}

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
rloadi i vref 100k
cloadi i 0 5p
rloadq q vref 100k
cloadq q 0 5p
