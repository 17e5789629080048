* transistor of a model that no file defines
M0 A A 0 0 nosuch_nfet w=1 l=0.15
