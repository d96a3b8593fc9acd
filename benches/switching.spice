switching bench trial
vd vdrv 0 {vdd}
va a 0 pulse(0 {vdd} 1n 50p 50p 2n 4n)
xdut a y vdrv 0 level_decoder
c1 y 0 10f
.tran 1p 10n
.control
run
meas tran tp trig v(a) val=0.9 rise=1 targ v(y) val=0.9 fall=1
let tpps = tp*1e12
echo "level_error_mv = $&tpps"
print v06
.endc
.end
