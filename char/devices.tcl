# ======================================================================
# devices.tcl    gm/Id and noise tables of the thick-oxide devices
# ======================================================================

namespace eval natrim::devices {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable deck   [file join $root char devices.sp]
    variable limits [file join $root signoff natrim.limits.toml]
    variable script char/devices.tcl

    variable kinds {nfet pfet}
    variable width 10

    # tt at both ends of the range, for the bias reference's temperature check
    variable extra_conditions {
        tt_cold {process tt celsius -40.0 res typ cap typ}
        tt_hot  {process tt celsius 125.0 res typ cap typ}
    }

    # magnitudes, gate and noise_gate as start, stop and step
    variable grid {
        lengths    {0.5 1 2 4 8 16}
        vsb        {0 0.5 1.0 1.5 2.0}
        vds        {0.05 0.2 0.5 1.0 1.65 2.5 3.3}
        gate       {0.2 3.3 0.025}
        noise_gate {0.2 3.3 0.05}
    }

    # noise bias, fixed in the deck
    variable noise_vsb   0
    variable noise_vds   1.0
    variable frequency   20000
    variable noise_floor 1e-12
}

source [file join $natrim::devices::root char figures.tcl]
source [file join $natrim::devices::root char tables.tcl]

# ----------------------------------------------------------------------
# Conditions
# ----------------------------------------------------------------------
# Every locked corner by its name, then tt_cold and tt_hot unless a
# locked corner already has that name.
proc natrim::devices::conditions {locked} {
    variable extra_conditions
    set conditions [dict create]
    dict for {name corner} $locked {
        dict set conditions $name [dict create process [dict get $corner process] \
            celsius [dict get $corner celsius] res [dict get $corner res] cap [dict get $corner cap]]
    }
    dict for {name condition} $extra_conditions {
        if {![dict exists $conditions $name]} {
            dict set conditions $name $condition
        }
    }
    return $conditions
}

proc natrim::devices::device_name {kind} {
    if {$kind ni {nfet pfet}} {
        error "devices: device kind must be nfet or pfet, got '$kind'"
    }
    return sky130_fd_pr__${kind}_g5v0d10v5
}

# ----------------------------------------------------------------------
# Grid
# ----------------------------------------------------------------------
# ngspice reads a one-value compose as a scalar, which its loops cannot
# index, so every list holds two or more values.
proc natrim::devices::check_grid {grid} {
    foreach name {lengths vsb vds gate noise_gate} {
        if {![dict exists $grid $name]} {
            error "devices: grid has no $name list"
        }
        set values [dict get $grid $name]
        foreach value $values {
            if {![natrim::figures::is_number $value] || $value < 0.0} {
                error "devices: grid $name value '$value' must be a number, zero or above"
            }
        }
        if {[llength $values] < 2} {
            error "devices: grid $name has [llength $values] values, the deck needs two or more"
        }
    }
    foreach name {gate noise_gate} {
        if {[llength [dict get $grid $name]] != 3} {
            error "devices: grid $name must be start, stop and step, got '[dict get $grid $name]'"
        }
        lassign [dict get $grid $name] start stop step
        if {!($step > 0.0 && $stop > $start)} {
            error "devices: grid $name must rise from start to stop by a positive step, got '[dict get $grid $name]'"
        }
    }
    foreach name {lengths vsb vds} {
        set values [dict get $grid $name]
        if {[lsort -real -unique $values] ne $values} {
            error "devices: grid $name must rise, got '$values'"
        }
    }
    foreach length [dict get $grid lengths] {
        if {!($length >= 0.5 && $length <= 20.0)} {
            error "devices: L $length um lies outside the thick-oxide bins (0.5 to 20 um)"
        }
    }
    return $grid
}

# gate voltages of a start, stop and step, as the deck counts them
proc natrim::devices::gate_values {sweep} {
    lassign $sweep start stop step
    set count [expr {int(floor(($stop - $start) / $step + 1e-6)) + 1}]
    set values {}
    for {set index 0} {$index < $count} {incr index} {
        lappend values [expr {$start + $index * $step}]
    }
    return $values
}

# ----------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------

# one finger per length, its drain current sensed as v(outN)
proc natrim::devices::lengths_netlist {kind lengths} {
    variable width
    set device [device_name $kind]
    set lines [list "* one finger per length, written by devices.tcl"]
    set number 0
    foreach length $lengths {
        incr number
        lappend lines \
            [format "xm%d      d%d  g  s  b  %s  w=%g l=%g nf=1" $number $number $device $width $length] \
            [format "vsense%d  d   d%d  0" $number $number] \
            [format "hsense%d  out%d  0  vsense%d  1" $number $number $number]
    }
    return "[join $lines \n]\n"
}

