* rc stage at two loads, the second too slow to reach its delay target
v1 in 0 pwl(0 0 1n 1)
r1 in out 1k
c1 out 0 1p

.control
echo "quince 0 begin"
tran 10p 20n
meas tran delay trig v(in) val=0.5 rise=1 targ v(out) val=0.5 rise=1
echo "quince 0 delay $&delay"
echo "quince 1 begin"
alter c1 100p
tran 10p 20n
meas tran delay trig v(in) val=0.5 rise=1 targ v(out) val=0.5 rise=1
echo "quince 1 delay $&delay"
quit
.endc
.end
