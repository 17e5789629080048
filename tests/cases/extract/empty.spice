* no subcircuit here
.end
