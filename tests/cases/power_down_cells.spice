* Leaf cells of a macro bench, section_i1 drawn
.subckt opamp inp inn out vbp vdd vss
xtail1 tail vbp vdd vdd sg13_hv_pmos w=10u l=2u ng=1
xpair1 diode inn tail tail sg13_hv_pmos w=72u l=2u ng=4
xpair2 stage1 inp tail tail sg13_hv_pmos w=72u l=2u ng=4
xload1 diode diode vss vss sg13_hv_nmos w=12u l=4u ng=1
xload2 stage1 diode vss vss sg13_hv_nmos w=12u l=4u ng=1
xdriver out stage1 vss vss sg13_hv_nmos w=120u l=4u ng=10
.ends opamp
.subckt bias vdd vss pd pdb trim0 trim1 trim2 trim3 vbp isense
r1 vbp vss 1meg
.ends bias
.subckt wake vdd vss pd vbp pdi pdb hold holdb settle settleb mute muteb
r1 pd pdi 1k
.ends wake
* section_i1, extracted
.subckt section_i1 in out vref hold holdb settle settleb vbp vdd vss
X1 xamp_stage1 cap xamp_tail xamp_tail sg13_hv_pmos ad=3.42p pd=18.38u
+ as=6.12p ps=36.68u w=18u l=2u
X2 xamp_diode inn xamp_tail xamp_tail sg13_hv_pmos w=18u l=2u
X3 xamp_diode xamp_diode vss vss sg13_hv_nmos w=12u l=4u
X4 out xamp_stage1 vss vss sg13_hv_nmos w=12u l=4u
C1 xamp_tail vss 12f
.ends section_i1
