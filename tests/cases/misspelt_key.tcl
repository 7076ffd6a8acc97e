# ======================================================================
# misspelt_key.tcl    pair record with a centriods key
# ======================================================================

set pair [ref_abba_pair misspelt_key_pair]
ref_record misspelt_key_pair [string map {centroids centriods} [ref_record_text misspelt_key_pair]]
ref_ring_cell misspelt_key_ring VSS

ref_block_record misspelt_key {misspelt_key_pair misspelt_key_ring} {{cell misspelt_key_pair band {0 3}}}
ref_cell misspelt_key
ref_place misspelt_key_pair
ref_place misspelt_key_ring
ref_strap VSS metal1 {*}[dict get $ref_abba_ring strap]
ref_ports $pair {DA DB GA GB S}
ref_save misspelt_key
