cd /work/main/build/signoff/kokarev.sim.startup/spec/startup/tt_cload_0.1p_temp_105 && stdbuf -oL ngspice -b /work/main/build/signoff/kokarev.sim.startup/spec/startup/tt_cload_0.1p_temp_105/run.sp
