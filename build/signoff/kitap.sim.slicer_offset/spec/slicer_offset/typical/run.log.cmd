cd /work/main/build/signoff/kitap.sim.slicer_offset/spec/slicer_offset/typical && stdbuf -oL ngspice -b /work/main/build/signoff/kitap.sim.slicer_offset/spec/slicer_offset/typical/run.sp
