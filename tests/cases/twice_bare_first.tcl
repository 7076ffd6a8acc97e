# ======================================================================
# twice_bare_first.tcl    pair placed twice, the second one ringed
# ======================================================================

ref_abba_pair twice_bare_first_pair
ref_ring_cell twice_bare_first_ring VSS

ref_block_record twice_bare_first {twice_bare_first_pair twice_bare_first_ring} \
    {{cell twice_bare_first_pair band {0 3}}}
ref_cell twice_bare_first
ref_place twice_bare_first_pair
ref_place twice_bare_first_pair 16000 0
ref_place twice_bare_first_ring 16000 0
ref_strap VSS metal1 9400 3800 16600 4100
ref_save twice_bare_first
