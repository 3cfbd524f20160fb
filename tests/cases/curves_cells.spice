* The cells of bench sideband
* section_i1, extracted by Magic
.subckt section_i1 in out vref hold holdb settle settleb vbp vdd vss
.ends section_i1
* opamp
* bias
* wake
