cd /work/main/build/signoff/kokarev.sim.offset/spec/offset/tt_sample_30 && stdbuf -oL ngspice -b /work/main/build/signoff/kokarev.sim.offset/spec/offset/tt_sample_30/run.sp
