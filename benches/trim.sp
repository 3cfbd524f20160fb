PHOQ trimmed bias current into the sense pin
.include spice/phoq.spice
.include benches/fixture.spice

* input at mid-rail, PD released at 2 us
vsource src 0 dc {vdd/2}
vpd pdsrc 0 dc 0 pwl(0 {vdd} 2u {vdd} 2.1u 0)

.control
save i(vsense)
tran 0.2u 100u
meas tran sense avg i(vsense) from=80u to=100u
echo "sense = $&sense"
.endc
.end
