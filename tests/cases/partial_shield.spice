* NATRIM checker case partial_shield
* ======================================================================
* partial_shield.spice    shielded signal route, no devices
* ======================================================================

.subckt partial_shield SIG VSS
.ends
