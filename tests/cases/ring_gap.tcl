# ======================================================================
# ring_gap.tcl    ABBA pair in a ring open over 1 um
# ======================================================================

# every layer of the ring stops at the gap, so the ring stays one piece
set pair [ref_abba_pair ring_gap_pair]
ref_ring_cell ring_gap_ring VSS {gap {2000 3000}}

ref_block_record ring_gap {ring_gap_pair ring_gap_ring} {{cell ring_gap_pair band {0 3}}}
ref_cell ring_gap
ref_place ring_gap_pair
ref_place ring_gap_ring
ref_strap VSS metal1 {*}[dict get $ref_abba_ring strap]
ref_ports $pair {DA DB GA GB S}
ref_save ring_gap
