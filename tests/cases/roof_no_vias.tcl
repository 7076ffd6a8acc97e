# ======================================================================
# roof_no_vias.tcl    VSS-labelled roof with no via to the shield
# ======================================================================

# Floor and side shields are joined by via 1 and reach the VSS port.
# The roof carries the route's only VSS label and no via 2.
ref_route roof_no_vias_route {vias {via1} labels {metal3}}

ref_block_record roof_no_vias {roof_no_vias_route} {}
ref_cell roof_no_vias
ref_place roof_no_vias_route
ref_strap SIG metal2 0 0 400 400
ref_strap VSS metal1 -1000 -1000 -600 1400
ref_save roof_no_vias
