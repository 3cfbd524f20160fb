PHOQ supply rejection of the whole macro
.include spice/phoq.spice
.include benches/fixture.spice

* input at mid-rail through its 10 kOhm, PD low, ripple on the supply
vsource src 0 dc {vdd/2}
vpd pdsrc 0 dc 0
.control
op
echo "op_sense = $&i(vsense)"
echo "op_settle = $&v(xdut.settle)"
echo "op_mute = $&v(xdut.mute)"
echo "op_hold = $&v(xdut.hold)"
set wr_singlescale
set wr_vecnames
option numdgt=12
alter vsupply ac = 1

* VREF steady
ac dec 10 100 1k
wrdata rejection_steady.txt v(i) v(q)

* VREF following VDD through its divider
alter vreference ac = 0.5
ac dec 10 100 1k
wrdata rejection_divider.txt v(i) v(q)
.endc
.end
