# ======================================================================
# checker_cases.test    reference cells through the layout checker
# ======================================================================

source [file join $root checker check_layout.tcl]

# draws a case, extracts it as make check-layout does, and checks it
proc run_case {name} {
    global root scratch env
    set folder [file join $scratch cases $name]
    file delete -force $folder
    file mkdir $folder
    set magicrc [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    set script [open [file join $folder draw.tcl] w]
    puts $script [list set case_dir [file join $root tests cases]]
    puts $script [list source [file join $root tests cases refkit.tcl]]
    puts $script [list source [file join $root tests cases $name.tcl]]
    puts $script {quit -noprompt}
    close $script
    set here [pwd]
    cd $folder
    try {
        exec magic -dnull -noconsole -rcfile $magicrc draw.tcl </dev/null >& draw.out
        set env(NATRIM_TOPS) $name
        exec magic -dnull -noconsole -rcfile $magicrc [file join $root checker extract.tcl] </dev/null >& extract.out
        set checked [file join build checker $name]
        set schematic [file join $root tests cases $name.spice]
        exec netgen -batch lvs "[file join $checked $name.spice] $name" "$schematic $name" \
            [file join $env(PDK_ROOT) sky130A libs.tech netgen sky130A_setup.tcl] [file join $checked $name.netgen] \
            </dev/null >& netgen.out
        set results [check::block $name $checked build/intent]
    } finally {
        unset -nocomplain env(NATRIM_TOPS)
        cd $here
    }
    return $results
}

proc verdicts {results} {
    return [lsort -unique [lmap result $results {
        list [string toupper [lindex $result 0]] [lindex [lindex $result 1] 0]
    }]]
}

proc expected {name} {
    global root
    set channel [open [file join $root tests cases $name.expect]]
    set lines [lsearch -all -inline -not [split [string trim [read $channel]] \n] {}]
    close $channel
    return [lsort -unique [lmap line $lines {list {*}$line}]]
}

# a case whose .expect reads ERROR PATTERN must stop the checker with a
# message that matches the pattern
proc expected_error {name} {
    global root
    set channel [open [file join $root tests cases $name.expect]]
    set text [string trim [read $channel]]
    close $channel
    if {[regexp {^ERROR\s+(.+)$} $text -> pattern]} {
        return $pattern
    }
    return ""
}

foreach case {
    good_abba aabb_pair missing_dummy ring_gap no_ring ring_wrong_net ring_neighbour
    full_shield partial_shield loose_device
    ring_bare_tap ring_unstrapped ring_strapped_wide roof_no_vias shield_joined label_two_pieces
    dummy_short dummy_matched
    twice_ringed_first twice_bare_first twice_both_ringed
    unplaced_cell phantom_finger eight_fingers misspelt_key record_redefines_rule truncated_record
    inventory_missing_device inventory_extra_device inventory_counted
    quad_symmetric quad_extra_crossing quad_wide_clock quad_symmetric_other ungrouped_pair
} {
    set pattern [expected_error $case]
    if {$pattern ne ""} {
        test checker-case-$case "reference cell $case stops the checker" -constraints magic -body {
            run_case $case
        } -returnCodes error -match glob -result $pattern
    } else {
        test checker-case-$case "reference cell $case gets its expected verdicts" -constraints magic -body {
            verdicts [run_case $case]
        } -result [expected $case]
    }
}
