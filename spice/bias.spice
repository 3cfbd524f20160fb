* PHOQ bias and trim

.subckt bias vdd vss pd pdb trim0 trim1 trim2 trim3 vbp isense

* core mirror
* 2/8 um holds it in strong inversion with little channel-length modulation
xcorep1 vpc vpc vdd vdd sg13_hv_pmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcorep2 vbn vpc vdd vdd sg13_hv_pmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* weak-inversion pair, K = 8
* 44/2 um per finger keeps the diode near gm/ID 27 at 0.43 uA
xcoren1 vbn vbn vss vss sg13_hv_nmos w=44u l=2u ng=1 as=14.96p ad=14.96p ps=88.68u pd=88.68u
xcoren2 cascode vbn degen vss sg13_hv_nmos w=352u l=2u ng=8 as=80.08p ad=66.88p ps=443.6u pd=355u

* Cascode the wide device, so that its drain voltage does not follow the supply.
* 44/1 um stays in weak inversion, which leaves the wide device 0.7 V of drain.
xcorecas vpc vcn cascode vss sg13_hv_nmos w=44u l=1u ng=1 as=14.96p ad=14.96p ps=88.68u pd=88.68u

* degeneration
* 2 x 183 um is about 130 kOhm at typical, which turns the pair's 56 mV into 0.43 uA
xcorer degen vss vss rhigh w=2u l=183u b=0

* unit gate line, fed from the core
xcorep3 vcn vpc vdd vdd sg13_hv_pmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* two units of 2/8 um, near gm/ID 9 for matching
xunitd vbnu vbnu vss vss sg13_hv_nmos w=4u l=8u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
* stacked diode of 4/2 um, which puts the cascode gate line near 1.5 V
xcasgate vcn vcn vbnu vss sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* start-up device and its power-down switch
* x is high until the core runs, then latches low. 1/2 um is enough to pull
* the PMOS gates down, and the latch flips within a microsecond.
xstart vpc x startsw vss sg13_hv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xstartsw startsw pdb vss vss sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* latch holders, 1/20 um so that the running core overpowers them
xlatchpu x y vdd vdd sg13_hv_pmos w=1u l=20u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlatchpd y x vss vss sg13_hv_nmos w=1u l=20u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* copies of the running core, 4/2 um, which flip the latch
xsensex x vbnu vss vss sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xsensey y vpc vdd vdd sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* Tie x towards vdd and y towards vss with 96 fF, so that a supply ramp
* from zero leaves the latch in its start state.
xlatchcx vdd x cap_cmim w=8u l=8u
xlatchcy y vss cap_cmim w=8u l=8u

* Hold the core gates at their off levels during a supply ramp with
* 150 fF, so that only the start-up device can start the core.
xcorecp vdd vpc cap_cmim w=10u l=10u
xcorecn vbn vss cap_cmim w=10u l=10u

* trimmed sink, 16 fixed units plus 1, 2, 4 and 8 switched
* units of 2/8 um as in the unit diode; switches of 1/1 um drop a few mV
xtrimfix sum vbnu vss vss sg13_hv_nmos w=32u l=8u ng=16 as=6.68p ad=6.08p ps=42.68u pd=38.08u
xtrim0 drain0 vbnu vss vss sg13_hv_nmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtrim1 drain1 vbnu vss vss sg13_hv_nmos w=4u l=8u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xtrim2 drain2 vbnu vss vss sg13_hv_nmos w=8u l=8u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xtrim3 drain3 vbnu vss vss sg13_hv_nmos w=16u l=8u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u
xswitch0 sum trim0 drain0 vss sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xswitch1 sum trim1 drain1 vss sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xswitch2 sum trim2 drain2 vss sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xswitch3 sum trim3 drain3 vss sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Cascode the sum, so that the unit drains stay put while vbp follows the supply.
* 20/1 um keeps its gate-source voltage low at the 7 uA of code 15.
xtrimcas vbp vcn sum vss sg13_hv_nmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u

* gate line diode, one op-amp bias unit of 10/2 um
xdiode vbp vbp vdd vdd sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* sense copy and cascode, both 10/2 um like the gate line diode
xsense sensed vbp vdd vdd sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xsensecas isense vcp sensed vdd sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* Bias the cascode from two stacked diodes of 1/2 um at the density of the
* gate line diode, so that the copy drain sits near vbp. Two units sink them.
xcasd1 stack stack vdd vdd sg13_hv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcasd2 vcp vcp stack vdd sg13_hv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcassink vcp vbnu vss vss sg13_hv_nmos w=4u l=8u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

* power-down clamps, 1/1 um
xoffvpc vpc pdb vdd vdd sg13_hv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xoffvbn vbn pd vss vss sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xoffvbnu vbnu pd vss vss sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xoffx x pdb vdd vdd sg13_hv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xoffy y pd vss vss sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* gate line clamp, 4/1 um to pull 138 op-amp bias gates up within a microsecond
xoffvbp vbp pdb vdd vdd sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
.ends bias
