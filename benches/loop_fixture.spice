* PHOQ loop bench fixture

* trim pins from the code
.include benches/trim_pins.spice

* supply, system reference, sense pin and static control levels
vsupply vdd 0 dc {vdd}
vground vss 0 dc 0
vsystem system 0 dc {vdd/2}
vsense isense 0 dc 1.0
vlow low 0 dc 0
vhigh high 0 dc {vdd}

* VREF pin as in the fixture, 50 kOhm and 100 nF
vreference divider 0 dc {vdd/2}
rreference divider vref 50k
creference vref 0 100n

* bias and its power-down buffers, active
vpd pdsrc 0 dc 0
rpd pdsrc pd 1k
xbias vdd vss pdi pdb trim0 trim1 trim2 trim3 vbp isense bias
xwake vdd vss pd vbp pdi pdb hold holdb settle settleb mute muteb wake

* Every loop is opened at an op-amp output by vprobe (amplifier side minus,
* network side plus) and fed by iprobe into the network side. Each loop is
* swept alone, first through its vprobe and then through its iprobe.

* Every case returns its capacitors to a VREFI of its own reference buffer,
* and its output loads to the system's reference.
