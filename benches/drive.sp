PHOQ op-amp output drive, sourcing and sinking
.include spice/opamp.spice
.include benches/bias_line.spice

* Ideal reference and power-down: the followers run alone, with no pole network.
vreference vref 0 dc {vdd/2}
vpd pd 0 dc 0
vpdb pdb 0 dc {vdd}

* followers at the signal peaks, 200 mV above and below VREF
vhigh high vref dc 0.2
vlow low vref dc -0.2
xsource high sourced sourced vbp pd vdd vss opamp
xsink low sunk sunk vbp pd vdd vss opamp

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
