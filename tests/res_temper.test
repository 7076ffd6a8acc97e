# ======================================================================
# res_temper.test    xhigh_po temperature law include in ngspice
# ======================================================================

source [file join $root char res_array.tcl]

set temper_include [file join $root char res_temper.spice]
set temper_folder  [file join $scratch res_temper]
set temper_length  4

# figure suffix and temperature in C, with the body tnoms of xhigh_po (25)
# and high_po (30) among them
set temper_points {m40 -40 25 25 27 27 30 30 125 125}

# Law check in %. The smallest fault it must catch is a dropped tc2 on the
# high_po body at -40 C, which moves the unit by 0.525 %. The include
# itself lands within 0.001 % of the hand value.
set temper_limit 0.2

# Include against no include at a body tnom, in %
set temper_match 0.05

# ----------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------
proc temper_library {} {
    return [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
}

# Model lines as sign-off forms them: the process section written out,
# and for a passive corner other than typ its nom and typical parameter
# files swapped for the corner's.
proc temper_models {process res} {
    natrim::figures::require_pdk res_temper
    set library [temper_library]
    set folder [file dirname $library]
    set inside 0
    set closed 0
    set lines {}
    foreach line [split [natrim::figures::read_text $library] \n] {
        set line [string trimright $line]
        if {!$inside} {
            set inside [expr {$line eq ".lib $process"}]
        } elseif {[string match .endl* $line]} {
            set closed 1
            break
        } elseif {[regexp {^\.include\s+"?([^"\s]+)"?$} $line -> path]} {
            lappend lines ".include \"[file join $folder $path]\""
        } elseif {[string match .* $line]} {
            lappend lines $line
        }
    }
    if {!$closed} {
        error "res_temper: no section $process in $library"
    }
    if {$res eq "typ"} {
        return $lines
    }
    set swapped [string map [list res_nom res_$res cap_nom cap_$res \
        res_typical__cap_typical res_${res}__cap_$res] $lines]
    if {$swapped eq $lines} {
        error "res_temper: section $process names no passive corner to replace"
    }
    return $swapped
}

# One 0.35 um unit of each material, 1 mV across it. order is none,
# before or after, for the include against the model lines.
proc temper_deck {models order} {
    set include [list ".include \"$::temper_include\""]
    switch -- $order {
        none   {set head $models}
        before {set head [concat $include $models]}
        after  {set head [concat $models $include]}
        default {error "res_temper: include order must be none, before or after, got '$order'"}
    }
    set lines [list "NATRIM xhigh_po and high_po units over temperature" {*}$head {} \
        "vx   nx   0    1m" \
        "vxb  nxb  0    0" \
        "xx   nx   nxb  0  sky130_fd_pr__res_xhigh_po_0p35  l=$::temper_length" \
        "vh   nh   0    1m" \
        "vhb  nhb  0    0" \
        "xh   nh   nhb  0  sky130_fd_pr__res_high_po_0p35   l=$::temper_length" \
        {} .control {set num_threads=1}]
    foreach {suffix celsius} $::temper_points {
        lappend lines "option temp = $celsius" op \
            {let xhigh = v(nx) / i(vxb)} \
            {let high = v(nh) / i(vhb)} \
            "echo xhigh_$suffix = \$&xhigh" \
            "echo high_$suffix = \$&high"
    }
    lappend lines .endc .end
    return "[join $lines \n]\n"
}

proc temper_names {} {
    set names {}
    foreach material {xhigh high} {
        foreach {suffix celsius} $::temper_points {
            lappend names ${material}_$suffix
        }
    }
    return $names
}

proc temper_read {output} {
    set figures [natrim::figures::parse $output res_temper]
    return [natrim::res_array::resistances $figures [temper_names]]
}

# Each deck runs once, and every test reads its cached figures or its
# cached error. Runs go one at a time.
proc temper_run {name models order} {
    global temper_runs
    if {![info exists temper_runs($name)]} {
        set code [catch {
            set output [natrim::figures::simulate [file join $::temper_folder $name.sp] \
                [temper_deck $models $order] res_temper -condition "$name, include $order"]
            list [temper_read $output] $output
        } result]
        set temper_runs($name) [list $code $result]
    }
    lassign $temper_runs($name) code result
    if {$code} {
        error $result
    }
    return $result
}

proc temper_figures {name models order} {
    return [lindex [temper_run $name $models $order] 0]
}

proc tt_plain {} {
    return [temper_figures tt_plain [temper_models tt typ] none]
}

proc tt_include {} {
    return [temper_figures tt_include [temper_models tt typ] before]
}

# ----------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------
proc temper_check {value reference limit} {
    if {[natrim::figures::within $value $reference $limit res_temper resistance]} {
        return within
    }
    return [format "%.6g against %.6g, %+.3f %%" $value $reference \
        [natrim::figures::difference $value $reference res_temper resistance]]
}

proc temper_hand {figures material view suffixes} {
    lmap suffix $suffixes {
        set celsius [dict get $::temper_points $suffix]
        temper_check [dict get $figures ${material}_$suffix] \
            [natrim::res_array::unit_resistance $material $::temper_length $celsius $view] $::temper_limit
    }
}

# hand value of a unit whose body has tc1 scaled by tc1_scale and tc2 by
# tc2_scale, for the faults that the law check must catch
proc temper_faulty {material celsius tc1_scale tc2_scale} {
    set terms [dict get $natrim::res_array::models $material]
    set body [dict get [natrim::res_array::unit_parts $material $::temper_length] body]
    set head [dict get [natrim::res_array::unit_parts $material $::temper_length $celsius] head]
    set factor [natrim::res_array::temperature_factor \
        [expr {$tc1_scale * [dict get $terms body_tc1]}] \
        [expr {$tc2_scale * [dict get $terms body_tc2]}] [dict get $terms body_tnom] $celsius]
    return [expr {$body * $factor + $head}]
}

# ----------------------------------------------------------------------
# Check limits
# ----------------------------------------------------------------------
test res_temper-limit-1 {just past the law limit fails, in both orders} -body {
    list [temper_check 1002.1 1000.0 $temper_limit] [temper_check 1000.0 1002.1 $temper_limit]
} -result {{1002.1 against 1000, -0.210 %} {1000 against 1002.1, +0.210 %}}

test res_temper-limit-2 {just inside the law limit passes, in both orders} -body {
    list [temper_check 1001.9 1000.0 $temper_limit] [temper_check 1000.0 1001.9 $temper_limit]
} -result {within within}

test res_temper-limit-3 {just past and just inside the tnom match} -body {
    list [temper_check 1000.6 1000.0 $temper_match] [temper_check 1000.0 1000.4 $temper_match]
} -result {{1000.6 against 1000, -0.060 %} within}

# ----------------------------------------------------------------------
# Garbled runs
# ----------------------------------------------------------------------
test res_temper-bad-1 {a run without a figure fails} -body {
    set lines [lmap name [temper_names] {expr {$name eq "high_125" ? [continue] : "$name = 4943.08"}}]
    temper_read [join $lines \n]
} -returnCodes error -result {res_array: no figure high_125}

test res_temper-bad-2 {a negative resistance fails} -body {
    set lines [lmap name [temper_names] {expr {$name eq "xhigh_m40" ? "$name = -34283.3" : "$name = 4943.08"}}]
    temper_read [join $lines \n]
} -returnCodes error -result {res_array: figure xhigh_m40 must be a positive resistance, got '-34283.3'}

test res_temper-bad-3 {a nan resistance fails} -body {
    set lines [lmap name [temper_names] {expr {$name eq "high_27" ? "$name = nan" : "$name = 4943.08"}}]
    temper_read [join $lines \n]
} -returnCodes error -result {res_temper: figure high_27 is not a number: 'nan'}

test res_temper-bad-4 {an ngspice error line fails the run} -body {
    temper_read "xhigh_27 = 29147.5\nError: no such vector xhigh"
} -returnCodes error -result {res_temper: ngspice reported: Error: no such vector xhigh}

test res_temper-bad-5 {an unknown process section fails} -body {
    temper_models nokit high
} -returnCodes error -match glob -result {res_temper: no section nokit in *sky130.lib.spice}

# ----------------------------------------------------------------------
# Without the include
# ----------------------------------------------------------------------
test res_temper-plain-1 {xhigh_po reads flat, only its heads on their tc} -body {
    temper_hand [tt_plain] xhigh ngspice {m40 27 125}
} -result {within within within}

test res_temper-plain-2 {high_po follows its body law} -body {
    temper_hand [tt_plain] high ngspice {m40 27 125}
} -result {within within within}

test res_temper-plain-3 {the flat xhigh_po is far from its model law at both ends} -body {
    set figures [tt_plain]
    lmap suffix {m40 125} {
        expr {[temper_hand $figures xhigh model $suffix] ne "within"}
    }
} -result {1 1}

# ----------------------------------------------------------------------
# With the include
# ----------------------------------------------------------------------
test res_temper-law-1 {xhigh_po follows its model tc1 and tc2} -body {
    temper_hand [tt_include] xhigh model {m40 27 125}
} -result {within within within}

test res_temper-law-2 {high_po keeps its law} -body {
    temper_hand [tt_include] high model {m40 27 125}
} -result {within within within}

test res_temper-law-3 {a swapped tc1 or a dropped tc2 fails the law check} -body {
    set figures [tt_include]
    set verdicts {}
    foreach material {xhigh high} {
        foreach suffix {m40 125} {
            set celsius [dict get $temper_points $suffix]
            set value [dict get $figures ${material}_$suffix]
            foreach {tc1_scale tc2_scale} {-1 1 1 0} {
                lappend verdicts [expr {[temper_check $value \
                    [temper_faulty $material $celsius $tc1_scale $tc2_scale] $temper_limit] ne "within"}]
            }
        }
    }
    set verdicts
} -result {1 1 1 1 1 1 1 1}

test res_temper-tnom-1 {at each body tnom and at 27 C for high_po the include changes nothing} -body {
    set with [tt_include]
    set without [tt_plain]
    lmap name {xhigh_25 high_27 high_30} {
        temper_check [dict get $with $name] [dict get $without $name] $temper_match
    }
} -result {within within within}

test res_temper-tnom-2 {at 27 C the include moves xhigh_po by its body law over 2 K} -body {
    set with [dict get [tt_include] xhigh_27]
    set without [dict get [tt_plain] xhigh_27]
    format %.2f [natrim::figures::difference $with $without res_temper resistance simulated]
} -result -0.49

# ----------------------------------------------------------------------
# Load order and corners
# ----------------------------------------------------------------------
test res_temper-order-1 {ngspice keeps the include's xhigh_po and ignores the kit's} -body {
    set output [lindex [temper_run tt_include [temper_models tt typ] before] 1]
    list [regexp {redefinition of .subckt sky130_fd_pr__res_xhigh_po, ignored} $output] \
         [regexp {redefinition of .subckt sky130_fd_pr__res_high_po\M} $output]
} -result {1 0}

test res_temper-order-2 {the include read after the library stops ngspice} -body {
    temper_figures tt_after [temper_models tt typ] after
} -returnCodes error -match glob -result {res_temper: ngspice failed on tt_after, include after*}

test res_temper-order-3 {the include read before a .lib line gives the same figures} -body {
    set with [temper_figures tt_library [list ".lib \"[temper_library]\" tt"] before]
    set same [tt_include]
    lmap name [temper_names] {
        expr {[dict get $with $name] == [dict get $same $name] ? [continue] : $name}
    }
} -result {}

# The xhigh_po body tc1 follows the sheet resistance, 2300 ohm/sq at res
# high. The flat body cancels in the ratio of the two shifts.
test res_temper-corner-1 {at ss with res high the body shift follows the corner tc1} -body {
    set with [temper_figures ss_high_include [temper_models ss high] before]
    set without [temper_figures ss_high_plain [temper_models ss high] none]
    set tc1 [expr {-1.47e-3 - 5e-7 * 2300.0}]
    set tc2 2.7e-6
    set shift {}
    set law {}
    foreach suffix {m40 125} {
        set celsius [dict get $temper_points $suffix]
        dict set shift $suffix [expr {[dict get $with xhigh_$suffix] - [dict get $without xhigh_$suffix]}]
        dict set law $suffix [expr {[natrim::res_array::temperature_factor $tc1 $tc2 25.0 $celsius] - 1.0}]
    }
    set simulated [expr {[dict get $shift 125] / [dict get $shift m40]}]
    set hand [expr {[dict get $law 125] / [dict get $law m40]}]
    list [temper_check [expr {-$simulated}] [expr {-$hand}] $temper_limit] \
         [temper_check [dict get $with xhigh_25] [dict get $without xhigh_25] $temper_match] \
         [temper_check [dict get $with high_125] [dict get $without high_125] $temper_match]
} -result {within within within}
