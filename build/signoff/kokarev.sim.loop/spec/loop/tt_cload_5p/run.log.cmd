cd /work/main/build/signoff/kokarev.sim.loop/spec/loop/tt_cload_5p && stdbuf -oL ngspice -b /work/main/build/signoff/kokarev.sim.loop/spec/loop/tt_cload_5p/run.sp
