* NATRIM checker case roof_no_vias
* ======================================================================
* roof_no_vias.spice    shielded signal route, no devices
* ======================================================================

.subckt roof_no_vias SIG VSS
.ends
