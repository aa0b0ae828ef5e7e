cd /work/main/build/signoff/kokarev.sim.supply/spec/supply/tt && stdbuf -oL ngspice -b /work/main/build/signoff/kokarev.sim.supply/spec/supply/tt/run.sp
