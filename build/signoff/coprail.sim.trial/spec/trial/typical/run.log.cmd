cd /work/main/build/signoff/coprail.sim.trial/spec/trial/typical && stdbuf -oL ngspice -b /work/main/build/signoff/coprail.sim.trial/spec/trial/typical/run.sp
