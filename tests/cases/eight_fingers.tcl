# ======================================================================
# eight_fingers.tcl    ABBAABBA pair with end dummies in a ring
# ======================================================================

set pair [ref_abba_pair eight_fingers_pair [dict create \
    order   {D A B B A A B B A D} \
    gates   {VSS GA GB GB GA GA GB GB GA VSS} \
    regions {VSS DA S DB S DA S DB S DA VSS} \
]]
ref_ring_cell eight_fingers_ring VSS {box {-1000 -1500 17000 4300}}

ref_block_record eight_fingers {eight_fingers_pair eight_fingers_ring} {{cell eight_fingers_pair band {0 3}}}
ref_cell eight_fingers
ref_place eight_fingers_pair
ref_place eight_fingers_ring
ref_strap VSS metal1 {*}[dict get $ref_abba_ring strap]
ref_ports $pair {DA DB GA GB S}
ref_save eight_fingers
