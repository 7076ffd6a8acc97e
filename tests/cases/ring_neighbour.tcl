# ======================================================================
# ring_neighbour.tcl    ABBA pair inside a wider ring beyond its band
# ======================================================================

set pair [ref_abba_pair ring_neighbour_pair]
ref_ring_cell ring_neighbour_ring VSS {box {-5000 -5500 15000 7500}}

ref_block_record ring_neighbour {ring_neighbour_pair ring_neighbour_ring} {{cell ring_neighbour_pair band {0 3}}}
ref_cell ring_neighbour
ref_place ring_neighbour_pair
ref_place ring_neighbour_ring
ref_strap VSS metal1 4800 3800 5200 8000
ref_ports $pair {DA DB GA GB S}
ref_save ring_neighbour
