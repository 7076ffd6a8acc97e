# ======================================================================
# mim_array.test    MIM array placement, checks and capacitance
# ======================================================================

source [file join $root primitives mim_array.tcl]
source [file join $root char mim_cap.tcl]

proc mim_plan {params} {
    return [natrim::mim_array_plan [dict merge {cell test_mim} $params]]
}

proc mim_record {params} {
    return [natrim::mim_array_record [mim_plan $params]]
}

# centre of the whole array and centroid of each capacitor, from the
# unit positions of a record, in um
proc mim_centre {record} {
    set xs {}
    set ys {}
    foreach entry [concat [dict get $record units] [dict get $record dummies]] {
        lappend xs [dict get $entry x]
        lappend ys [dict get $entry y]
    }
    return [list [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}] \
                 [expr {([tcl::mathfunc::min {*}$ys] + [tcl::mathfunc::max {*}$ys]) / 2.0}]]
}

proc mim_centroids {record} {
    set sums {}
    foreach entry [dict get $record units] {
        set name [dict get $entry name]
        if {![dict exists $sums $name]} { dict set sums $name {0 0 0} }
        lassign [dict get $sums $name] count x y
        dict set sums $name [list [incr count] [expr {$x + [dict get $entry x]}] [expr {$y + [dict get $entry y]}]]
    }
    set centroids {}
    foreach name [lsort [dict keys $sums]] {
        lassign [dict get $sums $name] count x y
        dict set centroids $name [list [expr {$x / $count}] [expr {$y / $count}]]
    }
    return $centroids
}

# worst distance in nm, on either axis, of a centroid from the centre
proc mim_offset {record} {
    lassign [mim_centre $record] cx cy
    set worst 0.0
    dict for {name centroid} [mim_centroids $record] {
        lassign $centroid x y
        set worst [expr {max($worst, 1000.0 * abs($x - $cx), 1000.0 * abs($y - $cy))}]
    }
    return $worst
}

# rectangles of a saved Magic cell by layer, in nm
proc mim_mag_rects {path} {
    if {![file exists $path]} {
        error "mim_array: no layout at $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set unit 10.0
    set layer ""
    set rects {}
    foreach line [split $text \n] {
        if {[regexp {^magscale (\d+) (\d+)$} $line -> a b]} {
            set unit [expr {10.0 * $a / $b}]
        } elseif {[regexp {^<< (\S+) >>$} $line -> layer]} {
        } elseif {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x1 y1 x2 y2]} {
            dict lappend rects $layer [lmap value [list $x1 $y1 $x2 $y2] {expr {$value * $unit}}]
        }
    }
    return $rects
}

proc mim_touch {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    return [expr {$ax1 <= $bx2 && $bx1 <= $ax2 && $ay1 <= $by2 && $by1 <= $ay2}]
}

proc mim_overlap {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    return [expr {$ax1 < $bx2 && $bx1 < $ax2 && $ay1 < $by2 && $by1 < $ay2}]
}

# rectangles grouped by touching, as lists of indices
proc mim_groups {rects} {
    set count [llength $rects]
    set group [lsearch -all $rects *]
    for {set i 0} {$i < $count} {incr i} {
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            if {[mim_touch [lindex $rects $i] [lindex $rects $j]]} {
                set from [lindex $group $j]
                set to [lindex $group $i]
                if {$from != $to} {
                    set group [lmap value $group {expr {$value == $from ? $to : $value}}]
                }
            }
        }
    }
    return $group
}

# bounding box of each drawn MIM capacitor
proc mim_capacitors {rects} {
    set pieces [concat [dict get $rects mimcap] [dict get $rects mimcapcontact]]
    set boxes {}
    set group [mim_groups $pieces]
    foreach id [lsort -integer -unique $group] {
        set members [lmap index [lsearch -all $group $id] {lindex $pieces $index}]
        lappend boxes [list \
            [tcl::mathfunc::min {*}[lmap box $members {lindex $box 0}]] \
            [tcl::mathfunc::min {*}[lmap box $members {lindex $box 1}]] \
            [tcl::mathfunc::max {*}[lmap box $members {lindex $box 2}]] \
            [tcl::mathfunc::max {*}[lmap box $members {lindex $box 3}]]]
    }
    return $boxes
}

