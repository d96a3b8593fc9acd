Known branch skew for the measurement tests
* pa_b also settles 10 mV low, so each output needs its own 50% level

vdrv vdrv 0 1.8
vclk clk 0 pulse(0 1.8 4.99n 20p 20p 4.98n 10n)
vw1 w1 0 pwl(0 0 9.99n 0 10.01n 1.8 19.99n 1.8 20.01n 0 29.99n 0 30.01n 1.8 39.99n 1.8 40.01n 0)
vw0 w0 0 pwl(0 0 9.99n 0 10.01n 1.8 29.99n 1.8 30.01n 0)

vpaa pa_a 0 pwl(0 0.6 15.3n 0.6 15.7n 1.8 25.3n 1.8 25.7n 1.0 35.3n 1.0 35.7n 1.4 45.3n 1.4 45.7n 0.6)
vpab pa_b 0 pwl(0 0.59 15.32n 0.59 15.72n 1.79 25.295n 1.79 25.695n 0.99 35.31n 0.99 35.71n 1.39 45.265n 1.39 45.665n 0.59)

.tran 10p 56n 0 10p

.control
set num_threads=1
run
let clk = v(clk)
let vdrv = v(vdrv)
let pa_a = v(pa_a)
let pa_b = v(pa_b)
let a_w1 = v(w1)
let a_w0 = v(w0)
let b_w1 = v(w1)
let b_w0 = v(w0)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata skew.dat clk vdrv pa_a pa_b a_w1 a_w0 b_w1 b_w0
.endc
.end
