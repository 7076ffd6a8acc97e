# ======================================================================
# ring_bare_tap.tcl    closed tap ring with no contact to its strap
# ======================================================================

# The strap lies over the bare tap, so only the label says VSS.
set pair [ref_abba_pair ring_bare_tap_pair]
ref_ring_cell ring_bare_tap_ring VSS {style bare}

ref_block_record ring_bare_tap {ring_bare_tap_pair ring_bare_tap_ring} {{cell ring_bare_tap_pair band {0 3}}}
ref_cell ring_bare_tap
ref_place ring_bare_tap_pair
ref_place ring_bare_tap_ring
ref_strap VSS metal1 {*}[dict get $ref_abba_ring strap]
ref_ports $pair {DA DB GA GB S}
ref_save ring_bare_tap
