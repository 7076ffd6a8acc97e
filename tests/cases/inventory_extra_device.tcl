# ======================================================================
# inventory_extra_device.tcl    pair with a dummy the schematic lacks
# ======================================================================

set pair [ref_abba_pair inventory_extra_device_pair [dict create \
    order   {D D A B B A D} \
    gates   {VSS VSS GA GB GB GA VSS} \
    regions {VSS VSS DA S DB S DA VSS} \
]]
ref_ring_cell inventory_extra_device_ring VSS {box {-1000 -1500 12500 4300}}

ref_block_record inventory_extra_device {inventory_extra_device_pair inventory_extra_device_ring} {{cell inventory_extra_device_pair band {0 3}}}
ref_cell inventory_extra_device
ref_place inventory_extra_device_pair
ref_place inventory_extra_device_ring
ref_strap VSS metal1 {*}[dict get $ref_abba_ring strap]
ref_ports $pair {DA DB GA GB S}
ref_save inventory_extra_device
