cd /work/main/build/signoff/mode_ladder.sim.switching/spec/switching/tt && stdbuf -oL ngspice -b /work/main/build/signoff/mode_ladder.sim.switching/spec/switching/tt/run.sp
