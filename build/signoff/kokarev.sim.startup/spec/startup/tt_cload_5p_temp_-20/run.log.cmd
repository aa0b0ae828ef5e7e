cd /work/main/build/signoff/kokarev.sim.startup/spec/startup/tt_cload_5p_temp_-20 && stdbuf -oL ngspice -b /work/main/build/signoff/kokarev.sim.startup/spec/startup/tt_cload_5p_temp_-20/run.sp
