* Kokarev bench harness

* supply through the package
rsupply supply vdd 2
rground vss 0 0.2

* trim pins, each through its driver
.param code=7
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
