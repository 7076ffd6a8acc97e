# ======================================================================
# good_abba.tcl    ABBA pair with end dummies in a closed ring
# ======================================================================

set pair [ref_abba_pair good_abba_pair]
ref_ring_cell good_abba_ring VSS

ref_block_record good_abba {good_abba_pair good_abba_ring} {{cell good_abba_pair band {0 3}}}
ref_cell good_abba
ref_place good_abba_pair
ref_place good_abba_ring
ref_strap VSS metal1 {*}[dict get $ref_abba_ring strap]
ref_ports $pair {DA DB GA GB S}
ref_save good_abba
