# ======================================================================
# label_two_pieces.tcl    block VSS port on pair and ring, unjoined
# ======================================================================

set pair [ref_abba_pair label_two_pieces_pair]
ref_ring_cell label_two_pieces_ring VSS

ref_block_record label_two_pieces {label_two_pieces_pair label_two_pieces_ring} \
    {{cell label_two_pieces_pair band {0 3}}}
ref_cell label_two_pieces
ref_place label_two_pieces_pair
ref_place label_two_pieces_ring
ref_ports $pair {DA DB GA GB S VSS}
ref_strap VSS metal1 11200 1000 12000 1500
ref_save label_two_pieces
