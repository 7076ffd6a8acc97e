# ======================================================================
# mismatch.tcl    seeded mismatch samples of the DDA matched groups
# ======================================================================

namespace eval natrim::mismatch {
    variable root   [file dirname [file dirname [file normalize [info script]]]]
    variable deck   [file join $root char mismatch.sp]
    variable folder [file join $root build char mismatch]
    variable table  [file join $root build char mismatch.tsv]
    variable script char/mismatch.tcl

    # one ngspice run a seed, seeds 1 to count
    variable count 30

    # bias of the groups, V
    variable supply      3.3
    variable common_mode 1.65
    variable low_drain   0.95
    variable high_drain  2.6

    # limits: hand check in %, balance of the nominal run in V and A
    variable hand_limit      35.0
    variable offset_balance  1e-6
    variable current_balance 1e-11

    variable figure_names {
        mirror_gate sink_a sink_b sink_delta mirror_a mirror_b mirror_delta
        pair_offset pair_gm
    }
    variable columns {pair_offset_uV pair_gm_uS sink_delta_nA sink_input_uV mirror_delta_nA mirror_input_uV}
}

source [file join $natrim::mismatch::root blocks dda crosscheck.tcl]

# ----------------------------------------------------------------------
# Kit models
# ----------------------------------------------------------------------
proc natrim::mismatch::kit_folder {} {
    natrim::figures::require_pdk mismatch
    return [file join $::env(PDK_ROOT) sky130A libs.tech combined]
}

