# ======================================================================
# crosscheck.tcl    sizing predictions against direct ngspice runs
# ======================================================================

namespace eval natrim::dda::crosscheck {
    variable here [file dirname [file normalize [info script]]]
    variable deck [file join $here crosscheck.sp]

    # input device bias of the check, V
    variable source_node 2.6
    variable drain_node  0.6

    # tolerances in %
    variable limits {iref 10.0 gm_id 5.0 noise 15.0}
}

source [file join $natrim::dda::crosscheck::here sizing.tcl]

# ----------------------------------------------------------------------
# Netlist from the params dict
# ----------------------------------------------------------------------
proc natrim::dda::crosscheck::transistor {lines name drain gate source bulk device} {
    set model sky130_fd_pr__[dict get $device kind]_g5v0d10v5
    set series [expr {[dict exists $device series] ? [dict get $device series] : 1}]
    for {set finger 1} {$finger <= [dict get $device fingers]} {incr finger} {
        set top $drain
        for {set link 1} {$link <= $series} {incr link} {
            set bottom [expr {$link == $series ? $source : "${name}_${finger}_$link"}]
            lappend lines [format "x%s_%d_%d  %s %s %s %s  %s  w=%g l=%g nf=1" \
                $name $finger $link $top $gate $bottom $bulk $model [dict get $device w] [dict get $device l]]
            set top $bottom
        }
    }
    return $lines
}

# units in series from one node to the other, or each across both
proc natrim::dda::crosscheck::resistor {lines name from to resistor} {
    set parallel [expr {[dict exists $resistor connection] && [dict get $resistor connection] eq "parallel"}]
    set index 0
    set node $from
    set units {}
    dict for {material count} [dict get $resistor units] {
        lappend units {*}[lrepeat $count $material]
    }
    foreach material $units {
        incr index
        if {$parallel} {
            set node $from
            set next $to
        } else {
            set next [expr {$index == [llength $units] ? $to : "${name}_$index"}]
        }
        lappend lines [format "x%s_%d  %s %s 0  sky130_fd_pr__res_%s_po_0p35  l=%g" \
            $name $index $node $next $material [dict get $resistor l]]
        set node $next
    }
    return $lines
}

# The reference exactly as the sizing script solves it, with its
# start-up, and one input device of the pair at a fixed source and drain.
proc natrim::dda::crosscheck::netlist {params current} {
    variable source_node
    variable drain_node
    set lines [list "* reference and input device, written by crosscheck.tcl" "vdd  vdd 0 3.3"]
    set lines [transistor $lines p3 d1 pg vdd vdd [dict get $params reference_p]]
    set lines [transistor $lines p4 pg pg vdd vdd [dict get $params reference_p]]
    set lines [transistor $lines n1 d1 d1 0 0 [dict get $params reference_n1]]
    set lines [transistor $lines n2 pg d1 s2 0 [dict get $params reference_n2]]
    set lines [resistor $lines rb s2 0 [dict get $params reference_rb]]
    set lines [transistor $lines p5 d5 pg vdd vdd [dict get $params reference_p]]
    set lines [transistor $lines n5 d5 g 0 0 [dict get $params reference_n5]]
    set lines [transistor $lines n6 pb d5 g 0 [dict get $params reference_n6]]
    set lines [resistor $lines r2 g 0 [dict get $params reference_r2]]
    set lines [transistor $lines copy pb d1 0 0 [dict get $params reference_copy]]
    lappend lines "vref vdd pbtop 0"
    set lines [transistor $lines pb pb pb pbtop vdd [dict get $params pbias]]
    set lines [transistor $lines pu x d1 vdd vdd [dict get $params startup_pullup]]
    set lines [transistor $lines sense x d1 0 0 [dict get $params startup_sense]]
    set lines [transistor $lines inject pg x 0 0 [dict get $params startup_inject]]

    lappend lines "vsource src 0 $source_node" "vgate gate 0 dc 1.5 ac 1" "vdrain drain 0 $drain_node" \
        "hsense sense 0 vdrain 1"
    set lines [transistor $lines dev drain gate src src [dict get $params pair]]
    return "[join $lines \n]\n"
}

