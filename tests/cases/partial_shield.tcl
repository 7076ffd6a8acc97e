# ======================================================================
# partial_shield.tcl    route whose roof stops 5 um short
# ======================================================================

ref_shield_case partial_shield {roof 15000}
