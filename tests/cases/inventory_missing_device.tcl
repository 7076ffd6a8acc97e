# ======================================================================
# inventory_missing_device.tcl    schematic holds a device not drawn
# ======================================================================

set pair [ref_abba_pair inventory_missing_device_pair]
ref_ring_cell inventory_missing_device_ring VSS

ref_block_record inventory_missing_device {inventory_missing_device_pair inventory_missing_device_ring} \
    {{cell inventory_missing_device_pair band {0 3}}}
ref_cell inventory_missing_device
ref_place inventory_missing_device_pair
ref_place inventory_missing_device_ring
ref_strap VSS metal1 {*}[dict get $ref_abba_ring strap]
ref_ports $pair {DA DB GA GB S}
ref_save inventory_missing_device
