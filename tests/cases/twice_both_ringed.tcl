# ======================================================================
# twice_both_ringed.tcl    ringed pair placed twice, once mirrored
# ======================================================================

# The second copy and its ring are mirrored in y about y = 5.3 um, so
# the two VSS buses face each other across the rings.
ref_abba_pair twice_both_ringed_pair
ref_ring_cell twice_both_ringed_ring VSS

ref_block_record twice_both_ringed {twice_both_ringed_pair twice_both_ringed_ring} \
    {{cell twice_both_ringed_pair band {0 3}}}
ref_cell twice_both_ringed
ref_place twice_both_ringed_pair
ref_place twice_both_ringed_ring
ref_place twice_both_ringed_pair 0 10600 v
ref_place twice_both_ringed_ring 0 10600 v
ref_strap VSS metal1 4800 3800 5200 6800
ref_save twice_both_ringed
