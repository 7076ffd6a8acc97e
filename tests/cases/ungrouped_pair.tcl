# ======================================================================
# ungrouped_pair.tcl    ringed pair that its block record leaves out
# ======================================================================

set pair [ref_abba_pair ungrouped_pair_pair]
ref_ring_cell ungrouped_pair_ring VSS

ref_block_record ungrouped_pair {ungrouped_pair_pair ungrouped_pair_ring} {}
ref_cell ungrouped_pair
ref_place ungrouped_pair_pair
ref_place ungrouped_pair_ring
ref_strap VSS metal1 {*}[dict get $ref_abba_ring strap]
ref_ports $pair {DA DB GA GB S}
ref_save ungrouped_pair
