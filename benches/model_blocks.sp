PHOQ sections alone, the op-amp open loop and the reference buffer, for the model
.include spice/opamp.spice
.include spice/refbuf.spice
.include spice/section.spice
.include spice/sections.spice
.include benches/bias_line.spice

* reference and control lines at the active state
* The reference is ideal, because each section is fitted alone. The model
* bench compares the fitted cascade with the macro on the fixture's VREF.
vreference vref 0 dc {vdd/2}
vpd pd 0 dc 0
vpdb pdb 0 dc {vdd}
vhold hold 0 dc 0
vholdb holdb 0 dc {vdd}
vsettle settle 0 dc 0
vsettleb settleb 0 dc {vdd}

* op-amp, a follower at DC and open at AC through the inductor
* Its load is the gain pair of its own section and the one of the next, each
* R1 + R2 to a low-impedance node.
vamplifier ampin 0 dc {vdd/2} ac 0
xamplifier ampin ampinn ampout vbp pd vdd vss opamp
lopen ampout ampinn 1e9
cground ampinn 0 1
xownpair vref ampout ownmid vss section_gain
xnextpair ampout vref nextmid vss section_gain

* reference buffer as built, following the ideal reference, with the wire of VREFI
* A unit AC current into VREFI reads its closed-loop output impedance in ohms.
* No section returns to this VREFI, since each is fitted on the ideal reference.
xreference vref vrefi pd pdb vbp vdd vss refbuf
xwirevrefi vrefi vss cparasitic c=300f
ireference 0 vrefi dc 0 ac 0

* each section alone, driven from an ideal source and loaded by its next stage
vi1 ini1 0 dc {vdd/2} ac 0
xi1 ini1 outi1 vref hold holdb settle settleb vbp vdd vss section_i1
xwelli1 ini1 vss well_i1
xloadi1 outi1 endi1 vref hold holdb settle settleb vbp vdd vss section_i2
xwellloadi1 outi1 vss well_i2
vi2 ini2 0 dc {vdd/2} ac 0
xi2 ini2 outi2 vref hold holdb settle settleb vbp vdd vss section_i2
xwelli2 ini2 vss well_i2
xloadi2 outi2 endi2 vref hold holdb settle settleb vbp vdd vss section_i3
xwellloadi2 outi2 vss well_i3
vi3 ini3 0 dc {vdd/2} ac 0
xi3 ini3 outi3 vref hold holdb settle settleb vbp vdd vss section_i3
xwelli3 ini3 vss well_i3
xloadi3 outi3 endi3 vref hold holdb settle settleb vbp vdd vss section_i4
xwellloadi3 outi3 vss well_i4
vi4 ini4 0 dc {vdd/2} ac 0
xi4 ini4 outi4 vref hold holdb settle settleb vbp vdd vss section_i4
xwelli4 ini4 vss well_i4
xloadi4 outi4 endi4 vref hold holdb settle settleb vbp vdd vss section_i5
xwellloadi4 outi4 vss well_i5
vi5 ini5 0 dc {vdd/2} ac 0
xi5 ini5 outi5 vref hold holdb settle settleb vbp vdd vss section_i5
xwelli5 ini5 vss well_i5
vq1 inq1 0 dc {vdd/2} ac 0
xq1 inq1 outq1 vref hold holdb settle settleb vbp vdd vss section_q1
xwellq1 inq1 vss well_q1
xloadq1 outq1 endq1 vref hold holdb settle settleb vbp vdd vss section_q2
xwellloadq1 outq1 vss well_q2
vq2 inq2 0 dc {vdd/2} ac 0
xq2 inq2 outq2 vref hold holdb settle settleb vbp vdd vss section_q2
xwellq2 inq2 vss well_q2
xloadq2 outq2 endq2 vref hold holdb settle settleb vbp vdd vss section_q3
xwellloadq2 outq2 vss well_q3
vq3 inq3 0 dc {vdd/2} ac 0
xq3 inq3 outq3 vref hold holdb settle settleb vbp vdd vss section_q3
xwellq3 inq3 vss well_q3
xloadq3 outq3 endq3 vref hold holdb settle settleb vbp vdd vss section_q4
xwellloadq3 outq3 vss well_q4
vq4 inq4 0 dc {vdd/2} ac 0
xq4 inq4 outq4 vref hold holdb settle settleb vbp vdd vss section_q4
xwellq4 inq4 vss well_q4
xloadq4 outq4 endq4 vref hold holdb settle settleb vbp vdd vss section_q5
xwellloadq4 outq4 vss well_q5
vq5 inq5 0 dc {vdd/2} ac 0
xq5 inq5 outq5 vref hold holdb settle settleb vbp vdd vss section_q5
xwellq5 inq5 vss well_q5

* last sections, loaded as the macro's outputs with their wires
rloadi outi5 vref 100k
cloadi outi5 0 5p
xwirei outi5 vss cparasitic c=50f
rloadq outq5 vref 100k
cloadq outq5 0 5p
xwireq outq5 vss cparasitic c=50f

.control
op
echo "op_sense = $&i(vsense)"
set wr_singlescale
set wr_vecnames
option numdgt=12

* op-amp open loop, down to well under its dominant pole
alter @vamplifier[acmag] = 1
ac dec 50 0.1 3k
wrdata model_opamp.txt v(ampout)
alter @vamplifier[acmag] = 0

* reference buffer output impedance
alter @ireference[acmag] = 1
ac dec 50 300 3k
wrdata model_reference.txt v(vrefi)
alter @ireference[acmag] = 0

* one section at a time, so that none is disturbed through the shared lines
alter @vi1[acmag] = 1
ac dec 50 300 3k
wrdata model_i1.txt v(outi1)
alter @vi1[acmag] = 0
alter @vi2[acmag] = 1
ac dec 50 300 3k
wrdata model_i2.txt v(outi2)
alter @vi2[acmag] = 0
alter @vi3[acmag] = 1
ac dec 50 300 3k
wrdata model_i3.txt v(outi3)
alter @vi3[acmag] = 0
alter @vi4[acmag] = 1
ac dec 50 300 3k
wrdata model_i4.txt v(outi4)
alter @vi4[acmag] = 0
alter @vi5[acmag] = 1
ac dec 50 300 3k
wrdata model_i5.txt v(outi5)
alter @vi5[acmag] = 0
alter @vq1[acmag] = 1
ac dec 50 300 3k
wrdata model_q1.txt v(outq1)
alter @vq1[acmag] = 0
alter @vq2[acmag] = 1
ac dec 50 300 3k
wrdata model_q2.txt v(outq2)
alter @vq2[acmag] = 0
alter @vq3[acmag] = 1
ac dec 50 300 3k
wrdata model_q3.txt v(outq3)
alter @vq3[acmag] = 0
alter @vq4[acmag] = 1
ac dec 50 300 3k
wrdata model_q4.txt v(outq4)
alter @vq4[acmag] = 0
alter @vq5[acmag] = 1
ac dec 50 300 3k
wrdata model_q5.txt v(outq5)
alter @vq5[acmag] = 0
.endc
.end
