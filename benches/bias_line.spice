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

* gate line load: 137 op-amp bias units (twelve in each op-amp, five in the
* reference buffer) and the wire
xunits vdd vbp vdd vdd sg13_hv_pmos w=1370u l=2u ng=137 as=261.8p ad=261.8p ps=1432.36u pd=1432.36u
xwire vbp vss cparasitic c=200f
