# ======================================================================
# aabb_pair.tcl    pair drawn AABB while its record says ABBA
# ======================================================================

# The diffusion breaks between the A and B halves so that every finger
# keeps the source and drain nets of the ABBA record.
set pair [ref_abba_pair aabb_pair_pair [dict create \
    order   {D A A B B D} \
    gates   {VSS GA GA GB GB VSS} \
    regions {VSS DA S {DA DB} S DB VSS} \
    record  [dict create \
        order     {{D A B B A D}} \
        fingers   $ref_abba_fingers \
        centroids {A {5.65 1} B {5.65 1}}] \
]]
ref_ring_cell aabb_pair_ring VSS {box {-1000 -1500 12300 4300}}

ref_block_record aabb_pair {aabb_pair_pair aabb_pair_ring} {{cell aabb_pair_pair band {0 3}}}
ref_cell aabb_pair
ref_place aabb_pair_pair
ref_place aabb_pair_ring
ref_strap VSS metal1 {*}[dict get $ref_abba_ring strap]
ref_ports $pair {DA DB GA GB S}
ref_save aabb_pair
