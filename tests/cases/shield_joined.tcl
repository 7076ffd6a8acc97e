# ======================================================================
# shield_joined.tcl    12 um shielded route joined by vias
# ======================================================================

ref_route shield_joined_route {length 12000 labels {metal3}}

ref_block_record shield_joined {shield_joined_route} {}
ref_cell shield_joined
ref_place shield_joined_route
ref_strap SIG metal2 0 0 400 400
ref_strap VSS metal1 -1000 -1000 -600 1400
ref_save shield_joined
