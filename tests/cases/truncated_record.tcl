# ======================================================================
# truncated_record.tcl    pair record cut off halfway
# ======================================================================

set pair [ref_abba_pair truncated_record_pair]
set text [ref_record_text truncated_record_pair]
ref_record truncated_record_pair [string range $text 0 [expr {[string length $text] / 2}]]
ref_ring_cell truncated_record_ring VSS

ref_block_record truncated_record {truncated_record_pair truncated_record_ring} {{cell truncated_record_pair band {0 3}}}
ref_cell truncated_record
ref_place truncated_record_pair
ref_place truncated_record_ring
ref_strap VSS metal1 {*}[dict get $ref_abba_ring strap]
ref_ports $pair {DA DB GA GB S}
ref_save truncated_record