# ----------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------
proc natrim::dda::crosscheck::deck_text {process temperatures current netlist} {
    variable deck
    set text [natrim::figures::read_text $deck]
    set prefix crosscheck
    set text [natrim::figures::rewrite $text {^(\.lib\s+"\S+/sky130\.lib\.spice"\s+)\S+$} "\\1$process" corner $prefix]
    set text [natrim::figures::include $text {^\.include\s+"crosscheck_circuit\.spice"$} $netlist $prefix]
    set text [natrim::figures::rewrite $text {^(compose celsius values\s+).*$} \
        "\\1[natrim::figures::list_line $temperatures]" temperature $prefix]
    set text [natrim::figures::rewrite $text {when i\(vdrain\)=device_current} "when i(vdrain)=$current" current $prefix]
    return $text
}

# Runs tt at -40, 27 and 125 C and ss at 125 C, side by side, and
# returns the figures of each.
proc natrim::dda::crosscheck::simulate {folder params} {
    set current [dict get $params currents pair]
    set runs {}
    foreach {name process temperatures} {tt tt {-40 27 125} ss_hot ss {125 125}} {
        set run [file join $folder $name]
        file mkdir $run
        set netlist [file join $run circuit.spice]
        natrim::figures::write_report $netlist [netlist $params $current]
        lappend runs [list [file join $run crosscheck.sp] [deck_text $process $temperatures $current $netlist] \
            -condition $name -directory $run]
    }
    set outputs [natrim::figures::simulate_all $runs crosscheck]
    set results [dict create]
    foreach name {tt ss_hot} output $outputs {
        set figures [natrim::figures::parse $output "crosscheck $name"]
        natrim::figures::require $figures {c0_iref c1_iref device_current device_gm device_noise} "crosscheck $name"
        dict set results $name $figures
    }
    return $results
}

# predictions beside the direct runs, as {name predicted simulated limit pass}
proc natrim::dda::crosscheck::compare {params results} {
    variable limits
    variable source_node
    variable drain_node
    set rows {}
    foreach {index condition} {0 tt_cold 1 tt 2 tt_hot} {
        set predicted [dict get [natrim::dda::predict $params $condition ngspice 3.3] iref]
        set key c${index}_iref
        if {![dict exists $results tt $key]} {
            error "crosscheck: no figure $key of the tt run"
        }
        set simulated [dict get $results tt $key]
        lappend rows [row "iref $condition" $predicted $simulated [dict get $limits iref]]
    }
    set device [dict get $params pair]
    set figures [dict get $results ss_hot]
    set current [dict get $figures device_current]
    set density [expr {$current / [natrim::dda::width $device]}]
    set point [natrim::tables::point [natrim::dda::table pfet ss_hot] [dict get $device l] 0.0 \
        [expr {$source_node - $drain_node}] $density]
    lappend rows [row "gm/Id ss_hot" [dict get $point gm_id] [expr {[dict get $figures device_gm] / $current}] \
        [dict get $limits gm_id]]
    set noise [natrim::tables::noise [natrim::dda::noise_table pfet ss_hot] [dict get $device l] $density]
    set predicted [expr {sqrt(([dict get $noise thermal_w] + [dict get $noise flicker_w]) / [natrim::dda::width $device])}]
    lappend rows [row "noise ss_hot" $predicted [dict get $figures device_noise] [dict get $limits noise]]
    return $rows
}

proc natrim::dda::crosscheck::row {name predicted simulated limit} {
    set difference [natrim::figures::difference $simulated $predicted crosscheck $name]
    return [list $name $predicted $simulated $difference $limit [expr {abs($difference) <= $limit}]]
}

proc natrim::dda::crosscheck::main {} {
    set params [natrim::dda::read_params $natrim::dda::params_path]
    set folder [file join $natrim::dda::root build dda crosscheck]
    file delete -force $folder
    set rows [compare $params [simulate $folder $params]]
    set failed 0
    foreach row $rows {
        lassign $row name predicted simulated difference limit pass
        puts [format "%-16s predicted %-12.5g simulated %-12.5g %+6.2f %%  limit %4.1f %%  %s" \
            $name $predicted $simulated $difference $limit [natrim::figures::verdict $pass]]
        if {!$pass} {
            incr failed
        }
    }
    puts "crosscheck: [expr {$failed ? "FAIL, $failed of [llength $rows]" : "PASS"}]"
    return [expr {$failed ? 1 : 0}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [natrim::dda::crosscheck::main]
}
