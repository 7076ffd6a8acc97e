# ======================================================================
# phantom_finger.tcl    record names a third A finger
# ======================================================================

set pair [ref_abba_pair phantom_finger_pair [dict create \
    record [dict create fingers [concat $ref_abba_fingers {{name A gate GA left DA right S}}]] \
]]
ref_ring_cell phantom_finger_ring VSS

ref_block_record phantom_finger {phantom_finger_pair phantom_finger_ring} {{cell phantom_finger_pair band {0 3}}}
ref_cell phantom_finger
ref_place phantom_finger_pair
ref_place phantom_finger_ring
ref_strap VSS metal1 {*}[dict get $ref_abba_ring strap]
ref_ports $pair {DA DB GA GB S}
ref_save phantom_finger
