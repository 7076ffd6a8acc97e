# ======================================================================
# twice_ringed_first.tcl    pair placed twice, the first one ringed
# ======================================================================

# One strap along the VSS buses joins both copies and the ring.
ref_abba_pair twice_ringed_first_pair
ref_ring_cell twice_ringed_first_ring VSS

ref_block_record twice_ringed_first {twice_ringed_first_pair twice_ringed_first_ring} \
    {{cell twice_ringed_first_pair band {0 3}}}
ref_cell twice_ringed_first
ref_place twice_ringed_first_pair
ref_place twice_ringed_first_ring
ref_place twice_ringed_first_pair 16000 0
ref_strap VSS metal1 9400 3800 16600 4100
ref_save twice_ringed_first