set mim_example [file join $root build intent natrim_mim_array_ex_array.tcl]
set mim_layout  [file join $root build mag natrim_mim_array_ex_array.mag]

# ----------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------
test mim-order-1 {4 and 8 units fill a 3 x 4 core, A in every row and column} -body {
    dict get [mim_record {units {4 8}}] order
} -result {{D D D D D D} {D B A B B D} {D A B B A D} {D B B A B D} {D D D D D D}}

test mim-order-2 {an odd count takes the centre unit of an odd core} -body {
    lindex [dict get [mim_record {units {3 6}}] order] 2 2
} -result A

test mim-order-3 {one capacitor fills its core, two dummies deep on request} -body {
    dict get [mim_record {units {2} dummies 2}] order
} -result {{D D D D D D} {D D D D D D} {D D A A D D} {D D D D D D} {D D D D D D}}

test mim-order-4 {unit and dummy counts of the 4 and 8 array} -body {
    set record [mim_record {units {4 8}}]
    set letters [join [dict get $record order]]
    list [llength [lsearch -all $letters A]] [llength [lsearch -all $letters B]] \
         [llength [lsearch -all $letters D]] [llength [dict get $record dummies]]
} -result {4 8 18 18}

test mim-rows-1 {rows picks the core shape} -body {
    lmap row [dict get [mim_record {units {4 8} rows 2}] order] {llength $row}
} -result {8 8 8 8}

foreach units {{4 8} {8 4} {2 2} {3 6} {6 3} {1 8} {9 12} {8 16} {5} {2}} {
    test mim-centroid-[join $units -] "units $units: every capacitor centroid on the array centre" -body {
        set record [mim_record [list units $units unit {5.2 7.4}]]
        expr {[mim_offset $record] <= 10.0}
    } -result 1
}

test mim-centroid-record {recorded centroids are the centroids of the recorded units} -body {
    set record [mim_record {units {4 8}}]
    set drift 0.0
    dict for {name centroid} [mim_centroids $record] {
        foreach mine $centroid theirs [dict get $record centroids $name] {
            set drift [expr {max($drift, abs($mine - $theirs))}]
        }
    }
    expr {$drift < 1e-3}
} -result 1

test mim-nets-1 {units carry their plate nets, dummies both plates on the dummy net} -body {
    set record [mim_record {units {4 8} nets {dummy AVSS}}]
    lsort -unique [lmap entry [concat [dict get $record units] [dict get $record dummies]] {
        list [dict get $entry name] [dict get $entry top] [dict get $entry bottom]
    }]
} -result {{A TOPA BOTA} {B TOPB BOTB} {D AVSS AVSS}}

test mim-nets-2 {one capacitor has no second pair of plate nets} -body {
    dict get [mim_record {units {4}}] nets
} -result {top_a TOPA bottom_a BOTA dummy VSS}

test mim-record-1 {the record names its device and primitive} -body {
    set record [mim_record {units {4 8}}]
    list [dict get $record primitive] [dict get $record device] [dict exists $record params w_nm]
} -result {mim_array sky130_fd_pr__cap_mim_m3_1 0}

# ----------------------------------------------------------------------
# Bad parameters
# ----------------------------------------------------------------------
test mim-bad-1 {a unit count of zero fails} -body {
    mim_plan {units {0 8}}
} -returnCodes error -result {mim_array: unit count of capacitor A must be a positive integer, got '0'}

test mim-bad-2 {a negative unit count fails} -body {
    mim_plan {units {4 -8}}
} -returnCodes error -result {mim_array: unit count of capacitor B must be a positive integer, got '-8'}

test mim-bad-3 {a non-integer unit count fails} -body {
    mim_plan {units {4 2.5}}
} -returnCodes error -result {mim_array: unit count of capacitor B must be a positive integer, got '2.5'}

test mim-bad-4 {three capacitors fail} -body {
    mim_plan {units {4 8 2}}
} -returnCodes error -result {mim_array: units must list one or two unit counts, got '4 8 2'}

