# ======================================================================
# dummy_short.tcl    1 um fingers with a 0.5 um left dummy
# ======================================================================

set pair [ref_abba_pair dummy_short_pair [dict create \
    l       1000 \
    lengths {500 1000 1000 1000 1000 1000} \
]]
ref_ring_cell dummy_short_ring VSS {box {-1000 -1500 13500 4300}}

ref_block_record dummy_short {dummy_short_pair dummy_short_ring} {{cell dummy_short_pair band {0 3}}}
ref_cell dummy_short
ref_place dummy_short_pair
ref_place dummy_short_ring
ref_strap VSS metal1 {*}[dict get $ref_abba_ring strap]
ref_ports $pair {DA DB GA GB S}
ref_save dummy_short
