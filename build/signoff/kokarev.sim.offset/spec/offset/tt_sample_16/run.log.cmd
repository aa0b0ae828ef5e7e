cd /work/main/build/signoff/kokarev.sim.offset/spec/offset/tt_sample_16 && stdbuf -oL ngspice -b /work/main/build/signoff/kokarev.sim.offset/spec/offset/tt_sample_16/run.sp