test mim-bad-5 {no capacitor fails} -body {
    mim_plan {units {}}
} -returnCodes error -result {mim_array: units must list one or two unit counts, got ''}

test mim-bad-6 {two odd counts cannot share the centre} -body {
    mim_plan {units {3 5}}
} -returnCodes error -result {mim_array: units 3 5 are both odd, so only one of them can take the centre unit; make one count even}

test mim-bad-7 {a unit under the kit's 2 um fails} -body {
    mim_plan {unit {1.5 5}}
} -returnCodes error -result {mim_array: unit w = 1.5 um is below 2.0 um}

test mim-bad-8 {a unit over the kit's 30 um fails} -body {
    mim_plan {unit {5 31}}
} -returnCodes error -result {mim_array: unit l = 31 um is above 30.0 um}

test mim-bad-9 {a unit off the 10 nm grid fails} -body {
    mim_plan {unit {5.005 5}}
} -returnCodes error -result {mim_array: unit w = 5.005 um must be on a 10 nm grid to centre its contacts}

test mim-bad-10 {a unit of one number fails} -body {
    mim_plan {unit 5}
} -returnCodes error -result {mim_array: unit must be {w l} in um, got '5'}

test mim-bad-11 {spacing too tight for two sets of buses} -body {
    mim_plan {spacing 3.1}
} -returnCodes error -result {mim_array: spacing = 3.1 um is below 3.2 um for two capacitors}

test mim-bad-12 {rows that do not divide the units} -body {
    mim_plan {units {4 8} rows 5}
} -returnCodes error -result {mim_array: rows = 5 does not divide the 12 active units}

test mim-bad-13 {two roles on one net fail} -body {
    mim_plan {nets {bottom_b BOTA}}
} -returnCodes error -result {mim_array: every plate and the dummies need a net of their own, got 'TOPA BOTA TOPB BOTA VSS'}

test mim-bad-14 {wrong kit} -body {
    mim_plan {kit nokit}
} -returnCodes error -result {mim_array: kit 'nokit' is not supported, only sky130A}

test mim-bad-15 {unknown net role} -body {
    mim_plan {nets {shield VSS}}
} -returnCodes error -result {mim_array: unknown net role 'shield'}

test mim-bad-16 {no dummy ring} -body {
    mim_plan {dummies 0}
} -returnCodes error -result {mim_array: dummies must be a positive integer, got '0'}

# ----------------------------------------------------------------------
# Example cell as built
# ----------------------------------------------------------------------
test mim-example-1 {both capacitor centroids of the example lie on the array centre within 10 nm} -body {
    set record [natrim::read_record $mim_example]
    lassign [mim_centre $record] cx cy
    set worst 0.0
    foreach name {A B} {
        lassign [dict get $record centroids $name] x y
        set worst [expr {max($worst, 1000.0 * abs($x - $cx), 1000.0 * abs($y - $cy))}]
    }
    list [lsort [dict keys [dict get $record centroids]]] [expr {$worst <= 10.0}] [expr {[mim_offset $record] <= 10.0}]
} -result {{A B} 1 1}

test mim-example-2 {every recorded unit sits on a drawn 5 x 5 um capacitor, and no other is drawn} -body {
    set record [natrim::read_record $mim_example]
    set boxes [mim_capacitors [mim_mag_rects $mim_layout]]
    set missing 0
    foreach entry [concat [dict get $record units] [dict get $record dummies]] {
        set x [expr {1000.0 * [dict get $entry x]}]
        set y [expr {1000.0 * [dict get $entry y]}]
        set found [lsearch -exact [lmap box $boxes {
            lassign $box x1 y1 x2 y2
            expr {abs(($x1 + $x2) / 2.0 - $x) < 1 && abs(($y1 + $y2) / 2.0 - $y) < 1
                  && abs($x2 - $x1 - 5000) < 1 && abs($y2 - $y1 - 5000) < 1}
        }] 1]
        if {$found < 0} { incr missing }
    }
    list [llength $boxes] $missing
} -result {30 0}

