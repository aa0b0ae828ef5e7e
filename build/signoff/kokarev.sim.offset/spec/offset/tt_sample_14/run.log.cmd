cd /work/main/build/signoff/kokarev.sim.offset/spec/offset/tt_sample_14 && stdbuf -oL ngspice -b /work/main/build/signoff/kokarev.sim.offset/spec/offset/tt_sample_14/run.sp
