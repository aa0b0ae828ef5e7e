* Kokarev bench harness

* supply through the package
rsupply supply vdd 2
rground vss 0 0.2

* static trim code on the pins, each through its driver
.param code=7
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)} bit3={floor(code/8)-2*floor(code/16)}
vtrim0 trim0_drive 0 {vdd*bit0}
vtrim1 trim1_drive 0 {vdd*bit1}
vtrim2 trim2_drive 0 {vdd*bit2}
vtrim3 trim3_drive 0 {vdd*bit3}
rtrim0 trim0_drive trim0 1k
rtrim1 trim1_drive trim1 1k
rtrim2 trim2_drive trim2 1k
rtrim3 trim3_drive trim3 1k

* enable through its driver
renable enable_drive en 1k

* load on the reference
.param cload=5p
cload vref vss {cload}

* Vref expected for the code, for the state check
vexpected expected 0 {0.6*(0.94+0.008*code)}
