# ======================================================================
# ring_unstrapped.tcl    contacted ring with its own VSS pin, no strap
# ======================================================================

set pair [ref_abba_pair ring_unstrapped_pair]
ref_ring_cell ring_unstrapped_ring VSS

ref_block_record ring_unstrapped {ring_unstrapped_pair ring_unstrapped_ring} {{cell ring_unstrapped_pair band {0 3}}}
ref_cell ring_unstrapped
ref_place ring_unstrapped_pair
ref_place ring_unstrapped_ring
ref_ports $pair {DA DB GA GB S VSS}
ref_save ring_unstrapped
