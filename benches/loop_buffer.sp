PHOQ loop gain of the buffer and the reference buffer, active
.include spice/phoq.spice
.include benches/probed_sections.spice
.include benches/loop_fixture.spice

* buffer as follower, both chains active as its load, on VREFI from the
* reference buffer, whose own loop is opened here too: its load is every
* capacitor return and hold switch of both chains, the tie switch and the wire
xbuffer system bnet bamp vbp low vdd vss opamp
vprobeb bnet bamp dc 0 ac 0
iprobeb 0 bnet dc 0 ac 0
xrefamp vref rnet ramp pdb vbp vdd vss refbuf_amplifier
vprober rnet ramp dc 0 ac 0
iprober 0 rnet dc 0 ac 0
xrtie rnet vref pdi pdb vdd vss refbuf_tie
xrwire rnet vss cparasitic c=300f
xbi1 bnet bi1 rnet low high low high vbp vdd vss section_i1
xwellbi1 bnet vss well_i1
xbi2 bi1 bi2 rnet low high low high vbp vdd vss section_i2
xwellbi2 bi1 vss well_i2
xbi3 bi2 bi3 rnet low high low high vbp vdd vss section_i3
xwellbi3 bi2 vss well_i3
xbi4 bi3 bi4 rnet low high low high vbp vdd vss section_i4
xwellbi4 bi3 vss well_i4
xbi5 bi4 bi rnet low high low high vbp vdd vss section_i5
xwellbi5 bi4 vss well_i5
xbq1 bnet bq1 rnet low high low high vbp vdd vss section_q1
xwellbq1 bnet vss well_q1
xbq2 bq1 bq2 rnet low high low high vbp vdd vss section_q2
xwellbq2 bq1 vss well_q2
xbq3 bq2 bq3 rnet low high low high vbp vdd vss section_q3
xwellbq3 bq2 vss well_q3
xbq4 bq3 bq4 rnet low high low high vbp vdd vss section_q4
xwellbq4 bq3 vss well_q4
xbq5 bq4 bq rnet low high low high vbp vdd vss section_q5
xwellbq5 bq4 vss well_q5
rbloadi bi system 100k
cbloadi bi 0 5p
rbloadq bq system 100k
cbloadq bq 0 5p

.control
op
echo "op_sense = $&i(vsense)"
set wr_singlescale
set wr_vecnames
option numdgt=12

* buffer: series voltage, then shunt current
alter vprobeb ac=1
ac dec 40 100 100meg
wrdata loop_buffer_voltage.txt v(bamp) v(bnet)
alter vprobeb ac=0
alter iprobeb ac=1
ac dec 40 100 100meg
wrdata loop_buffer_current.txt v(bnet) i(vprobeb)
alter iprobeb ac=0

* reference buffer: series voltage, then shunt current
alter vprober ac=1
ac dec 40 100 100meg
wrdata loop_refbuf_voltage.txt v(ramp) v(rnet)
alter vprober ac=0
alter iprober ac=1
ac dec 40 100 100meg
wrdata loop_refbuf_current.txt v(rnet) i(vprober)
alter iprober ac=0

.endc
.end
