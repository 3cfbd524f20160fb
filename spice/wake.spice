* PHOQ wake-up control

.subckt wake vdd vss pd vbp pdi pdb hold holdb settle settleb mute muteb

* PD buffers for the bias
* Logic devices are 1 um long throughout, so that each off device in
* power-down meets the 1 um rule. PMOS are twice the NMOS width.
xpdbp pdb pd vdd vdd sg13_hv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpdbn pdb pd vss vss sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpdip pdi pdb vdd vdd sg13_hv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpdin pdi pdb vss vss sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* hold drivers of 6/1 and 3/1 um, each into ten switch gates, and HOLD into
* eleven op-amp clamps too, with the wire (about 0.7 pF)
xholdp hold pdb vdd vdd sg13_hv_pmos w=6u l=1u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xholdn hold pdb vss vss sg13_hv_nmos w=3u l=1u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xholdbp holdb pdi vdd vdd sg13_hv_pmos w=6u l=1u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xholdbn holdb pdi vss vss sg13_hv_nmos w=3u l=1u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

* settle timer
* 1/10 um is about 1/50 of a bias unit (0.1 uA at typical), and 64 x 64 um
* of MIM (6.1 pF) sets about 110 us. The 2/1 um reset empties it well within
* a microsecond.
xtimer ramp vbp vdd vdd sg13_hv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xtimecap ramp vss cap_cmim w=64u l=64u
xreset ramp pdi vss vss sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Schmitt trigger on the ramp
* Devices of 2 and 4 um length limit the crossbar current while the ramp
* passes the thresholds.
xschn1 lower ramp vss vss sg13_hv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xschn2 running ramp lower vss sg13_hv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xschn3 vdd running lower vss sg13_hv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xschp1 upper ramp vdd vdd sg13_hv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xschp2 running ramp upper vdd sg13_hv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xschp3 vss running upper vdd sg13_hv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* Slow the regenerative edge with 54 fF. Without it the transient stopped
* with a time step too small at the end of the window at fast_hot.
xschcap running vss cap_cmim w=6u l=6u

* expiry flag
xdonep done running vdd vdd sg13_hv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdonen done running vss vss sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* settle = not pd and not done, with 6/1 and 3/1 um output drivers
xsetp1 setstack pdi vdd vdd sg13_hv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsetp2 setnor done setstack vdd sg13_hv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsetn1 setnor pdi vss vss sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsetn2 setnor done vss vss sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsetbp settleb setnor vdd vdd sg13_hv_pmos w=6u l=1u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xsetbn settleb setnor vss vss sg13_hv_nmos w=3u l=1u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xsettlep settle settleb vdd vdd sg13_hv_pmos w=6u l=1u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xsettlen settle settleb vss vss sg13_hv_nmos w=3u l=1u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

* muteb = not pd and done, minimum drivers for one transmission gate
xmutep1 mutestack pdi vdd vdd sg13_hv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmutep2 mutenor running mutestack vdd sg13_hv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmuten1 mutenor pdi vss vss sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmuten2 mutenor running vss vss sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmuteap mute mutenor vdd vdd sg13_hv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmutean mute mutenor vss vss sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmutebp muteb mute vdd vdd sg13_hv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmutebn muteb mute vss vss sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends wake
