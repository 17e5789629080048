* ladder of the key test, on the same models
.include "models.spice"
.include "parameters.spice"
v1 a 0 1
r1 a b 2k
c1 b 0 {cunit}
.control
op
echo "quince 0 middle $&v(b)"
quit
.endc
.end
