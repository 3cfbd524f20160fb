PHOQ sideband suppression from the AC of the whole macro
.include spice/phoq.spice
.include benches/fixture.spice

* input at mid-rail with the AC drive, PD low
vsource src 0 dc {vdd/2} ac 1
vpd pdsrc 0 dc 0

.control
op
echo "op_sense = $&i(vsense)"
echo "op_settle = $&v(xdut.settle)"
echo "op_mute = $&v(xdut.mute)"
echo "op_hold = $&v(xdut.hold)"

* sweep the band, both edges included
ac dec 50 300 3k
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata ac.txt v(i) v(q)
.endc
.end
