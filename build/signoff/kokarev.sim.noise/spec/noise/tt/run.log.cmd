cd /work/main/build/signoff/kokarev.sim.noise/spec/noise/tt && stdbuf -oL ngspice -b /work/main/build/signoff/kokarev.sim.noise/spec/noise/tt/run.sp
