* %TITLE%
.include "%MODELS%"
.include "%NETLIST%"
.option %OPTIONS%
.temp %TEMP%
.param vdd=%VDD% %LEVELS%

%SUPPLIES%
%INPUTS%

xdut %DUT_PORTS% %CELL%

.control
%POINTS%
quit
.endc
.end
