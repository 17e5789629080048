* continuation lines, comments and CDL instance cards, for tests/spice.test
.SUBCKT Wrapped IN
+ OUT VDD
+ VSS
*.PININFO IN:I OUT:O VDD:I VSS:I
MN1 out in vss vss nch m=1 w=0.5u $ inline comment with w=9u
* a comment between a card and its continuation
+ l=0.15u
MP1 OUT IN VDD VDD pch
+ w=1u
+ l=0.15u $ another
$ a line that is only a comment
RS1 out tap 10
RS2 tap OUT short
RS3 OUT n$1 5 $ a name may hold a $
C1 OUT VSS 2f
.ENDS Wrapped

.subckt outer a y vdd vss
XI1 a mid vdd vss / wrapped
XI2 mid y vdd vss / Wrapped m=2
.ends

.model nch nmos
.model pch pmos
