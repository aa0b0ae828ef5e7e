cd /work/main/build/signoff/kokarev.sim.offset/spec/offset/tt_sample_27 && stdbuf -oL ngspice -b /work/main/build/signoff/kokarev.sim.offset/spec/offset/tt_sample_27/run.sp
