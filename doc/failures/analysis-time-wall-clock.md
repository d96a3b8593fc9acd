# ngspice's analysis time is wall-clock time

The trim bench printed where its time went as ngspice's analysis time of each part, and
"set-up and the rest" as its CPU time less the sum. In the CI run of the unified model,
with the tests and every other bench beside the trim samples, that rest came out
negative: tt sample 1 read 289.1 s of test mode and 196.1 s of skew at mid codes against
300.0 s of CPU, a rest of -185.2 s. `.ci/run` also called the ngspice figure of each
deck "ngspice user time".

Run alone, the same small RC deck read a total analysis time of 1.58 s against 1.59 s of
user and system CPU and 1.61 s of wall time; pinned to one core beside a busy loop, it
read 3.05 s against 1.21 s of CPU and 3.06 s of wall time. So this ngspice counts its
analysis time on the wall clock, and on a loaded machine it runs over the CPU time.

The trim bench now prints the parts as ngspice's wall-clock analysis time and no longer
takes them from its CPU time. `cpu_s` of every command bench is still the user and
system CPU of its sessions from `/usr/bin/time`. `.ci/run` names the deck figures as
ngspice's wall-clock analysis time, which runs high while other runs load the machine.
Bench times in the README and the datasheet say which of the two each figure is.
