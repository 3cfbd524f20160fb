PHOQ output noise of the whole macro
.include spice/phoq.spice
.include benches/fixture.spice

* input at mid-rail through its 10 kOhm, PD low
vsource src 0 dc {vdd/2} ac 1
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

* noise at I, then at Q, over the band
noise v(i) vsource dec 50 300 3k
setplot noise1
wrdata noise_i.txt onoise_spectrum
setplot noise2
echo "total_i = $&onoise_total"
noise v(q) vsource dec 50 300 3k
setplot noise3
wrdata noise_q.txt onoise_spectrum
setplot noise4
echo "total_q = $&onoise_total"
.endc
.end
