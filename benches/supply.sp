PHOQ supply current in power-down and active
.include spice/phoq.spice
.include benches/fixture.spice

* input at mid-rail, PD released at 200 us
vsource src 0 dc {vdd/2}
vpd pdsrc 0 dc 0 pwl(0 {vdd} 200u {vdd} 200.1u 0)

.control
save i(vsupply)
tran 0.5u 800u
meas tran pd_current avg i(vsupply) from=100u to=200u
meas tran active_current avg i(vsupply) from=700u to=800u
let pd_na = -pd_current*1e9
let active_ua = -active_current*1e6
echo "pd_na = $&pd_na"
echo "active_ua = $&active_ua"
.endc
.end
