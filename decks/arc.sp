* %TITLE%
.include "%MODELS%"
.include "%NETLIST%"
.option %OPTIONS%
.temp %TEMP%
.param vdd=%VDD% slew=1e-10 cl=1e-15 ramp={slew/%RAMP_SHARE%} start=%START%

%SUPPLIES%

* switching input and side inputs
vin %IN% 0 pwl(0 %FROM% {start} %FROM% {start+ramp} %TO%)
%SIDES%

xdut %DUT_PORTS% %CELL%
cload %OUT% 0 {cl}

.control
%POINTS%
quit
.endc
.end
