* %TITLE%
.include "%MODELS%"
.include "%NETLIST%"
.option %OPTIONS%
.temp %TEMP%
.param vdd=%VDD% slew=1e-10 cl=0 ramp={slew/%RAMP_SHARE%} start=%START%

* the load and driver inverters have a supply of their own, which the
* measured charge leaves out
%SUPPLIES%
vload load_vpwr 0 {vdd}

* ramp, straight into the unit inverter or through a driving unit inverter
vin %RAMP_NET% 0 pwl(0 %FROM% {start} %FROM% {start+ramp} %TO%)
%DRIVER%

xdut %DUT_PORTS% %CELL%
%LOADS%

.control
%POINTS%
quit
.endc
.end
