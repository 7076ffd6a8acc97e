# ======================================================================
# partial_shield.tcl    route whose roof stops 5 um short
# ======================================================================

ref_route partial_shield_route {roof 15000}

ref_block_record partial_shield {partial_shield_route} {}
ref_cell partial_shield
ref_place partial_shield_route
ref_strap SIG metal2 0 0 400 400
ref_strap VSS metal1 -1000 -1000 -600 1400
ref_save partial_shield