proc natrim::devices::run_deck {text kind process celsius grid netlist} {
    check_grid $grid
    device_name $kind
    if {$process ni {tt ss ff}} {
        error "devices: process must be tt, ss or ff, got '$process'"
    }
    if {![natrim::figures::is_number $celsius]} {
        error "devices: temperature '$celsius' is not a number"
    }
    set prefix devices
    set polarity [expr {$kind eq "pfet" ? -1 : 1}]
    set text [natrim::figures::rewrite $text {^(\.lib\s+"\S+/sky130\.lib\.spice"\s+)\S+$} "\\1$process" corner $prefix]
    set text [natrim::figures::rewrite $text {^\.temp\s+.*$} ".temp [format %g $celsius]" temperature $prefix]
    set text [natrim::figures::include $text {^\.include\s+"devices_lengths\.spice"$} $netlist $prefix]
    set text [natrim::figures::rewrite $text {^(set kind\s+= ).*$} "\\1$kind" kind $prefix]
    set text [natrim::figures::rewrite $text {^(let polarity = ).*$} "\\1$polarity" polarity $prefix]
    foreach name {lengths vsb vds gate noise_gate} {
        set text [natrim::figures::rewrite $text "^(compose $name\\s+values\\s+).*\$" \
            "\\1[natrim::figures::list_line [dict get $grid $name]]" "$name list" $prefix]
    }
    return $text
}

# ----------------------------------------------------------------------
# Raw data
# ----------------------------------------------------------------------
# A wrdata file with its vector names, read as a dict of columns. Every
# line must hold one number per name.
proc natrim::devices::read_data {path} {
    if {![file exists $path]} {
        error "devices: ngspice wrote no $path"
    }
    set lines [split [string trim [natrim::figures::read_text $path] \n] \n]
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[llength $names] < 2 || [natrim::figures::is_number [lindex $names 0]]} {
        error "devices: $path has no row of vector names"
    }
    set data [dict create]
    foreach name $names {
        dict set data $name {}
    }
    if {[dict size $data] != [llength $names]} {
        error "devices: $path names a vector twice"
    }
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != [llength $names]} {
            error "devices: $path:$number: [llength $values] values, expected [llength $names]"
        }
        foreach name $names value $values {
            if {![natrim::figures::is_number $value]} {
                error "devices: $path:$number: $name '$value' is not a number"
            }
            dict lappend data $name [expr {double($value)}]
        }
    }
    if {$number < 2} {
        error "devices: $path holds no data"
    }
    return $data
}

proc natrim::devices::column {data name path} {
    if {![dict exists $data $name]} {
        error "devices: $path has no vector $name"
    }
    return [dict get $data $name]
}

proc natrim::devices::instance {kind number} {
    return m.xm$number.msky130_fd_pr__${kind}_g5v0d10v5
}

# ----------------------------------------------------------------------
# Table rows
# ----------------------------------------------------------------------
proc natrim::devices::number {value} {
    return [format %.6g $value]
}

# Rows of one dc sweep, one per gate voltage and length. BSIM4 gives
# the PFET's id, vth and vdsat as magnitudes already and cgd as the
# negative derivative, so only cgd takes its magnitude. Its cgg and cgd
# are intrinsic and leave out the overlap and fringe terms. An AC run of
# a 10/2 NFET at VGS 1.5 V gave 49.3 fF at the gate against a cgg of 43.0 fF.
proc natrim::devices::dc_rows {data path kind grid vsb vds} {
    variable width
    set gates [gate_values [dict get $grid gate]]
    set polarity [expr {$kind eq "pfet" ? -1 : 1}]
    set sweep [column $data v-sweep $path]
    if {[llength $sweep] != [llength $gates]} {
        error "devices: $path has [llength $sweep] gate points, expected [llength $gates]"
    }
    foreach value $sweep gate $gates {
        if {abs($polarity * $value - $gate) > 1e-9} {
            error "devices: $path swept the gate to [format %g $value] V where [format %g $gate] V was due"
        }
    }
    set rows {}
    set number 0
    foreach length [dict get $grid lengths] {
        incr number
        set device [instance $kind $number]
        set lists {}
        foreach quantity {id gm gds cgg cgd vth vdsat} {
            lappend lists [column $data @$device\[$quantity\] $path]
        }
        for {set index 0} {$index < [llength $gates]} {incr index} {
            set gate [lindex $gates $index]
            lassign [lmap list $lists {lindex $list $index}] id gm gds cgg cgd vth vdsat
            set where "at L $length um, VSB $vsb V, VDS $vds V, VGS [format %g $gate] V"
            if {!($id > 0.0)} {
                error "devices: $path has id [format %g $id] A $where, expected a positive current"
            }
            foreach quantity {gm gds cgg vth vdsat} {
                if {[set $quantity] < 0.0} {
                    error "devices: $path has $quantity [format %g [set $quantity]] $where, expected a magnitude"
                }
            }
            lappend rows [list [number $length] [number $vsb] [number $vds] [number $gate] \
                [number [expr {$id / $width}]] [number [expr {$gm / $id}]] [number [expr {$gds / $id}]] \
                [number [expr {$cgg / $width}]] [number [expr {abs($cgd) / $width}]] \
                [number $vth] [number $vdsat]]
        }
    }
    return $rows
}

