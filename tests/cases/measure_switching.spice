Known switching waveforms for the measurement tests
* cell a runs 0 3 0 2 1, cell b 0 3 3 0 1; edges cross vdrv/2 at 5, 15, 25, 35, 45 and 55 ns
* currents are written as volts, 1 V standing for 1 A

vdrv vdrv 0 1.8
vclk clk 0 pulse(0 1.8 4.99n 20p 20p 4.98n 10n)
vzero zero 0 0

* ideal levels
vr18 r18 0 1.8
vr14 r14 0 1.4
vr10 r10 0 1.0
vr06 r06 0 0.6

* cell a: words change mid-cycle
vaw1 a_w1 0 pwl(0 0 9.99n 0 10.01n 1.8 19.99n 1.8 20.01n 0 29.99n 0 30.01n 1.8 39.99n 1.8 40.01n 0)
vaw0 a_w0 0 pwl(0 0 9.99n 0 10.01n 1.8 19.99n 1.8 20.01n 0 39.99n 0 40.01n 1.8)

* cell b: words change 0.2 ns after the edge before the one that loads them
vbw1 b_w1 0 pwl(0 0 5.19n 0 5.21n 1.8 25.19n 1.8 25.21n 0 45.19n 0 45.21n 1.8)
vbw0 b_w0 0 pwl(0 0 5.19n 0 5.21n 1.8 25.19n 1.8 25.21n 0 35.19n 0 35.21n 1.8 45.19n 1.8 45.21n 0)

* outputs
vpaa pa_a 0 pwl(0 0.6 15.2n 0.6 16.2n 1.78 25.2n 1.78 27.2n 0.54 28.2n 0.63 35.2n 0.63 35.7n 1.4 45.2n 1.4 45.7n 0.95 46.2n 1.0 54.5n 1.0 55n 1.05)
vpab pa_b 0 pwl(0 0.6 15.2n 0.6 16.7n 1.8 35.2n 1.8 36.2n 0.57 36.7n 0.6 45.2n 0.6 45.3n 0.588 46.0n 0.96)

* cell a rail currents
vai06 a_i06 0 pwl(0 0.02 15.3n 0.02 15.5n 0 25.3n 0 25.5n -0.03 26.5n -0.03 27.0n 0.02 35.3n 0.02 35.4n -0.01 35.5n 0)
vai10 a_i10 0 pwl(0 0 45.45n 0 45.55n -0.015 46.0n 0.02)
vai14 a_i14 0 pwl(0 0 35.3n 0 35.4n 0.04 35.5n 0.02 45.3n 0.02 45.5n 0)
vai18 a_i18 0 pwl(0 0 15.55n 0 15.75n 0.02 25.4n 0.02 25.6n 0)

* cell b rail currents
vbi06 b_i06 0 pwl(0 0.02 15.2n 0.02 15.3n 0 35.3n 0 35.5n -0.02 36.5n -0.02 37.0n 0.02 45.3n 0.02 45.4n 0)
vbi10 b_i10 0 pwl(0 0 45.6n 0 45.8n 0.02)
vbi18 b_i18 0 pwl(0 0 15.4n 0 15.6n 0.02 35.2n 0.02 35.4n 0)

* cell a guards and make edges
vag06 a_g06 0 pwl(0 1.8 15.19n 1.8 15.21n 0 21.99n 0 22.01n 1.8 35.29n 1.8 35.31n 0)
vam06 a_m06 0 pwl(0 1.8 15.19n 1.8 15.21n 0 25.24n 0 25.26n 1.8 35.29n 1.8 35.31n 0)
vag10 a_g10 0 pwl(0 0 45.22n 0 45.24n 1.8)
vam10 a_m10 0 pwl(0 0 45.19n 0 45.21n 1.8)
vag14 a_g14 0 pwl(0 0 35.04n 0 35.06n 1.8 35.09n 1.8 35.11n 0 35.14n 0 35.16n 1.8 45.29n 1.8 45.31n 0)
vam14 a_m14 0 pwl(0 0 35.20n 0 35.22n 1.8 45.29n 1.8 45.31n 0)
vag18 a_g18 0 pwl(0 0 15.09n 0 15.11n 1.8 25.29n 1.8 25.31n 0)
vam18 a_m18 0 pwl(0 0 15.13n 0 15.15n 1.8 25.29n 1.8 25.31n 0)

* cell b guards and make edges
vbg06 b_g06 0 pwl(0 1.8 15.19n 1.8 15.21n 0 35.09n 0 35.11n 1.8 45.29n 1.8 45.31n 0)
vbm06 b_m06 0 pwl(0 1.8 15.19n 1.8 15.21n 0 35.115n 0 35.135n 1.8 45.29n 1.8 45.31n 0)
vbg10 b_g10 0 pwl(0 0 45.09n 0 45.11n 1.8)
vbm10 b_m10 0 pwl(0 0 45.17n 0 45.19n 1.8)
vbg18 b_g18 0 pwl(0 0 15.09n 0 15.11n 1.8 35.19n 1.8 35.21n 0)
vbm18 b_m18 0 pwl(0 0 15.19n 0 15.21n 1.8 35.19n 1.8 35.21n 0)

.tran 10p 56n 0 10p

.control
set num_threads=1
run
let clk = v(clk)
let vdrv = v(vdrv)
let pa_a = v(pa_a)
let pa_b = v(pa_b)
let a_w1 = v(a_w1)
let a_w0 = v(a_w0)
let b_w1 = v(b_w1)
let b_w0 = v(b_w0)
let r18 = v(r18)
let r14 = v(r14)
let r10 = v(r10)
let r06 = v(r06)
let a_i18 = v(a_i18)
let a_i14 = v(a_i14)
let a_i10 = v(a_i10)
let a_i06 = v(a_i06)
let b_i18 = v(b_i18)
let b_i14 = v(zero)
let b_i10 = v(b_i10)
let b_i06 = v(b_i06)
let a_g18 = v(a_g18)
let a_g14 = v(a_g14)
let a_g10 = v(a_g10)
let a_g06 = v(a_g06)
let b_g18 = v(b_g18)
let b_g14 = v(zero)
let b_g10 = v(b_g10)
let b_g06 = v(b_g06)
let a_m18 = v(a_m18)
let a_m14 = v(a_m14)
let a_m10 = v(a_m10)
let a_m06 = v(a_m06)
let b_m18 = v(b_m18)
let b_m14 = v(zero)
let b_m10 = v(b_m10)
let b_m06 = v(b_m06)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata switching.dat clk vdrv pa_a pa_b a_w1 a_w0 b_w1 b_w0 r18 r14 r10 r06 a_i18 a_i14 a_i10 a_i06 b_i18 b_i14 b_i10 b_i06 a_g18 a_g14 a_g10 a_g06 b_g18 b_g14 b_g10 b_g06 a_m18 a_m14 a_m10 a_m06 b_m18 b_m14 b_m10 b_m06
.endc
.end
