* NATRIM checker case shield_joined
* ======================================================================
* shield_joined.spice    shielded signal route, no devices
* ======================================================================

.subckt shield_joined SIG VSS
.ends
