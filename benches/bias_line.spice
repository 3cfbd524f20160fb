* PHOQ bias block on a loaded gate line
.include spice/bias.spice
.include benches/trim_pins.spice

* supply and sense pin
vsupply vdd 0 dc {vdd}
vground vss 0 dc 0
vsense isense 0 dc 1.0

* Keep the bias the first instance, as in the macro, so that a mismatch sample
* draws the same bias devices in the trim search and in every bench.
xbias vdd vss pd pdb trim0 trim1 trim2 trim3 vbp isense bias

* gate line load: 138 op-amp bias units (twelve in each op-amp, six in the
* reference buffer) and the wire
xunits vdd vbp vdd vdd sg13_hv_pmos w=1380u l=2u ng=138 as=263.7p ad=263.7p ps=1442.8u pd=1442.8u
xwire vbp vss cparasitic c=200f
