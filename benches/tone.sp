PHOQ 1 kHz tone through power-down release
.include spice/phoq.spice
.include benches/fixture.spice

* tone already running when PD falls at 100 us
vsource src 0 dc {vdd/2} sin({vdd/2} 0.2 1k 0 0 0)
vpd pdsrc 0 dc 0 pwl(0 {vdd} 100u {vdd} 100.1u 0)

.control
save v(i) v(q)
tran 1u 16.01m 0 1u
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata tone.txt v(i) v(q)
.endc
.end
