* PHOQ trim pins from the code

.param code=7
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)} bit3={floor(code/8)}
vtrim0 trim0 0 dc {vdd*bit0}
vtrim1 trim1 0 dc {vdd*bit1}
vtrim2 trim2 0 dc {vdd*bit2}
vtrim3 trim3 0 dc {vdd*bit3}