# Metal 4 over a capacitor must belong to the net of that capacitor's own
# top plate, so every piece of metal 4 that overlaps a capacitor is joined
# through metal 4 to the capacitor's contact, and no net of metal 4 joins
# contacts of two different capacitors or of a capacitor and a dummy.
test mim-example-3 {metal 4 above every capacitor is only its own top-plate connection} -body {
    set record [natrim::read_record $mim_example]
    set rects [mim_mag_rects $mim_layout]
    set boxes [mim_capacitors $rects]
    set contacts [dict get $rects mimcapcontact]
    set top [concat $contacts [dict get $rects metal4] [dict get $rects via3]]
    set group [mim_groups $top]

    # letter of each capacitor box from the record
    set letters {}
    foreach box $boxes {
        lassign $box x1 y1 x2 y2
        foreach entry [concat [dict get $record units] [dict get $record dummies]] {
            if {abs(1000.0 * [dict get $entry x] - ($x1 + $x2) / 2.0) < 1 && abs(1000.0 * [dict get $entry y] - ($y1 + $y2) / 2.0) < 1} {
                lappend letters [dict get $entry name]
            }
        }
    }

    set faults {}
    set owners {}
    foreach box $boxes letter $letters {
        set own {}
        foreach index [lsearch -all $contacts *] {
            if {[mim_overlap [lindex $contacts $index] $box]} {
                lappend own [lindex $group $index]
            }
        }
        set own [lsort -unique $own]
        if {[llength $own] != 1} {
            lappend faults "capacitor at $box has [llength $own] top contacts"
            continue
        }
        dict lappend owners $own $letter
        foreach index [lsearch -all $top *] {
            if {[mim_overlap [lindex $top $index] $box] && [lindex $group $index] ne $own} {
                lappend faults "metal 4 at [lindex $top $index] crosses the capacitor at $box"
            }
        }
    }
    dict for {id names} $owners {
        set names [lsort -unique $names]
        if {[llength $names] > 1 || ($names eq "D" && [llength [dict get $owners $id]] > 1)} {
            lappend faults "one metal 4 net joins the top plates of [join [dict get $owners $id] {, }]"
        }
    }
    list [llength $letters] $faults
} -result {30 {}}

test mim-example-4 {a missing record fails} -body {
    natrim::read_record [file join $scratch no_mim_array.tcl]
} -returnCodes error -match glob -result {no intent record at *no_mim_array.tcl}

test mim-example-5 {a missing layout fails} -body {
    mim_mag_rects [file join $scratch no_mim_array.mag]
} -returnCodes error -match glob -result {mim_array: no layout at *no_mim_array.mag}

# ----------------------------------------------------------------------
# Drawn in Magic
# ----------------------------------------------------------------------
set mim_folder [file join $scratch mim_array]

test mim-draw-1 {a drawn one-capacitor array leaves its record} -constraints magic -body {
    magic_draw $mim_folder {
        {natrim::mim_array {cell mim_one unit {2 2} units {3} spacing 2.34}}
    }
} -result mim_one.tcl

test mim-draw-2 {the drawn array's record reads back with its order} -constraints magic -body {
    set record [natrim::read_record [file join $mim_folder build intent mim_one.tcl]]
    list [dict get $record order] [dict get $record centroids]
} -result {{{D D D D D} {D A A A D} {D D D D D}} {A {9.6800 5.3400}}}

# ----------------------------------------------------------------------
# Capacitance hand value
# ----------------------------------------------------------------------
test mim_cap-bad-8 {garbled model parameter} -body {
    natrim::mim_cap::hand_value 4 5 5 2e-15 abc
} -returnCodes error -result {mim_cap: delta_w must be a positive number, got 'abc'}

test mim_cap-hand-value {four 5 x 5 um units from the kit's parameters at tt} -body {
    format %.5e [natrim::mim_cap::hand_value 4 5 5 2e-15 1.5e-7]
} -result 2.12180e-13

# ----------------------------------------------------------------------
# Deck against the extracted netlist
# ----------------------------------------------------------------------
proc mim_fake_netlist {name ports} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts $channel "* fake\n.subckt natrim_mim_array_ex $ports\n.ends natrim_mim_array_ex"
    close $channel
    return $path
}

proc mim_deck_text {} {
    set channel [open [file join $::root char mim_cap.sp]]
    set text [read $channel]
    close $channel
    return $text
}

