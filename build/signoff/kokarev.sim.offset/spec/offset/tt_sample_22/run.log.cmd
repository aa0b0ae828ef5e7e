cd /work/main/build/signoff/kokarev.sim.offset/spec/offset/tt_sample_22 && stdbuf -oL ngspice -b /work/main/build/signoff/kokarev.sim.offset/spec/offset/tt_sample_22/run.sp
