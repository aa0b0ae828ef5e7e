cd /work/main/build/signoff/kokarev.sim.array/spec/array/tt && stdbuf -oL ngspice -b /work/main/build/signoff/kokarev.sim.array/spec/array/tt/run.sp
