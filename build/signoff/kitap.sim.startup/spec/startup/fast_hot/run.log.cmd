cd /work/main/build/signoff/kitap.sim.startup/spec/startup/fast_hot && stdbuf -oL ngspice -b /work/main/build/signoff/kitap.sim.startup/spec/startup/fast_hot/run.sp
