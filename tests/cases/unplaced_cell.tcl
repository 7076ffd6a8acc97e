# ======================================================================
# unplaced_cell.tcl    block record lists a pair that is not placed
# ======================================================================

set pair [ref_abba_pair unplaced_cell_pair]
ref_abba_pair unplaced_cell_spare
ref_ring_cell unplaced_cell_ring VSS

ref_block_record unplaced_cell {unplaced_cell_pair unplaced_cell_spare unplaced_cell_ring} \
    {{cell unplaced_cell_pair band {0 3}}}
ref_cell unplaced_cell
ref_place unplaced_cell_pair
ref_place unplaced_cell_ring
ref_strap VSS metal1 {*}[dict get $ref_abba_ring strap]
ref_ports $pair {DA DB GA GB S}
ref_save unplaced_cell
