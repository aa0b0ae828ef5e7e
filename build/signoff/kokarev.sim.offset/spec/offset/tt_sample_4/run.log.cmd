cd /work/main/build/signoff/kokarev.sim.offset/spec/offset/tt_sample_4 && stdbuf -oL ngspice -b /work/main/build/signoff/kokarev.sim.offset/spec/offset/tt_sample_4/run.sp
