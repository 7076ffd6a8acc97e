# ======================================================================
# loose_device.tcl    good pair with a transistor drawn in the block
# ======================================================================

set pair [ref_abba_pair loose_device_pair]
ref_ring_cell loose_device_ring VSS

ref_block_record loose_device {loose_device_pair loose_device_ring} {{cell loose_device_pair band {0 3}}}
ref_cell loose_device
ref_place loose_device_pair
ref_place loose_device_ring
ref_strap VSS metal1 {*}[dict get $ref_abba_ring strap]
ref_ports $pair {DA DB GA GB S}

# the loose transistor, above the ring
ref_rect mvndiff 0 6000 2000 8000
ref_rect poly 750 5600 1250 8400
ref_save loose_device
