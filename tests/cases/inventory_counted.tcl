# ======================================================================
# inventory_counted.tcl    pair with two left dummies, all in the schematic
# ======================================================================

set pair [ref_abba_pair inventory_counted_pair [dict create \
    order   {D D A B B A D} \
    gates   {VSS VSS GA GB GB GA VSS} \
    regions {VSS VSS DA S DB S DA VSS} \
]]
ref_ring_cell inventory_counted_ring VSS {box {-1000 -1500 12500 4300}}

ref_block_record inventory_counted {inventory_counted_pair inventory_counted_ring} {{cell inventory_counted_pair band {0 3}}}
ref_cell inventory_counted
ref_place inventory_counted_pair
ref_place inventory_counted_ring
ref_strap VSS metal1 {*}[dict get $ref_abba_ring strap]
ref_ports $pair {DA DB GA GB S}
ref_save inventory_counted
