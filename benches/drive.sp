PHOQ op-amp output drive, sourcing and sinking
.include spice/opamp.spice
.include spice/bias.spice
.include benches/trim_pins.spice

* supply, reference and sense pin
vsupply vdd 0 dc {vdd}
vground vss 0 dc 0
vreference vref 0 dc {vdd/2}
vsense isense 0 dc 1.0
vpd pd 0 dc 0
vpdb pdb 0 dc {vdd}

* Keep the bias the first instance, as in the macro and the trim search.
xbias vdd vss pd pdb trim0 trim1 trim2 trim3 vbp isense bias

* gate line load: 132 op-amp bias units and the wire
xunits vdd vbp vdd vdd sg13_hv_pmos w=1320u l=2u ng=132 as=253.8p ad=250.8p ps=1390.76u pd=1370.16u
xwire vbp vss cparasitic c=200f

* followers at the signal peaks, 200 mV above and below VREF
vhigh high vref dc 0.2
vlow low vref dc -0.2
xsource high sourced sourced vbp vdd vss opamp
xsink low sunk sunk vbp vdd vss opamp

* load currents, drawn from one output and pushed into the other
iout sourced vref dc 0
iin vref sunk dc 0

.control
op
echo "op_sense = $&i(vsense)"
set wr_singlescale
set wr_vecnames
option numdgt=12
dc iout 0 80u 0.5u
wrdata drive_source.txt v(sourced)
dc iin 0 80u 0.5u
wrdata drive_sink.txt v(sunk)
.endc
.end
