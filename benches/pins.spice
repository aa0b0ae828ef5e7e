* Kokarev static trim code

* code on the pin drivers, straight binary
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)} bit3={floor(code/8)-2*floor(code/16)}
vtrim0 trim0_drive 0 {vdd*bit0}
vtrim1 trim1_drive 0 {vdd*bit1}
vtrim2 trim2_drive 0 {vdd*bit2}
vtrim3 trim3_drive 0 {vdd*bit3}
