# ======================================================================
# full_shield.tcl    metal 2 signal under a full roof and floor
# ======================================================================

ref_route full_shield_route

ref_block_record full_shield {full_shield_route} {}
ref_cell full_shield
ref_place full_shield_route
ref_strap SIG metal2 0 0 400 400
ref_strap VSS metal1 -1000 -1000 -600 1400
ref_save full_shield
