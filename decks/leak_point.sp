echo "quince %POINT% begin"
%ALTER%
reset
op
let isup = %SUPPLY%
echo "quince %POINT% current $&isup"
