* PHOQ top level
.include spice/inbuf.spice
.include spice/refbuf.spice
.include spice/section.spice
.include spice/sections.spice

.subckt phoq vdd vss vref in i q pd trim0 trim1 trim2 trim3 isense

* control and bias
* The bias stays the first instance, so that the trim search, which runs the
* bias block alone, draws the same mismatch for it as the whole macro does.
xbias vdd vss pdi pdb trim0 trim1 trim2 trim3 vbp isense bias
xwake vdd vss pd vbp pdi pdb hold holdb settle settleb mute muteb wake

* input buffer
xbuf in vref buf mute muteb hold vbp vdd vss inbuf

* reference buffer, the return of every pole capacitor and hold switch
xrefbuf vref vrefi pdi pdb vbp vdd vss refbuf

* I chain, lowest pole first, each section with the junction of its pole well on
* its input, which extraction leaves out
xi1 buf i1 vrefi hold holdb settle settleb vbp vdd vss section_i1
xwelli1 buf vss well_i1
xi2 i1 i2 vrefi hold holdb settle settleb vbp vdd vss section_i2
xwelli2 i1 vss well_i2
xi3 i2 i3 vrefi hold holdb settle settleb vbp vdd vss section_i3
xwelli3 i2 vss well_i3
xi4 i3 i4 vrefi hold holdb settle settleb vbp vdd vss section_i4
xwelli4 i3 vss well_i4
xi5 i4 i vrefi hold holdb settle settleb vbp vdd vss section_i5
xwelli5 i4 vss well_i5

* Q chain, holds the lowest pole
xq1 buf q1 vrefi hold holdb settle settleb vbp vdd vss section_q1
xwellq1 buf vss well_q1
xq2 q1 q2 vrefi hold holdb settle settleb vbp vdd vss section_q2
xwellq2 q1 vss well_q2
xq3 q2 q3 vrefi hold holdb settle settleb vbp vdd vss section_q3
xwellq3 q2 vss well_q3
xq4 q3 q4 vrefi hold holdb settle settleb vbp vdd vss section_q4
xwellq4 q3 vss well_q4
xq5 q4 q vrefi hold holdb settle settleb vbp vdd vss section_q5
xwellq5 q4 vss well_q5

* estimated wire loads
* The gate line and the control lines run past all twelve amplifiers, about
* 2.5 mm of Metal2 at 0.08 fF/um each, and VREFI, which carries the capacitor
* returns, runs wider beside them. The buffer output spans both chains, and
* the pin reaches only the two buffers.
xwvbp vbp vss cparasitic c=200f
xwhold hold vss cparasitic c=200f
xwholdb holdb vss cparasitic c=200f
xwsettle settle vss cparasitic c=200f
xwsettleb settleb vss cparasitic c=200f
xwvref vref vss cparasitic c=50f
xwpd pd vss cparasitic c=50f
xwvrefi vrefi vss cparasitic c=300f
xwbuf buf vss cparasitic c=100f
xwin in vss cparasitic c=50f
xwi i vss cparasitic c=50f
xwq q vss cparasitic c=50f
.ends phoq
