# ======================================================================
# figures.tcl    ngspice runs, figures and report tables
# ======================================================================

namespace eval natrim::figures {}

# ----------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------
proc natrim::figures::is_number {text} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]
}

# Every `name = value` line is a figure and must hold a plain decimal
# number, so nan, inf and an empty value fail. ngspice goes on after a
# failed let or meas and echoes the vector's previous value, so any of its
# error lines fails the whole run, even one that follows other text.
proc natrim::figures::parse {text prefix} {
    set figures [dict create]
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp {Error:|ERROR|Warning from checkvalid|failed} $line]} {
            error "$prefix: ngspice reported: $line"
        }
        if {![regexp {^([a-z][a-z0-9_]*)\s+=(.*)$} $line -> name value]} {
            continue
        }
        set value [string trim $value]
        if {![is_number $value]} {
            error "$prefix: figure $name is not a number: '$value'"
        }
        if {[dict exists $figures $name]} {
            error "$prefix: figure $name is printed twice"
        }
        dict set figures $name [expr {double($value)}]
    }
    return $figures
}

proc natrim::figures::require {figures names prefix} {
    foreach name $names {
        if {![dict exists $figures $name]} {
            error "$prefix: no figure $name"
        }
    }
    return $figures
}

# ----------------------------------------------------------------------
# Locked corners
# ----------------------------------------------------------------------
# Every [[name]] table of a limits file as a list of dicts, each value
# with its quotes dropped. what names a bad line in the error.
proc natrim::figures::array_tables {text name what prefix} {
    set tables {}
    set inside 0
    foreach line [split $text \n] {
        if {[regexp {^\s*\[(\[?)\s*([A-Za-z_.]+)\s*\]\]?\s*(#.*)?$} $line -> array table]} {
            if {$inside} {
                lappend tables $current
            }
            set inside [expr {$array eq "\[" && $table eq $name}]
            set current [dict create]
            continue
        }
        if {!$inside} {
            continue
        }
        set line [string trim [regsub {#.*$} $line {}]]
        if {$line eq ""} {
            continue
        }
        if {![regexp {^([a-z_]+)\s*=\s*("[^"]*"|\S+)$} $line -> key value]} {
            error "$prefix: unreadable $what line '$line'"
        }
        dict set current $key [string trim $value {"}]
    }
    if {$inside} {
        lappend tables $current
    }
    return $tables
}

# Reads name, process, vdd, temp, res and cap of every [[corner]] table
# of the limits file, by corner name. A corner without res or cap takes
# the typical passive corner.
proc natrim::figures::locked_corners {text prefix} {
    set corners [array_tables $text corner corner $prefix]
    set result {}
    foreach corner $corners {
        foreach key {name process vdd temp} {
            if {![dict exists $corner $key]} {
                error "$prefix: a locked corner has no $key: $corner"
            }
        }
        set corner [dict merge {res typ cap typ} $corner]
        dict with corner {}
        if {![is_number $vdd] || ![is_number $temp]} {
            error "$prefix: corner $name has vdd '$vdd' and temp '$temp', expected numbers"
        }
        foreach key {res cap} {
            if {[dict get $corner $key] ni {typ high low}} {
                error "$prefix: corner $name has $key '[dict get $corner $key]', expected typ, high or low"
            }
        }
        lappend result $name [dict create process $process supply [expr {double($vdd)}] \
            celsius [expr {double($temp)}] res $res cap $cap]
    }
    if {[llength $result] == 0} {
        error "$prefix: no locked corner found"
    }
    return $result
}

# ----------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------
# The worst of values by name: the largest against a max, the least
# against a min. Ties keep the first name.
proc natrim::figures::worst {values sense prefix} {
    if {[dict size $values] == 0} {
        error "$prefix: no values to pick the worst from"
    }
    if {$sense ni {min max}} {
        error "$prefix: sense must be min or max, got '$sense'"
    }
    set pick {}
    dict for {name value} $values {
        if {![is_number $value]} {
            error "$prefix: value of $name is not a number: '$value'"
        }
        if {$pick eq "" || ($sense eq "max" && $value > [lindex $pick 1])
                || ($sense eq "min" && $value < [lindex $pick 1])} {
            set pick [list $name $value]
        }
    }
    return $pick
}

# The difference is the larger value over the smaller, less one, so that
# swapping the two values keeps its size. Its sign is positive when the
# value named by positive (hand or simulated) is the larger.
proc natrim::figures::difference {simulated hand prefix quantity {positive hand}} {
    foreach {label value} [list simulated $simulated hand $hand] {
        if {![is_number $value] || !($value > 0.0 && $value < 1e30)} {
            error "$prefix: $label $quantity must be a positive number, got '$value'"
        }
    }
    switch -- $positive {
        hand      {lassign [list $simulated $hand] reference value}
        simulated {lassign [list $hand $simulated] reference value}
        default   {error "$prefix: positive must be hand or simulated, got '$positive'"}
    }
    if {$value >= $reference} {
        return [expr {100.0 * ($value / $reference - 1.0)}]
    }
    return [expr {-100.0 * ($reference / $value - 1.0)}]
}

proc natrim::figures::within {simulated hand limit prefix quantity} {
    return [expr {abs([difference $simulated $hand $prefix $quantity]) <= $limit}]
}

# ----------------------------------------------------------------------
# Deck runs
# ----------------------------------------------------------------------
# ngspice reads "27 -40" in a compose line as 27 - 40, so a negative
# value is bracketed.
proc natrim::figures::list_line {values} {
    return [join [lmap value $values {format [expr {$value < 0 ? "(%g)" : "%g"}] $value}] " "]
}

# ngspice processes at once: the machine's cores, never more than two,
# as the machine is shared
proc natrim::figures::workers {} {
    if {[catch {exec nproc} count] || ![string is integer -strict $count] || $count < 1} {
        return 1
    }
    return [expr {min($count, 2)}]
}

proc natrim::figures::require_pdk {prefix} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "$prefix: PDK_ROOT is not set"
    }
}

# the extracted netlist that signoff characterises, never a stale one
proc natrim::figures::extract {root config cell prefix} {
    if {[auto_execok signoff] eq ""} {
        error "$prefix: the signoff command is not on this machine"
    }
    set netlist [file join $root build extracted $cell.spice]
    set here [pwd]
    cd $root
    try {
        file delete $netlist
        if {[catch {exec signoff extract $config $cell 2>@1} output]} {
            error "$prefix: signoff extract failed on $cell\n$output"
        }
    } finally {
        cd $here
    }
    if {![file exists $netlist]} {
        error "$prefix: signoff extract wrote no $netlist"
    }
    return $netlist
}

# A file's text. Given what and prefix, a missing file fails with a
# message that names it.
proc natrim::figures::read_text {path {what {}} {prefix {}}} {
    if {$what ne "" && ![file exists $path]} {
        error "$prefix: no $what at $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc natrim::figures::rewrite {text pattern replacement what prefix} {
    set count [regsub -all -line $pattern $text $replacement text]
    if {$count != 1} {
        error "$prefix: deck has $count $what lines, expected one"
    }
    return $text
}

# The path is escaped because regsub would read & and \ in it as
# references to the match.
proc natrim::figures::include {text pattern netlist prefix} {
    set line [string map {\\ \\\\ & \\&} ".include \"$netlist\""]
    return [rewrite $text $pattern $line include $prefix]
}

# Writes the run copy of a deck to path and returns what ngspice printed.
# -condition names the run in the error, and -directory is where ngspice
# runs, for a deck that includes files by relative path.
proc natrim::figures::simulate {path text prefix args} {
    return [lindex [simulate_all [list [list $path $text {*}$args]] $prefix] 0]
}

# Runs decks in batches of workers, one ngspice process each, and returns
# what each printed, in the order of the runs.
proc natrim::figures::simulate_batched {runs prefix} {
    set workers [workers]
    set outputs {}
    for {set first 0} {$first < [llength $runs]} {incr first $workers} {
        lappend outputs {*}[simulate_all [lrange $runs $first [expr {$first + $workers - 1}]] $prefix]
    }
    return $outputs
}

# Runs decks side by side, one ngspice process each. Every run is the
# deck path and its text, followed by the options of simulate. Returns
# what each run printed, in the order of the runs.
proc natrim::figures::simulate_all {runs prefix} {
    set started {}
    foreach run $runs {
        set options [dict create -condition {} -directory {}]
        foreach {option value} [lrange $run 2 end] {
            if {![dict exists $options $option]} {
                error "$prefix: unknown simulate option '$option'"
            }
            dict set options $option $value
        }
        lassign $run path text
        file mkdir [file dirname $path]
        set channel [open $path w]
        puts -nonewline $channel $text
        close $channel

        # the child process starts in the current folder
        set here [pwd]
        if {[dict get $options -directory] ne ""} {
            cd [dict get $options -directory]
        }
        try {
            lappend started [open |[list ngspice -b $path 2>@1] r] [dict get $options -condition]
        } finally {
            cd $here
        }
    }
    set outputs {}
    set failures {}
    foreach {channel condition} $started {
        set output [read $channel]
        if {[catch {close $channel}]} {
            set message "$prefix: ngspice failed"
            if {$condition ne ""} {
                append message " on $condition"
            }
            lappend failures "$message\n[join [lrange [split $output \n] end-9 end] \n]"
        }
        lappend outputs $output
    }
    if {[llength $failures]} {
        error [join $failures \n]
    }
    return $outputs
}

# ----------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------
proc natrim::figures::verdict {pass} {
    return [expr {$pass ? "pass" : "fail"}]
}

# Prints each check and its verdict, then the verdict of the run, and
# returns the exit code. pattern formats the name, value and limit.
proc natrim::figures::conclude {checks pattern prefix} {
    set failed 0
    foreach check $checks {
        lassign $check name value limit pass
        puts "[format $pattern $name $value $limit] [verdict $pass]"
        if {!$pass} {
            incr failed
        }
    }
    if {$failed && [llength $checks] > 1} {
        puts "$prefix: FAIL, $failed of [llength $checks] checks"
        return 1
    }
    if {$failed} {
        puts "$prefix: FAIL"
        return 1
    }
    puts "$prefix: PASS"
    return 0
}

proc natrim::figures::write_report {path text} {
    set channel [open $path w]
    fconfigure $channel -encoding utf-8
    puts -nonewline $channel $text
    close $channel
}

# reStructuredText simple table, columns as wide as their widest cell
proc natrim::figures::table {header rows} {
    set widths [lmap cell $header {string length $cell}]
    foreach row $rows {
        set index 0
        foreach cell $row {
            lset widths $index [expr {max([lindex $widths $index], [string length $cell])}]
            incr index
        }
    }
    set rule [join [lmap width $widths {string repeat = $width}] "  "]
    set lines [list $rule]
    foreach row [linsert $rows 0 $header] {
        set cells {}
        foreach cell $row width $widths {
            lappend cells [format %-*s $width $cell]
        }
        lappend lines [string trimright [join $cells "  "]]
        if {$row eq $header} {
            lappend lines $rule
        }
    }
    lappend lines $rule
    return [join $lines \n]
}
