* PHOQ reference buffer

.subckt refbuf_amplifier inp inn out enable vbp vdd vss

* enable inverter, 1 um long so that it blocks in power-down
xinvertp disable enable vdd vdd sg13_hv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xinvertn disable enable vss vss sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Feed the bias gates from the gate line through a 1/1 um switch, and clamp
* them to VDD when disabled. A clamp on the shared line itself would stop every
* op-amp of the macro whenever this buffer alone is disabled.
xgatepass gate disable vbp vdd sg13_hv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xgateclamp gate enable vdd vdd sg13_hv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* tail, two bias units (10 uA) as in the op-amp, so the pair keeps its gm
xtail1 tail gate vdd vdd sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xtail2 tail gate vdd vdd sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* input pair in its own well at the tail node, as in the op-amp
xpair1 diode inn tail tail sg13_hv_pmos w=72u l=2u ng=4 as=19.08p ad=13.68p ps=110.1u pd=73.52u
xpair2 stage1 inp tail tail sg13_hv_pmos w=72u l=2u ng=4 as=19.08p ad=13.68p ps=110.1u pd=73.52u

* mirror load
xload1 diode diode vss vss sg13_hv_nmos w=12u l=4u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
xload2 stage1 diode vss vss sg13_hv_nmos w=12u l=4u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u

* second-stage gate clamp, 1/1 um
xstageclamp stage1 disable vss vss sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* second stage, four fingers of the load's 12/4 um at its current density,
* for a null systematic offset
xdriver out stage1 vss vss sg13_hv_nmos w=48u l=4u ng=4 as=11.52p ad=11.52p ps=64.92u pd=64.92u

* second-stage source, four bias units (20 uA)
* The load is the capacitor returns alone, a few uA of signal current. Near
* the crossover it is about 4 pF when active, but in settle mode the ten settle
* switches put about 3 kOhm on VREFI behind the pole capacitors. With three
* units the settle-mode loop had 56.5 degrees at ff, 3.6 V and -40 C; four
* give 62 degrees or more at the three corners.
xsource1 out gate vdd vdd sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xsource2 out gate vdd vdd sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xsource3 out gate vdd vdd sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xsource4 out gate vdd vdd sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* Miller compensation with nulling resistor
* 54 x 54 um (4.38 pF) stays under the 4.4 pF that each of the twelve Miller
* capacitors may take of the macro's MIM.
* The zero must sit near the output pole in both loads, active and settle,
* at every corner. rppd spreads 0.91 to 1.09 times over the corners; with
* rhigh's 0.65 to 1.45 times every length tried left one corner under 60
* degrees. 0.5 x 48 um is about 24 kOhm.
xnull stage1 miller vss rppd w=0.5u l=48u b=0
xmiller miller out cap_cmim w=54u l=54u
.ends refbuf_amplifier

* Tie switch, closed in power-down, so that the hold switches keep every
* capacitor at the pin. It carries no DC current, so the mute switch's sizes do.
.subckt refbuf_tie vrefi vref pd pdb vdd vss
xtien vrefi pd vref vss sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xtiep vrefi pdb vref vdd sg13_hv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
.ends refbuf_tie

.subckt refbuf vref vrefi pd pdb vbp vdd vss

* unity follower of the pin, enabled while active
xamp vref vrefi vrefi pdb vbp vdd vss refbuf_amplifier

* tie to the pin in power-down
xtie vrefi vref pd pdb vdd vss refbuf_tie
.ends refbuf
