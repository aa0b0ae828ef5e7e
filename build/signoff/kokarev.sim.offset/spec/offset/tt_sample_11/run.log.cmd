cd /work/main/build/signoff/kokarev.sim.offset/spec/offset/tt_sample_11 && stdbuf -oL ngspice -b /work/main/build/signoff/kokarev.sim.offset/spec/offset/tt_sample_11/run.sp