# Rows of the noise sweep of one length. The device's own total and its
# 1/f generator give the thermal part as the difference of squares, and
# the output total must be the device's, so no other device is heard.
# Points below the current floor are left out.
proc natrim::devices::noise_rows {data path kind grid length number} {
    variable width
    variable frequency
    variable noise_floor
    set device [instance $kind $number]
    set gates [gate_values [dict get $grid noise_gate]]
    set lists {}
    foreach vector [list frequency noise_vgs noise_id noise_gm onoise.$device.1overf onoise.$device onoise_spectrum] {
        lappend lists [column $data $vector $path]
    }
    if {[llength [lindex $lists 1]] != [llength $gates]} {
        error "devices: $path has [llength [lindex $lists 1]] noise points, expected [llength $gates]"
    }
    set rows {}
    for {set index 0} {$index < [llength $gates]} {incr index} {
        set gate [lindex $gates $index]
        lassign [lmap list $lists {lindex $list $index}] at vgs id gm flicker total output
        set where "at L $length um, VGS [format %g $gate] V"
        if {abs($at - $frequency) > 1e-6 || abs($vgs - $gate) > 1e-9} {
            error "devices: $path has a point at [format %g $at] Hz, VGS [format %g $vgs] V where $frequency Hz, VGS [format %g $gate] V was due"
        }
        if {!($id > 0.0 && $gm > 0.0)} {
            error "devices: $path has id [format %g $id] A and gm [format %g $gm] S $where, expected both positive"
        }
        if {abs($output - $total) > 1e-6 * $total} {
            error "devices: $path has output noise [format %g $output] against the device's own [format %g $total] $where"
        }
        set thermal [expr {$total * $total - $flicker * $flicker}]
        if {!($thermal > 0.0 && $flicker > 0.0)} {
            error "devices: $path has total noise [format %g $total] and 1/f noise [format %g $flicker] $where"
        }
        if {$id / $width < $noise_floor} {
            continue
        }
        set scale [expr {$width / ($gm * $gm)}]
        lappend rows [list [number $length] [number $gate] [number [expr {$id / $width}]] \
            [number [expr {$gm / $id}]] [number [expr {$thermal * $scale}]] \
            [number [expr {$flicker * $flicker * $scale}]]]
    }
    return $rows
}

# ----------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------

# Every figure the deck echoes must match the grid it was given, and
# every analysis must have run at the condition's temperature.
proc natrim::devices::check_run {output grid celsius prefix} {
    variable noise_vsb
    variable noise_vds
    set figures [natrim::figures::parse $output $prefix]
    set expected [dict create noise_vsb $noise_vsb noise_vds $noise_vds]
    set points [llength [gate_values [dict get $grid noise_gate]]]
    set number 0
    foreach length [dict get $grid lengths] {
        incr number
        dict set expected length$number $length
        dict set expected noise${number}_points $points
    }
    set row 0
    foreach vsb [dict get $grid vsb] {
        set column 0
        foreach vds [dict get $grid vds] {
            dict set expected dc${row}_${column}_vsb $vsb
            dict set expected dc${row}_${column}_vds $vds
            incr column
        }
        incr row
    }
    natrim::figures::require $figures [dict keys $expected] $prefix
    dict for {name value} $expected {
        if {abs([dict get $figures $name] - $value) > 1e-9} {
            error "$prefix: deck ran $name = [dict get $figures $name], not $value"
        }
    }
    set temperatures [regexp -all -inline {Doing analysis at TEMP = (\S+)} $output]
    if {[llength $temperatures] == 0} {
        error "$prefix: ngspice printed no analysis temperature"
    }
    foreach {line temperature} $temperatures {
        if {![natrim::figures::is_number $temperature] || abs($temperature - $celsius) > 1e-6} {
            error "$prefix: an analysis ran at $temperature C, not $celsius C"
        }
    }
}

