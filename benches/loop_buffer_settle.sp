PHOQ loop gain of the buffer and the reference buffer in settle mode
.include spice/phoq.spice
.include benches/probed_sections.spice
.include benches/loop_fixture.spice

* buffer as follower, both chains in settle mode, so it drives the two
* first capacitors through their settle switches, and the reference buffer
* opened as above, each capacitor return seeing its settle switch and the
* stage before it
xsbuffer system snet samp vbp low vdd vss opamp
vprobes snet samp dc 0 ac 0
iprobes 0 snet dc 0 ac 0
xurefamp vref unet uamp pdb vbp vdd vss refbuf_amplifier
vprobeu unet uamp dc 0 ac 0
iprobeu 0 unet dc 0 ac 0
xutie unet vref pdi pdb vdd vss refbuf_tie
xuwire unet vss cparasitic c=300f
xsi1 snet si1 unet low high high low vbp vdd vss section_i1
xwellsi1 snet vss well_i1
xsi2 si1 si2 unet low high high low vbp vdd vss section_i2
xwellsi2 si1 vss well_i2
xsi3 si2 si3 unet low high high low vbp vdd vss section_i3
xwellsi3 si2 vss well_i3
xsi4 si3 si4 unet low high high low vbp vdd vss section_i4
xwellsi4 si3 vss well_i4
xsi5 si4 si unet low high high low vbp vdd vss section_i5
xwellsi5 si4 vss well_i5
xsq1 snet sq1 unet low high high low vbp vdd vss section_q1
xwellsq1 snet vss well_q1
xsq2 sq1 sq2 unet low high high low vbp vdd vss section_q2
xwellsq2 sq1 vss well_q2
xsq3 sq2 sq3 unet low high high low vbp vdd vss section_q3
xwellsq3 sq2 vss well_q3
xsq4 sq3 sq4 unet low high high low vbp vdd vss section_q4
xwellsq4 sq3 vss well_q4
xsq5 sq4 sq unet low high high low vbp vdd vss section_q5
xwellsq5 sq4 vss well_q5
rsloadi si system 100k
csloadi si 0 5p
rsloadq sq system 100k
csloadq sq 0 5p

.control
op
echo "op_sense = $&i(vsense)"
set wr_singlescale
set wr_vecnames
option numdgt=12

* buffer settle: series voltage, then shunt current
alter vprobes ac=1
ac dec 40 100 100meg
wrdata loop_buffer_settle_voltage.txt v(samp) v(snet)
alter vprobes ac=0
alter iprobes ac=1
ac dec 40 100 100meg
wrdata loop_buffer_settle_current.txt v(snet) i(vprobes)
alter iprobes ac=0

* reference buffer settle: series voltage, then shunt current
alter vprobeu ac=1
ac dec 40 100 100meg
wrdata loop_refbuf_settle_voltage.txt v(uamp) v(unet)
alter vprobeu ac=0
alter iprobeu ac=1
ac dec 40 100 100meg
wrdata loop_refbuf_settle_current.txt v(unet) i(vprobeu)
alter iprobeu ac=0

.endc
.end
