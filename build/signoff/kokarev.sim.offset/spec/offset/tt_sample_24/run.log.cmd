cd /work/main/build/signoff/kokarev.sim.offset/spec/offset/tt_sample_24 && stdbuf -oL ngspice -b /work/main/build/signoff/kokarev.sim.offset/spec/offset/tt_sample_24/run.sp
