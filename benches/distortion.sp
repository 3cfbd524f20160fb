PHOQ distortion of the whole macro, active from the start
.include spice/phoq.spice
.include benches/fixture.spice

* tone through its 10 kOhm, PD low throughout
.param level=0.2 tone=1k
vsource src 0 dc {vdd/2} sin({vdd/2} {level} {tone} 0 0 0)
vpd pdsrc 0 dc 0

.control
op
echo "op_sense = $&i(vsense)"
echo "op_settle = $&v(xdut.settle)"
echo "op_mute = $&v(xdut.mute)"
echo "op_hold = $&v(xdut.hold)"
.endc
.end
