PHOQ 1 kHz tone through power-down release
.include spice/phoq.spice
.include benches/fixture.spice

* tone already running when PD falls at 100 us
.param release=100u
vsource src 0 dc {vdd/2} sin({vdd/2} 0.2 1k 0 0 0)
vpd pdsrc 0 dc 0 pwl(0 {vdd} {release} {vdd} {release+100n} 0)
.csparam midrail={vdd/2}

.control
save v(i) v(q) v(xdut.mute)
tran 1u 16.01m 0 1u
meas tran reconnect when v(xdut.mute)=$&midrail fall=last
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata tone.txt v(i) v(q)
echo "release_s = 100e-6"
echo "reconnect_s = $&reconnect"
.endc
.end
