# ======================================================================
# no_ring.tcl    ABBA pair with no ring at all
# ======================================================================

set pair [ref_abba_pair no_ring_pair]

ref_block_record no_ring {no_ring_pair} {{cell no_ring_pair band {0 3}}}
ref_cell no_ring
ref_place no_ring_pair
ref_ports $pair {DA DB GA GB S VSS}
ref_save no_ring
