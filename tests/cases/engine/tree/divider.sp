* divider of the key test
.include "models.spice"
v1 a 0 1
r1 a b 1k
r2 b 0 1k
.control
op
echo "quince 0 middle $&v(b)"
quit
.endc
.end
