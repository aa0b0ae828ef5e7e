cd /work/main/build/signoff/kokarev.sim.offset/spec/offset/tt_sample_6 && stdbuf -oL ngspice -b /work/main/build/signoff/kokarev.sim.offset/spec/offset/tt_sample_6/run.sp
