cd /work/main/build/signoff/kokarev.sim.offset/spec/offset/tt_sample_9 && stdbuf -oL ngspice -b /work/main/build/signoff/kokarev.sim.offset/spec/offset/tt_sample_9/run.sp