test mim_cap-deck-1 {the run copy includes the extracted netlist by its full path} -body {
    set netlist [mim_fake_netlist fake_ok.spice "TOPA BOTA TOPB BOTB VSS"]
    set text [natrim::mim_cap::run_deck [mim_deck_text] $netlist]
    regexp -line "^\\.include \"[string map {. \\.} $netlist]\"$" $text
} -result 1

test mim_cap-deck-2 {ports in another order than the deck's nodes fail} -body {
    natrim::mim_cap::run_deck [mim_deck_text] [mim_fake_netlist fake_swap.spice "BOTA TOPA TOPB BOTB VSS"]
} -returnCodes error -result {mim_cap: extracted ports 'bota topa topb botb vss' differ from the deck's nodes 'topa bota topb botb vss'}

test mim_cap-deck-3 {a netlist without the cell fails} -body {
    set path [file join $scratch fake_empty.spice]
    set channel [open $path w]
    puts $channel "* nothing"
    close $channel
    natrim::mim_cap::run_deck [mim_deck_text] $path
} -returnCodes error -result {mim_cap: no .subckt natrim_mim_array_ex in the extracted netlist}

test mim_cap-deck-4 {a deck without its include line fails} -body {
    set text [regsub -line {^\.include .*$} [mim_deck_text] ""]
    natrim::mim_cap::run_deck $text [mim_fake_netlist fake_ok.spice "TOPA BOTA TOPB BOTB VSS"]
} -returnCodes error -result {mim_cap: deck has 0 include lines, expected one}

# ----------------------------------------------------------------------
# Extraction and simulation at tt
# ----------------------------------------------------------------------
# Extraction and the deck take seconds, so they run once and every test
# below reads the cached results or the cached error.
proc mim_cap_tt {} {
    global mim_cap_run
    if {![info exists mim_cap_run]} {
        set code [catch {natrim::mim_cap::measure [file join $::scratch mim_cap]} result]
        set mim_cap_run [list $code $result]
    }
    lassign $mim_cap_run code result
    if {$code} {
        error $result
    }
    return $result
}

proc mim_cap_verdict {letter} {
    set capacitor [dict get [mim_cap_tt] $letter]
    set simulated [dict get $capacitor simulated]
    set hand [dict get $capacitor hand]
    if {[natrim::figures::within $simulated $hand $natrim::mim_cap::hand_limit mim_cap capacitance]} {
        return within
    }
    return [format "simulated %.1f fF, hand %.1f fF, difference %+.1f %%" \
        [expr {$simulated * 1e15}] [expr {$hand * 1e15}] \
        [natrim::figures::difference $simulated $hand mim_cap capacitance simulated]]
}

test mim_cap-run-1 {the run reads the kit's MIM parameters at tt} -body {
    set figures [dict get [mim_cap_tt] figures]
    list [dict get $figures mim_ca] [dict get $figures mim_dw]
} -result {2e-15 1.5e-7}

test mim_cap-run-2 {the driven top plate holds at least its own capacitor} -body {
    set results [mim_cap_tt]
    lmap letter {a b} {
        expr {[dict get $results $letter top] >= [dict get $results $letter simulated]}
    }
} -result {1 1}

test mim_cap-run-3 {the extracted example holds 4 A, 8 B and 18 shorted dummy units} -body {
    mim_cap_tt
    set channel [open [file join $root build extracted natrim_mim_array_ex.spice]]
    set text [read $channel]
    close $channel
    set plates {}
    foreach line [split $text \n] {
        if {[lindex $line 3] eq "sky130_fd_pr__cap_mim_m3_1"} {
            dict incr plates "[lindex $line 1] [lindex $line 2] [lrange $line 4 end]"
        }
    }
    lsort -stride 2 $plates
} -result {{TOPA BOTA l=5 w=5} 4 {TOPB BOTB l=5 w=5} 8 {VSS VSS l=5 w=5} 18}

test mim_cap-hand-a {capacitor A of the extracted example within 10 % of its hand value} -body {
    mim_cap_verdict a
} -result within

test mim_cap-hand-b {capacitor B of the extracted example within 10 % of its hand value} -body {
    mim_cap_verdict b
} -result within
