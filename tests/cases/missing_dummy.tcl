# ======================================================================
# missing_dummy.tcl    ABBA pair without its right end dummy
# ======================================================================

set pair [ref_abba_pair missing_dummy_pair [dict create \
    order   {D A B B A} \
    gates   {VSS GA GB GB GA} \
    regions {VSS DA S DB S DA} \
    record  {order {{D A B B A D}}} \
]]
ref_ring_cell missing_dummy_ring VSS {box {-1000 -1500 9500 4300}}

ref_block_record missing_dummy {missing_dummy_pair missing_dummy_ring} {{cell missing_dummy_pair band {0 3}}}
ref_cell missing_dummy
ref_place missing_dummy_pair
ref_place missing_dummy_ring
ref_strap VSS metal1 {*}[dict get $ref_abba_ring strap]
ref_ports $pair {DA DB GA GB S}
ref_save missing_dummy