# Cards of one section of the kit library, with the sections it calls
# written out and every include by its whole path, as sign-off loads it.
proc natrim::mismatch::section_lines {path name} {
    set lines {}
    set inside 0
    set found 0
    foreach line [split [natrim::figures::read_text $path "kit file" mismatch] \n] {
        set line [string trim $line]
        if {!$inside} {
            if {[regexp {^\.lib\s+(\S+)$} $line -> section] && $section eq $name} {
                set inside 1
                set found 1
            }
            continue
        }
        if {[regexp {^\.endl\M} $line]} {
            set inside 0
            break
        }
        set words [lmap word [regexp -all -inline {\S+} $line] {string trim $word {"'}}]
        switch -glob -- $line {
            {.lib *} {
                lappend lines {*}[section_lines [file join [file dirname $path] [lindex $words 1]] [lindex $words 2]]
            }
            {.include *} {
                lappend lines ".include \"[file join [file dirname $path] [lindex $words 1]]\""
            }
            {.*} {
                lappend lines $line
            }
        }
    }
    if {!$found} {
        error "mismatch: $path has no section $name"
    }
    if {$inside} {
        error "mismatch: section $name of $path has no .endl"
    }
    return $lines
}

# The threshold matching constant of a thick-oxide device, in V um, after
# making sure that the device's subcircuit draws nothing else. A second
# live AGAUSS term (mobility, oxide) would make the hand check too small.
proc natrim::mismatch::threshold_constant {fet_text global_text kind} {
    set device sky130_fd_pr__${kind}_g5v0d10v5
    set term "sw_mm_vth0_$device*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)"
    set inside 0
    set draws {}
    foreach line [split $fet_text \n] {
        if {[regexp "^\\.subckt\\s+$device\\s" $line]} {
            set inside 1
            continue
        }
        if {!$inside} {
            continue
        }
        if {[regexp "^\\.ends\\s+$device\\M" $line]} {
            set inside 2
            break
        }
        if {![string match {\**} [string trim $line]] && [string match -nocase *agauss* $line]} {
            lappend draws [string trim $line]
        }
    }
    if {$inside != 2} {
        error "mismatch: no subcircuit $device in the kit's fet models"
    }
    if {[llength $draws] != 1 || ![string match {+ delvto =*} [lindex $draws 0]]
            || [string first $term [lindex $draws 0]] < 0} {
        error "mismatch: $device draws [llength $draws] mismatch terms, expected the threshold term alone: [join $draws { | }]"
    }
    if {![regexp -line "^\\+\\s*sw_mm_vth0_$device\\s*=\\s*(\\S+)" $global_text -> value]} {
        error "mismatch: no sw_mm_vth0_$device in the kit's global models"
    }
    if {![natrim::figures::is_number $value] || $value <= 0.0} {
        error "mismatch: sw_mm_vth0_$device is '$value', expected a positive number"
    }
    return [expr {double($value)}]
}

proc natrim::mismatch::section_factor {lines} {
    foreach line $lines {
        if {[regexp {^\.param\s+mismatch_factor\s*=\s*(\S+)$} $line -> value]} {
            if {![natrim::figures::is_number $value]} {
                error "mismatch: mismatch_factor is '$value', expected a number"
            }
            return [expr {double($value)}]
        }
    }
    error "mismatch: the section sets no mismatch_factor"
}

# ----------------------------------------------------------------------
# Circuit
# ----------------------------------------------------------------------
proc natrim::mismatch::device {params name kind} {
    if {![dict exists $params $name]} {
        error "mismatch: params hold no $name"
    }
    set device [dict get $params $name]
    foreach key {kind w l fingers} {
        if {![dict exists $device $key]} {
            error "mismatch: $name has no $key"
        }
    }
    if {[dict get $device kind] ne $kind} {
        error "mismatch: $name is [dict get $device kind], expected $kind"
    }
    return $device
}

# The crosscheck resistor writes every array in series, so any other
# connection is refused here.
proc natrim::mismatch::resistor_array {params name} {
    if {![dict exists $params $name]} {
        error "mismatch: params hold no $name"
    }
    set array [dict get $params $name]
    if {![dict exists $array connection] || [dict get $array connection] ni {series parallel}} {
        error "mismatch: $name must be a series or a parallel array"
    }
    return $array
}

proc natrim::mismatch::current {params name} {
    if {![dict exists $params currents $name]} {
        error "mismatch: params hold no $name current"
    }
    set value [dict get $params currents $name]
    if {![natrim::figures::is_number $value] || $value <= 0.0} {
        error "mismatch: $name current is '$value', expected a positive number"
    }
    return $value
}

# Three groups at tt and 27 C. drive is "diode" for the nominal run,
# where a third mirror device sets the mirror gate, or else the gate
# voltage that run found.
proc natrim::mismatch::netlist {params drive} {
    variable supply
    variable common_mode
    variable low_drain
    variable high_drain
    set transistor natrim::dda::crosscheck::transistor
    set resistor   natrim::dda::crosscheck::resistor

    set pair                [device $params pair pfet]
    set sink                [device $params sink nfet]
    set sink_bias           [device $params sink_bias nfet]
    set mirror              [device $params mirror pfet]
    set sink_degeneration   [resistor_array $params sink_degeneration]
    set bias_degeneration   [resistor_array $params bias_degeneration]
    set mirror_degeneration [resistor_array $params mirror_degeneration]

    set lines [list "* matched groups, written by mismatch.tcl" "vdd  vdd 0 $supply"]

    # input pair
    lappend lines [format "itail  vdd pair_source %.10g" [expr {2.0 * [current $params pair]}]] \
        "vgate_b  gate_b 0 $common_mode" "vgate_a  gate_a gate_b 0" \
        "vpair_a  pair_drain_a 0 $low_drain" "vpair_b  pair_drain_b 0 $low_drain"
    foreach side {a b} {
        set lines [$transistor $lines pair_$side pair_drain_$side gate_$side pair_source pair_source $pair]
    }

    # folding sinks
    lappend lines [format "isink_bias  vdd sink_gate %.10g" [current $params sink_bias]]
    set lines [$transistor $lines sink_bias sink_gate sink_gate sink_bias_source 0 $sink_bias]
    set lines [$resistor $lines bias_degeneration sink_bias_source 0 $bias_degeneration]
    foreach side {a b} {
        lappend lines "vsink_$side  sink_drain_$side 0 $low_drain"
        set lines [$transistor $lines sink_$side sink_drain_$side sink_gate sink_source_$side 0 $sink]
        set lines [$resistor $lines sink_degeneration_$side sink_source_$side 0 $sink_degeneration]
    }

    # pmos mirror
    foreach side {a b} {
        lappend lines "vmirror_$side  mirror_drain_$side 0 $high_drain"
        set lines [$transistor $lines mirror_$side mirror_drain_$side mirror_gate mirror_source_$side vdd $mirror]
        set lines [$resistor $lines mirror_degeneration_$side vdd mirror_source_$side $mirror_degeneration]
    }
    if {$drive eq "diode"} {
        set lines [$transistor $lines mirror_diode mirror_gate mirror_gate mirror_source_diode vdd $mirror]
        set lines [$resistor $lines mirror_degeneration_diode vdd mirror_source_diode $mirror_degeneration]
        lappend lines [format "imirror  mirror_gate 0 %.10g" [current $params cascode]]
    } elseif {[natrim::figures::is_number $drive] && $drive > 0.0 && $drive < $supply} {
        lappend lines [format "vmirror_gate  mirror_gate 0 %.10g" $drive]
    } else {
        error "mismatch: mirror drive must be diode or a gate voltage inside the supply, got '$drive'"
    }
    return "[join $lines \n]\n"
}

# ----------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------
proc natrim::mismatch::deck_text {text models seed circuit} {
    if {![string is integer -strict $seed] || $seed < 1} {
        error "mismatch: seed must be a positive integer, got '$seed'"
    }
    set prefix mismatch
    set models [string map {\\ \\\\ & \\&} [join $models \n]]
    set text [natrim::figures::rewrite $text {^\.lib\s+"\S+/sky130\.lib\.spice"\s+\S+$} $models models $prefix]
    set text [natrim::figures::rewrite $text {^\.option seed=\d+$} ".option seed=$seed" seed $prefix]
    return [natrim::figures::include $text {^\.include\s+"mismatch_circuit\.spice"$} $circuit $prefix]
}

# The kit's spinit goes into every run folder as .spiceinit, as sign-off
# sets the same options. ngbehavior=hsa changes the order of the draws,
# so without it a seed would not draw as it does under sign-off.
proc natrim::mismatch::run_entry {folder name text models seed circuit} {
    set run [file join $folder $name]
    file mkdir $run
    set spinit [file join [kit_folder] spinit]
    if {![file exists $spinit]} {
        error "mismatch: no ngspice start-up file at $spinit"
    }
    file copy -force $spinit [file join $run .spiceinit]
    set path [file join $run circuit.spice]
    natrim::figures::write_report $path $circuit
    return [list [file join $run mismatch.sp] [deck_text $text $models $seed $path] -condition $name -directory $run]
}

proc natrim::mismatch::sample_figures {output name} {
    variable figure_names
    set prefix "mismatch $name"
    set figures [natrim::figures::require [natrim::figures::parse $output $prefix] $figure_names $prefix]
    if {!([dict get $figures pair_gm] > 0.0)} {
        error "$prefix: pair gm is [dict get $figures pair_gm] S, expected a positive value"
    }
    return $figures
}

# every output is a sample, seeds counted from 1; one bad output fails all
proc natrim::mismatch::read_samples {outputs} {
    set samples {}
    set seed 0
    foreach output $outputs {
        incr seed
        lappend samples $seed [sample_figures $output "seed $seed"]
    }
    return $samples
}

proc natrim::mismatch::check_balance {figures} {
    variable offset_balance
    variable current_balance
    set offset [dict get $figures pair_offset]
    if {abs($offset) > $offset_balance} {
        error [format "mismatch: the nominal pair is off balance by %.3g V, limit %.3g V" $offset $offset_balance]
    }
    foreach name {sink_delta mirror_delta} {
        set value [dict get $figures $name]
        if {abs($value) > $current_balance} {
            error [format "mismatch: the nominal %s is %.3g A, limit %.3g A" $name $value $current_balance]
        }
    }
    return $figures
}

# A nominal tt run first, for the mirror gate voltage, then one tt_mm
# run a seed, in batches. Returns the nominal figures and the
# figures of every seed by seed.
proc natrim::mismatch::simulate {folder params count} {
    variable deck
    if {![string is integer -strict $count] || $count < 1} {
        error "mismatch: sample count must be a positive integer, got '$count'"
    }
    set library [file join [kit_folder] sky130.lib.spice]
    set text [natrim::figures::read_text $deck]

    set entry [run_entry $folder nominal $text [section_lines $library tt] 1 [netlist $params diode]]
    set nominal [check_balance [sample_figures [lindex [natrim::figures::simulate_all [list $entry] mismatch] 0] nominal]]

    set models [section_lines $library tt_mm]
    set circuit [netlist $params [dict get $nominal mirror_gate]]
    set runs {}
    for {set seed 1} {$seed <= $count} {incr seed} {
        lappend runs [run_entry $folder seed$seed $text $models $seed $circuit]
    }
    set outputs [natrim::figures::simulate_batched $runs mismatch]
    return [dict create nominal $nominal samples [read_samples $outputs]]
}

# ----------------------------------------------------------------------
# Statistics
# ----------------------------------------------------------------------
# per seed: offset uV, gm uS, then each current difference in nA and
# referred to the input through the pair gm, in uV
proc natrim::mismatch::rows {samples} {
    set rows {}
    foreach {seed figures} $samples {
        set gm [dict get $figures pair_gm]
        set sink [dict get $figures sink_delta]
        set mirror [dict get $figures mirror_delta]
        lappend rows [list $seed [expr {1e6 * [dict get $figures pair_offset]}] [expr {1e6 * $gm}] \
            [expr {1e9 * $sink}] [expr {1e6 * $sink / $gm}] [expr {1e9 * $mirror}] [expr {1e6 * $mirror / $gm}]]
    }
    return $rows
}

# mean, sample standard deviation (n - 1) and |mean| + 3 sigma
proc natrim::mismatch::statistics {values} {
    if {[llength $values] < 2} {
        error "mismatch: statistics need two values or more, got [llength $values]"
    }
    set sum 0.0
    foreach value $values {
        if {![natrim::figures::is_number $value]} {
            error "mismatch: sample value '$value' is not a number"
        }
        set sum [expr {$sum + $value}]
    }
    set mean [expr {$sum / [llength $values]}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    set sigma [expr {sqrt($squares / ([llength $values] - 1))}]
    return [dict create mean $mean sigma $sigma bound [expr {abs($mean) + 3.0 * $sigma}]]
}

# Two input pairs, one for each port, and independent groups.
proc natrim::mismatch::stage_sigma {pair sink mirror} {
    return [expr {sqrt(2.0 * $pair ** 2 + $sink ** 2 + $mirror ** 2)}]
}

# Statistics of every column, by column name, and the first-stage sigma.
# The run needs exactly seeds 1 to count.
proc natrim::mismatch::summary {rows count} {
    variable columns
    set seeds [lmap row $rows {lindex $row 0}]
    set expected {}
    for {set seed 1} {$seed <= $count} {incr seed} {
        lappend expected $seed
    }
    if {$seeds ne $expected} {
        error "mismatch: [llength $rows] samples of seeds [join $seeds {, }], the run needs seeds 1 to $count"
    }
    set summary [dict create]
    set index 0
    foreach column $columns {
        incr index
        dict set summary $column [statistics [lmap row $rows {lindex $row $index}]]
    }
    dict set summary stage_uV [stage_sigma [dict get $summary pair_offset_uV sigma] \
        [dict get $summary sink_input_uV sigma] [dict get $summary mirror_input_uV sigma]]
    return $summary
}

# ----------------------------------------------------------------------
# Hand check
# ----------------------------------------------------------------------
# Pelgrom: every finger draws constant / sqrt(W L), so a side of n
# fingers draws that over sqrt(n) and the pair difference sqrt(2) more.
proc natrim::mismatch::hand_sigma {constant factor device} {
    foreach key {fingers w l} {
        if {![dict exists $device $key]} {
            error "mismatch: the pair has no $key"
        }
    }
    dict with device {}
    return [expr {sqrt(2.0) * $constant * $factor / sqrt($fingers * $w * $l)}]
}

# difference of the simulated over the hand sigma in %, and its verdict
proc natrim::mismatch::hand_check {simulated hand} {
    variable hand_limit
    set difference [natrim::figures::difference $simulated $hand mismatch "offset sigma" simulated]
    return [list $difference [expr {abs($difference) <= $hand_limit}]]
}

proc natrim::mismatch::kit_hand_sigma {params} {
    set folder [kit_folder]
    set constant [threshold_constant [natrim::figures::read_text [file join $folder continuous models_fet.spice] "kit file" mismatch] \
        [natrim::figures::read_text [file join $folder continuous models_global.spice] "kit file" mismatch] pfet]
    set factor [section_factor [section_lines [file join $folder sky130.lib.spice] tt_mm]]
    return [hand_sigma $constant $factor [device $params pair pfet]]
}

# ----------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------
proc natrim::mismatch::table_text {rows summary count} {
    variable columns
    variable script
    set rule [string repeat = 70]
    set lines [list "# $rule" "# mismatch.tsv    written by $script" "# $rule" \
        "# tt_mm at 27 C, seeds 1 to $count, one ngspice run a seed" \
        "# bound is |mean| + 3 sigma, sigma over n - 1" \
        "# stage_sigma_uV is sqrt(2 pair^2 + sink^2 + mirror^2) of the input sigmas" \
        [join [linsert $columns 0 seed] \t]]
    foreach row $rows {
        lappend lines [join [lmap value $row {format %.6g $value}] \t]
    }
    foreach quantity {mean sigma bound} {
        lappend lines [join [linsert [lmap column $columns {format %.6g [dict get $summary $column $quantity]}] 0 $quantity] \t]
    }
    lappend lines [join [concat stage_sigma_uV [format %.6g [dict get $summary stage_uV]] \
        [lrepeat [expr {[llength $columns] - 1}] -]] \t]
    return "[join $lines \n]\n"
}

proc natrim::mismatch::print_summary {summary} {
    puts [format "%-22s %10s %10s %14s %12s" group mean sigma "|mean|+3sigma" "input sigma"]
    foreach {label column input} {
        "pair offset (uV)"  pair_offset_uV  pair_offset_uV
        "sink delta (nA)"   sink_delta_nA   sink_input_uV
        "mirror delta (nA)" mirror_delta_nA mirror_input_uV
        "pair gm (uS)"      pair_gm_uS      {}
    } {
        set statistics [dict get $summary $column]
        puts [format "%-22s %10.3f %10.3f %14.3f %12s" $label [dict get $statistics mean] \
            [dict get $statistics sigma] [dict get $statistics bound] \
            [expr {$input eq "" ? "" : [format %.2f [dict get $summary $input sigma]]}]]
    }
    puts [format "%-22s %10s %10.2f" "first stage (uV)" "" [dict get $summary stage_uV]]
}

proc natrim::mismatch::main {} {
    variable folder
    variable table
    variable count
    variable hand_limit
    set start [clock milliseconds]
    set params [natrim::dda::read_params $natrim::dda::params_path]
    set hand [kit_hand_sigma $params]
    file delete -force $folder $table

    set measured [simulate $folder $params $count]
    set rows [rows [dict get $measured samples]]
    set summary [summary $rows $count]
    natrim::figures::write_report $table [table_text $rows $summary $count]

    print_summary $summary
    set simulated [expr {1e-6 * [dict get $summary pair_offset_uV sigma]}]
    lassign [hand_check $simulated $hand] difference pass
    puts [format "pair offset sigma: simulated %.1f uV, hand %.1f uV, %+.1f %%, limit %.0f %% %s" \
        [expr {1e6 * $simulated}] [expr {1e6 * $hand}] $difference $hand_limit [natrim::figures::verdict $pass]]
    puts "mismatch: $count samples in [file tail $table], [expr {([clock milliseconds] - $start) / 1000}] s"
    puts "mismatch: [expr {$pass ? "PASS" : "FAIL"}]"
    return [expr {$pass ? 0 : 1}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [natrim::mismatch::main]
}
