* models of the key test, as a kit's library section includes them
.include "parameters.spice"
.include "devices.spice"
