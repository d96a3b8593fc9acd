* A deck whose .ic names only nodes that are there, as the trim
* deck's .ic does
.subckt register d q
r1 d e 1k
c1 e 0 10f
r2 e q 1k
.ends
v1 in 0 1.8
xr in out register
.ic v(xr.e)=0
.tran 1p 20p
.end
