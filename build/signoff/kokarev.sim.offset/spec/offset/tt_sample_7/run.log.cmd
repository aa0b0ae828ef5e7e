cd /work/main/build/signoff/kokarev.sim.offset/spec/offset/tt_sample_7 && stdbuf -oL ngspice -b /work/main/build/signoff/kokarev.sim.offset/spec/offset/tt_sample_7/run.sp
