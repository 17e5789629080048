* devices, which include the parameters again
.include "parameters.spice"
.model dres r (rsh={rsheet})
