# ======================================================================
# shield_joined.tcl    12 um shielded route joined by vias
# ======================================================================

ref_shield_case shield_joined {length 12000 labels {metal3}}
