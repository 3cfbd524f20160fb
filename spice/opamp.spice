* PHOQ two-stage op-amp

.subckt opamp inp inn out vbp pd vdd vss

* tail, two bias units (10 uA)
xtail1 tail vbp vdd vdd sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xtail2 tail vbp vdd vdd sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* input pair in its own well at the tail node
* gm/ID near 18 at 5 uA keeps the pair out of strong inversion, so GBW follows the bias current
xpair1 diode inn tail tail sg13_hv_pmos w=72u l=2u ng=4 as=19.08p ad=13.68p ps=110.1u pd=73.52u
xpair2 stage1 inp tail tail sg13_hv_pmos w=72u l=2u ng=4 as=19.08p ad=13.68p ps=110.1u pd=73.52u

* mirror load
xload1 diode diode vss vss sg13_hv_nmos w=12u l=4u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
xload2 stage1 diode vss vss sg13_hv_nmos w=12u l=4u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u

* Clamp the second-stage gate in power-down, 1/1 um. With the tail and the mirror
* off, the node otherwise keeps its charge from the active frame, and the driver
* goes on sinking current from the pin through the hold switches.
xclamp stage1 pd vss vss sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* second stage, ten load fingers at the load's current density to null the systematic offset
xdriver out stage1 vss vss sg13_hv_nmos w=120u l=4u ng=10 as=26.4p ad=22.8p ps=148.4u pd=123.8u

* second-stage source, ten bias units (50 uA)
* The output must source 30 uA peak at slow_cold, where the trimmed unit
* current falls to about 3.4 uA; eight units gave only 26.5 uA there.
xsource1 out vbp vdd vdd sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xsource2 out vbp vdd vdd sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xsource3 out vbp vdd vdd sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xsource4 out vbp vdd vdd sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xsource5 out vbp vdd vdd sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xsource6 out vbp vdd vdd sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xsource7 out vbp vdd vdd sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xsource8 out vbp vdd vdd sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xsource9 out vbp vdd vdd sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xsource10 out vbp vdd vdd sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* Miller compensation with nulling resistor
* 54 x 54 um (4.38 pF) keeps each of the twelve Miller capacitors within the
* 4.4 pF that the macro's MIM budget leaves them; rhigh 1 x 2 um sets the zero.
xnull stage1 miller vss rhigh w=1u l=2u b=0
xmiller miller out cap_cmim w=54u l=54u
.ends opamp
