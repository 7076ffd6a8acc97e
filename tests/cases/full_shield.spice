* NATRIM checker case full_shield
* ======================================================================
* full_shield.spice    shielded signal route, no devices
* ======================================================================

.subckt full_shield SIG VSS
.ends
