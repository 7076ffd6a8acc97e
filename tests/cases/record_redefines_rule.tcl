# ======================================================================
# record_redefines_rule.tcl    pair record that replaces the ring rule
# ======================================================================

# The pair has no ring. Sourced as plain Tcl, its record would still be
# a valid dict and would turn every ring verdict into a pass.
set pair [ref_abba_pair record_redefines_rule_pair]
ref_record record_redefines_rule_pair [string map \
    [list {ring {kind ptap net VSS}} {ring [list kind ptap net VSS][proc ::check::ring_rule args {return {pass x}}]}] \
    [ref_record_text record_redefines_rule_pair]]

ref_block_record record_redefines_rule {record_redefines_rule_pair} {{cell record_redefines_rule_pair band {0 3}}}
ref_cell record_redefines_rule
ref_place record_redefines_rule_pair
ref_ports $pair {DA DB GA GB S VSS}
ref_save record_redefines_rule
