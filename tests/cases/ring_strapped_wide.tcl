# ======================================================================
# ring_strapped_wide.tcl    0.7 um ring strapped on its left side
# ======================================================================

set pair [ref_abba_pair ring_strapped_wide_pair]
ref_ring_cell ring_strapped_wide_ring VSS {box {-800 -1300 10800 4250} width 700}

ref_block_record ring_strapped_wide {ring_strapped_wide_pair ring_strapped_wide_ring} \
    {{cell ring_strapped_wide_pair band {0 3}}}
ref_cell ring_strapped_wide
ref_place ring_strapped_wide_pair
ref_place ring_strapped_wide_ring
ref_strap VSS metal1 -1100 3800 600 4100
ref_ports $pair {DA DB GA GB S}
ref_save ring_strapped_wide
