cd /work/main/build/signoff/kokarev.sim.offset/spec/offset/tt_sample_19 && stdbuf -oL ngspice -b /work/main/build/signoff/kokarev.sim.offset/spec/offset/tt_sample_19/run.sp
