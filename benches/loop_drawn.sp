PHOQ loop gain of the drawn section
.include spice/phoq.spice
.include benches/probed_sections.spice
* the drawn section with its feedback pair's output end brought out on fb,
* written by phoq/bench.py from the extracted netlist
.include probed_drawn_i1.spice
.include benches/loop_fixture.spice

* drawn section i1, opened at the output end of its R2 units, loaded by i2 to i5
vddrive din 0 dc {vdd/2}
xdrefbuf vref dvrefi pdi pdb vbp vdd vss refbuf
xdrawn din dout dvrefi low high low high vbp vdd vss dnet probed_drawn_i1
xwelldrawn din vss well_i1
vprobed dnet dout dc 0 ac 0
iprobed 0 dnet dc 0 ac 0
xdi2 dout di2 dvrefi low high low high vbp vdd vss section_i2
xwelldi2 dout vss well_i2
xdi3 di2 di3 dvrefi low high low high vbp vdd vss section_i3
xwelldi3 di2 vss well_i3
xdi4 di3 di4 dvrefi low high low high vbp vdd vss section_i4
xwelldi4 di3 vss well_i4
xdi5 di4 di dvrefi low high low high vbp vdd vss section_i5
xwelldi5 di4 vss well_i5
rdload di system 100k
cdload di 0 5p

.control
op
echo "op_sense = $&i(vsense)"
set wr_singlescale
set wr_vecnames
option numdgt=12

* drawn: series voltage, then shunt current
alter vprobed ac=1
ac dec 40 100 100meg
wrdata loop_drawn_voltage.txt v(dout) v(dnet) v(xdrawn.inn)
alter vprobed ac=0
alter iprobed ac=1
ac dec 40 100 100meg
wrdata loop_drawn_current.txt v(dnet) i(vprobed)
alter iprobed ac=0

.endc
.end
