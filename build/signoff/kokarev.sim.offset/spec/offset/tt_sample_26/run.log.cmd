cd /work/main/build/signoff/kokarev.sim.offset/spec/offset/tt_sample_26 && stdbuf -oL ngspice -b /work/main/build/signoff/kokarev.sim.offset/spec/offset/tt_sample_26/run.sp
