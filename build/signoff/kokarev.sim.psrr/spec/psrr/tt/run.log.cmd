cd /work/main/build/signoff/kokarev.sim.psrr/spec/psrr/tt && stdbuf -oL ngspice -b /work/main/build/signoff/kokarev.sim.psrr/spec/psrr/tt/run.sp
