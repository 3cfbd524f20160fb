* PHOQ input buffer

.subckt inbuf in vref out mute muteb pd vbp vdd vss

* input switch, closed while active
* Gate overdrive at VREF + 0.2 V on a 3.0 V supply is still 1.1 V per side, so
* 4 um by 1 um keeps the gate under 10 kOhm, far below the op-amp input pole.
xinn inp muteb in vss sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xinp inp mute in vdd sg13_hv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* mute switch to VREF, closed in power-down and during settle
xmuten inp mute vref vss sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmutep inp muteb vref vdd sg13_hv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* unity follower
xamp inp out out vbp pd vdd vss opamp
.ends inbuf
