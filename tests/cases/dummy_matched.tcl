# ======================================================================
# dummy_matched.tcl    fingers and dummies all 1 um by 1 um
# ======================================================================

set pair [ref_abba_pair dummy_matched_pair {w 1000 l 1000}]
ref_ring_cell dummy_matched_ring VSS {box {-1000 -1500 13500 3300}}

ref_block_record dummy_matched {dummy_matched_pair dummy_matched_ring} {{cell dummy_matched_pair band {0 3}}}
ref_cell dummy_matched
ref_place dummy_matched_pair
ref_place dummy_matched_ring
ref_strap VSS metal1 4800 2800 5200 3800
ref_ports $pair {DA DB GA GB S}
ref_save dummy_matched
