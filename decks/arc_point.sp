echo "quince %POINT% begin"
alterparam slew=%SLEW%
alterparam cl=%LOAD%
reset
tran %STEP% %STOP% 0 %STEP%
let isup = %SUPPLY%
let ifinal = %FINAL_CURRENT%
let iin = -i(vin)
meas tran delay trig v(%IN%) val=%IN_MID% %IN_EDGE%=1 targ v(%OUT%) val=%OUT_MID% %OUT_EDGE%=1
meas tran tlow when v(%OUT%)=%OUT_LOW% %OUT_EDGE%=1
meas tran thigh when v(%OUT%)=%OUT_HIGH% %OUT_EDGE%=1
meas tran tmid when v(%OUT%)=%OUT_MID% %OUT_EDGE%=1
let deviation = abs(isup - ifinal)
let threshold = %SETTLE_SHARE% * abs(ifinal)
if threshold < %SETTLE_FLOOR%
  let threshold = %SETTLE_FLOOR%
end
meas tran settle when deviation=$&threshold cross=last
let last = length(deviation) - 1
if deviation[last] > threshold
  echo "quince %POINT% settled no"
else
  echo "quince %POINT% settled 1"
end
meas tran charge integ isup from=%START% to=settle
meas tran input integ iin from=%START% to=settle
echo "quince %POINT% delay $&delay"
echo "quince %POINT% tlow $&tlow"
echo "quince %POINT% thigh $&thigh"
echo "quince %POINT% tmid $&tmid"
echo "quince %POINT% settle $&settle"
echo "quince %POINT% charge $&charge"
echo "quince %POINT% input $&input"
