* %TITLE%
.include "%MODELS%"
.include "%NETLIST%"
.option %OPTIONS%
.temp %TEMP%

%SUPPLIES%
vin %IN% 0 0
xdut %DUT_PORTS% %CELL%

.control
echo "quince 0 begin"
dc vin 0 %VDD% %STEP%
let difference = v(%OUT%) - v(%IN%)
meas dc vm when difference=0 cross=1
echo "quince 0 vm $&vm"
quit
.endc
.end
