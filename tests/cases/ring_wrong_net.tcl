# ======================================================================
# ring_wrong_net.tcl    ABBA pair in a closed ring on VDD
# ======================================================================

set pair [ref_abba_pair ring_wrong_net_pair]
ref_ring_cell ring_wrong_net_ring VDD

ref_block_record ring_wrong_net {ring_wrong_net_pair ring_wrong_net_ring} {{cell ring_wrong_net_pair band {0 3}}}
ref_cell ring_wrong_net
ref_place ring_wrong_net_pair
ref_place ring_wrong_net_ring
ref_strap VDD metal1 11200 1000 12000 1500
ref_ports $pair {DA DB GA GB S VSS}
ref_save ring_wrong_net
