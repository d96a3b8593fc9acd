Known wake-up for the measurement tests
* late ends outside its band and idle never enables

vdrv vdrv 0 1.8
ven en 0 pwl(0 0 1.99n 0 2.01n 1.8)
vidle idle 0 0
vpa pa 0 pwl(0 0 2.5n 0 4n 1.1 5n 0.97 6n 1.01)
vlate late 0 pwl(0 0 4n 1.0 19n 1.0 20n 0.9)
vr10 r10 0 1.0

.tran 10p 20n 0 10p

.control
set num_threads=1
run
let vdrv = v(vdrv)
let en = v(en)
let idle = v(idle)
let pa = v(pa)
let late = v(late)
let r10 = v(r10)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata wake.dat vdrv en idle pa late r10
.endc
.end
