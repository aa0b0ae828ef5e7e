cd /work/main/build/signoff/kokarev.sim.loop/spec/loop/tt_cload_0.1p && stdbuf -oL ngspice -b /work/main/build/signoff/kokarev.sim.loop/spec/loop/tt_cload_0.1p/run.sp
