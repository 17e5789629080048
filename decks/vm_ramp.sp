* %TITLE%
.include "%MODELS%"
.include "%NETLIST%"
.option %OPTIONS%
.temp %TEMP%

%SUPPLIES%
vin %IN% 0 pwl(0 0 %RAMP% %VDD%)
xdut %DUT_PORTS% %CELL%

.control
echo "quince 0 begin"
tran %RAMP_STEP% %RAMP% 0 %RAMP_STEP%
let difference = v(%OUT%) - v(%IN%)
meas tran crossing when difference=0 cross=1
meas tran vm find v(%IN%) at=crossing
echo "quince 0 vm $&vm"
quit
.endc
.end