proc natrim::devices::header {name kind process celsius what extra} {
    variable width
    set device [device_name $kind]
    set lines [list \
        [format "# %-14s %s %s, written by %s" $name.tsv $device $what $natrim::devices::script] \
        [format "# %-9s %s" device $device] \
        [format "# %-9s %s" process $process] \
        [format "# %-9s %g" celsius $celsius] \
        [format "# %-9s %g" w $width]]
    foreach {key value} $extra {
        lappend lines [format "# %-9s %s" $key $value]
    }
    return $lines
}

# Reads one finished run and writes its two tables, each read back by
# the strict reader. Returns the paths.
proc natrim::devices::write_tables {folder tables kind name condition grid output} {
    variable noise_vsb
    variable noise_vds
    variable frequency
    set prefix "devices: ${kind}_$name"
    set process [dict get $condition process]
    set celsius [dict get $condition celsius]
    check_run $output $grid $celsius $prefix

    set rows {}
    set row 0
    foreach vsb [dict get $grid vsb] {
        set column 0
        foreach vds [dict get $grid vds] {
            set path [file join $folder dc_${row}_${column}.txt]
            lappend rows {*}[dc_rows [read_data $path] $path $kind $grid $vsb $vds]
            incr column
        }
        incr row
    }
    set noise {}
    set number 0
    foreach length [dict get $grid lengths] {
        incr number
        set path [file join $folder noise_$number.txt]
        lappend noise {*}[noise_rows [read_data $path] $path $kind $grid $length $number]
    }

    file mkdir $tables
    set written {}
    foreach {file what extra columns body} [list \
            ${kind}_$name table {} $natrim::tables::dc_columns [lsort -real -index 0 $rows] \
            ${kind}_${name}_noise "noise table" [list frequency $frequency vds $noise_vds vsb $noise_vsb] \
            $natrim::tables::noise_columns $noise] {
        set lines [header $file $kind $process $celsius $what $extra]
        lappend lines [join $columns \t]
        foreach line $body {
            lappend lines [join $line \t]
        }
        set path [file join $tables $file.tsv]
        natrim::figures::write_report $path "[join $lines \n]\n"
        natrim::tables::read $path
        lappend written $path
    }
    return $written
}

# One ngspice run per kind and condition, each in its own folder under
# runs, batched by natrim::figures::simulate_batched. Returns the written
# table paths.
proc natrim::devices::characterise {runs tables conditions kinds grid {report {}}} {
    variable deck
    natrim::figures::require_pdk devices
    check_grid $grid
    set template [natrim::figures::read_text $deck]
    set jobs {}
    set decks {}
    foreach kind $kinds {
        dict for {name condition} $conditions {
            set folder [file join $runs ${kind}_$name]
            file delete -force $folder
            file mkdir $folder
            set netlist [file join $folder devices_lengths.spice]
            natrim::figures::write_report $netlist [lengths_netlist $kind [dict get $grid lengths]]
            set text [run_deck $template $kind [dict get $condition process] [dict get $condition celsius] $grid $netlist]
            lappend decks [list [file join $folder devices.sp] $text -condition ${kind}_$name -directory $folder]
            lappend jobs $kind $name $condition
        }
    }
    set written {}
    foreach {kind name condition} $jobs output [natrim::figures::simulate_batched $decks devices] {
        set folder [file join $runs ${kind}_$name]
        natrim::figures::write_report [file join $folder ngspice.log] $output
        foreach path [write_tables $folder $tables $kind $name $condition $grid $output] {
            if {$report ne ""} {
                {*}$report $path
            }
            lappend written $path
        }
    }
    return $written
}

# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------
proc natrim::devices::announce {path} {
    puts "char: [file rootname [file tail $path]]"
    flush stdout
}

proc natrim::devices::main {} {
    variable root
    variable limits
    variable kinds
    variable grid
    set started [clock milliseconds]
    set tables [file join $root build char]
    if {[catch {
        set conditions [conditions [natrim::figures::locked_corners [natrim::figures::read_text $limits] devices]]
        characterise [file join $tables run] $tables $conditions $kinds $grid natrim::devices::announce
    } written]} {
        puts stderr $written
        return 1
    }
    set count [expr {[llength $written] / 2}]
    puts [format "char: %d tables and %d noise tables in %.0f s" $count $count \
        [expr {([clock milliseconds] - $started) / 1000.0}]]
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [natrim::devices::main]
}
