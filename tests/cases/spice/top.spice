* follows .include and .lib relative to this file, for tests/spice.test
.include parts/inner.spice
.lib "parts/library.spice" fast

.subckt top a y vdd vss
Xinner a y vdd vss inner
.ends
