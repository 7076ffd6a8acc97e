# ======================================================================
# full_shield.tcl    metal 2 signal under a full roof and floor
# ======================================================================

ref_shield_case full_shield
