* PHOQ two-stage op-amp, class AB output (candidate, not in the macro)

.subckt opamp_classab inp inn out vbp pd pdb vdd vss

* tail, two bias units (10 uA)
xtail1 tail vbp vdd vdd sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xtail2 tail vbp vdd vdd sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* input pair in its own well at the tail node
* gm/ID near 18 at 5 uA keeps the pair out of strong inversion, so GBW follows the bias current
xpair1 diode inn tail tail sg13_hv_pmos w=72u l=2u ng=4 as=19.08p ad=13.68p ps=110.1u pd=73.52u
xpair2 stage1 inp tail tail sg13_hv_pmos w=72u l=2u ng=4 as=19.08p ad=13.68p ps=110.1u pd=73.52u

* Mirror load, 1:1, each side 7.3 uA with its feed
* 12/8 um holds the load deep in strong inversion, which keeps its noise under
* that of the class A op-amp's 12/4 um at 5 uA. Its drain conductance is low
* enough that the 0.17 V between the diode and the output gate costs about 0.1 mV.
xload1 diode diode vss vss sg13_hv_nmos w=12u l=8u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
xload2 stage1 diode vss vss sg13_hv_nmos w=12u l=8u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u

* Feed the PMOS output gate, and the diode side with an identical device. The
* feed current crosses the floating pair and leaves through the mirror output,
* so the balance feed keeps the mirror 1:1 at zero offset. 20/8 um gives 2.3 uA
* with so little drain conductance that the 1.8 V between the two drains costs
* under 0.1 mV.
xfeed pgate vbp vdd vdd sg13_hv_pmos w=20u l=8u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xbalance diode vbp vdd vdd sg13_hv_pmos w=20u l=8u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u

* floating pair between the output gates, 10/2 um at 1.1 uA each
xfloatn pgate ncontrol stage1 vss sg13_hv_nmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xfloatp stage1 pcontrol pgate vdd sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* NMOS stack at 1.1 uA: a floating NMOS replica on one output NMOS finger
xnfeed ncontrol vbp vdd vdd sg13_hv_pmos w=10u l=8u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xnstack2 ncontrol ncontrol nreplica vss sg13_hv_nmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xnstack1 nreplica nreplica vss vss sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* PMOS stack at 1.1 uA: one output PMOS finger under a floating PMOS replica
xpstack1 preplica preplica vdd vdd sg13_hv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xpstack2 pcontrol pcontrol preplica vdd sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xpsink pcontrol nreplica vss vss sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Output pair, fourteen fingers of each stack replica (17 uA quiescent)
* The PMOS runs near weak inversion for gm, and 1 um keeps its gate small for
* the floating pair to drive.
xoutn out stage1 vss vss sg13_hv_nmos w=28u l=2u ng=14 as=5.92p ad=5.32p ps=37.92u pd=33.32u
xoutp out pgate vdd vdd sg13_hv_pmos w=140u l=1u ng=14 as=29.6p ad=26.6p ps=165.9u pd=145.3u

* Miller compensation with nulling resistor
* 54 x 54 um (4.38 pF) keeps each of the twelve Miller capacitors within the
* 4.4 pF that the macro's MIM budget leaves them; rhigh 1 x 2 um sets the zero.
xnull stage1 miller vss rhigh w=1u l=2u b=0
xmiller miller out cap_cmim w=54u l=54u

* power-down clamps, 1/1 um
* The first stage goes to VSS and the output gates to their off rails, so
* that neither output device conducts while the bias is off.
xofftail tail pd vss vss sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xoffdiode diode pd vss vss sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xoffstage1 stage1 pd vss vss sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xoffncontrol ncontrol pd vss vss sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xoffnreplica nreplica pd vss vss sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xoffpgate pgate pdb vdd vdd sg13_hv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xoffpreplica preplica pdb vdd vdd sg13_hv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xoffpcontrol pcontrol pdb vdd vdd sg13_hv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends opamp_classab
