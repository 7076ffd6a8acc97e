# ======================================================================
# roof_no_vias.tcl    VSS-labelled roof with no via to the shield
# ======================================================================

# Floor and side shields are joined by via 1 and reach the VSS port.
# The roof carries the route's only VSS label and no via 2.

ref_shield_case roof_no_vias {vias {via1} labels {metal3}}
