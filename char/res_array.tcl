# ======================================================================
# res_array.tcl    resistor array resistance check and report
# ======================================================================

namespace eval natrim::res_array {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable deck   [file join $root char res_array.sp]
    variable report [file join $root doc res_array.rst]
    variable script char/res_array.tcl
    variable config signoff/natrim.toml
    variable cell   natrim_resistor_array_ex
    variable array  natrim_resistor_array_ex_array
    variable ports  {A B VSS}

    # figure suffix and temperature in C
    variable temperatures {m40 -40 27 27 125 125}

    # resistance in %, tc in /K, bias in V
    variable limit    10.0
    variable tc_limit 1e-6
    variable bias     1e-3

    # ngspice drops tc1 and tc2 of a resistor whose value is an expression
    # of node voltages. The xhigh_po body is such a resistor.
    variable flat_bodies {xhigh}

    # Model terms of the kit's sky130_fd_pr__res_xhigh_po and
    # sky130_fd_pr__res_high_po at tt, where sw_polycd is 0 and
    # sw_poly_head_res is 1. The xhigh_po body tc1 is the model's
    # -1.47e-3 - 5e-7 * sheet.
    variable width          0.35
    variable crowding       0.0672
    variable crowding_width 0.69
    variable models {
        xhigh {
            sheet 2000.0  width_loss 0.056  length_change -0.0592
            head_numerator 188.2     head_width 1.41    heads 2
            body_tc1 -2.47e-3  body_tc2 2.7e-6    body_tnom 25.0
            head_tc1 -4.3e-4   head_tc2 -1.3e-5   head_tnom 25.0
        }
        high {
            sheet 325.0   width_loss 0.001  length_change 0.247
            head_numerator 345.8312  head_width 0.1558  heads 1
            body_tc1 0.514e-3  body_tc2 0.122e-5  body_tnom 30.0
            head_tc1 0.0       head_tc2 0.0       head_tnom 30.0
        }
    }
    # Sheet and head shifts of the kit's res_high and res_low parameter
    # sets. The xhigh_po body tc1 follows its sheet value.
    variable passive_corners {
        typ  {xhigh 0.0    high 0.0   head 0.0}
        high {xhigh 300.0  high 45.0  head 0.125}
        low  {xhigh -300.0 high -48.0 head -0.125}
    }
    variable devices {
        xhigh sky130_fd_pr__res_xhigh_po_0p35
        high  sky130_fd_pr__res_high_po_0p35
    }
}

source [file join $natrim::res_array::root primitives natrim.tcl]
source [file join $natrim::res_array::root char figures.tcl]

# ----------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------
proc natrim::res_array::figure_names {} {
    variable temperatures
    return [lmap {suffix celsius} $temperatures {string cat resistance_ $suffix}]
}

# A source connected the wrong way round gives a negative resistance, so
# every figure must also be positive.
proc natrim::res_array::resistances {figures names} {
    foreach name $names {
        natrim::figures::require $figures [list $name] res_array
        set value [dict get $figures $name]
        if {!($value > 0.0 && $value < 1e30)} {
            error "res_array: figure $name must be a positive resistance, got '$value'"
        }
    }
    return $figures
}

# ----------------------------------------------------------------------
# Hand value from the model terms
# ----------------------------------------------------------------------
proc natrim::res_array::temperature_factor {tc1 tc2 tnom celsius} {
    set delta [expr {$celsius - $tnom}]
    return [expr {1.0 + $tc1 * $delta + $tc2 * $delta * $delta}]
}

# Body and end resistance of one unit, at tnom when celsius is empty.
# The ngspice view holds the flat bodies at their tnom value, as the
# simulator does, and the model view follows every tc1 and tc2.
proc natrim::res_array::unit_parts {material length {celsius {}} {view model} {res typ}} {
    variable models
    variable width
    variable crowding
    variable crowding_width
    variable flat_bodies
    variable passive_corners
    if {![dict exists $models $material]} {
        error "res_array: no model terms for material '$material'"
    }
    if {$view ni {model ngspice}} {
        error "res_array: view must be model or ngspice, got '$view'"
    }
    if {![natrim::figures::is_number $length] || $length <= 0.0} {
        error "res_array: unit length must be a positive number, got '$length'"
    }
    dict with models $material {}
    if {![dict exists $passive_corners $res]} {
        error "res_array: passive corner must be [join [dict keys $passive_corners] {, }], got '$res'"
    }
    set shift [dict get $passive_corners $res]
    set sheet [expr {$sheet + [dict get $shift $material]}]
    set head_numerator [expr {$head_numerator * (1.0 + [dict get $shift head])}]
    if {$material eq "xhigh"} {
        set body_tc1 [expr {-1.47e-3 - 5e-7 * $sheet}]
    }
    if {$view eq "ngspice" && $material in $flat_bodies} {
        set body_tc1 0.0
        set body_tc2 0.0
    }
    set body_width [expr {$width - $width_loss - $crowding * max($crowding_width - $width, 0.0)}]
    set body [expr {$sheet * ($length + $length_change) / $body_width}]
    set head [expr {$heads * $head_numerator / ($body_width + $head_width)}]
    if {$celsius ne ""} {
        set body [expr {$body * [temperature_factor $body_tc1 $body_tc2 $body_tnom $celsius]}]
        set head [expr {$head * [temperature_factor $head_tc1 $head_tc2 $head_tnom $celsius]}]
    }
    return [dict create body $body head $head \
        tc [expr {($body * $body_tc1 + $head * $head_tc1) / ($body + $head)}]]
}

proc natrim::res_array::unit_resistance {material length {celsius {}} {view model} {res typ}} {
    set parts [unit_parts $material $length $celsius $view $res]
    return [expr {[dict get $parts body] + [dict get $parts head]}]
}

proc natrim::res_array::record_units {record} {
    set units [dict get $record devices]
    if {[llength $units] == 0} {
        error "res_array: record of [dict get $record cell] holds no units"
    }
    return $units
}

proc natrim::res_array::hand_resistance {record celsius {view model}} {
    set length [dict get $record params l]
    set total 0.0
    foreach unit [record_units $record] {
        set value [unit_resistance [dict get $unit material] $length $celsius $view]
        if {[dict get $record connection] eq "series"} {
            set total [expr {$total + $value}]
        } else {
            set total [expr {$total + 1.0 / $value}]
        }
    }
    if {[dict get $record connection] eq "series"} {
        return $total
    }
    return [expr {1.0 / $total}]
}

# tc1 of the whole array, each part weighted by its share at tnom
proc natrim::res_array::hand_tc {record} {
    set length [dict get $record params l]
    set weighted 0.0
    set sum 0.0
    foreach unit [record_units $record] {
        set parts [unit_parts [dict get $unit material] $length]
        set value [expr {[dict get $parts body] + [dict get $parts head]}]
        set weight [expr {[dict get $record connection] eq "series" ? $value : 1.0 / $value}]
        set weighted [expr {$weighted + $weight * [dict get $parts tc]}]
        set sum [expr {$sum + $weight}]
    }
    return [expr {$weighted / $sum}]
}

# tc over the deck's temperatures as ngspice shows it, for the check
# against the simulated tc
proc natrim::res_array::ngspice_tc {record} {
    variable temperatures
    set figures [dict create]
    foreach {suffix celsius} $temperatures {
        dict set figures resistance_$suffix [hand_resistance $record $celsius ngspice]
    }
    return [simulated_tc $figures]
}

proc natrim::res_array::simulated_tc {figures} {
    variable temperatures
    set span [expr {[dict get $temperatures 125] - [dict get $temperatures m40]}]
    set hot  [dict get $figures resistance_125]
    set cold [dict get $figures resistance_m40]
    set room [dict get $figures resistance_27]
    return [expr {($hot - $cold) / ($room * $span)}]
}

# ----------------------------------------------------------------------
# Extracted netlist
# ----------------------------------------------------------------------
proc natrim::res_array::extract {} {
    variable root
    variable config
    variable cell
    return [natrim::figures::extract $root $config $cell res_array]
}

# ports in order, and units and dummies counted by device
proc natrim::res_array::read_extraction {path} {
    variable cell
    variable devices
    if {![file exists $path]} {
        error "res_array: no extracted netlist at $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {![regexp -line "^\\.subckt\\s+$cell\\s+(.*)$" $text -> ports]} {
        error "res_array: $path holds no subcircuit $cell"
    }
    set counts [dict create]
    foreach device [dict values $devices] {
        dict set counts $device {0 0}
    }
    foreach line [split $text \n] {
        if {![regexp -nocase {^x\S*\s+(\S+)\s+(\S+)\s+\S+\s+(\S+)} $line -> first second device]} {
            continue
        }
        if {![dict exists $counts $device]} {
            error "res_array: unexpected device $device in $path"
        }
        lassign [dict get $counts $device] units dummies
        if {$first eq $second} {
            incr dummies
        } else {
            incr units
        }
        dict set counts $device [list $units $dummies]
    }
    return [dict create ports [string trim $ports] counts $counts]
}

proc natrim::res_array::check_ports {extraction} {
    variable ports
    if {[dict get $extraction ports] ne $ports} {
        error "res_array: extracted ports are '[dict get $extraction ports]', expected '$ports'"
    }
}

# ----------------------------------------------------------------------
# Deck run
# ----------------------------------------------------------------------
proc natrim::res_array::deck_text {text netlist} {
    return [natrim::figures::include $text {^\.include\s+"\S+"\s*$} $netlist res_array]
}

proc natrim::res_array::run_deck {netlist folder} {
    variable deck
    natrim::figures::require_pdk res_array
    set text [deck_text [natrim::figures::read_text $deck] [file normalize $netlist]]
    set output [natrim::figures::simulate [file join $folder res_array.sp] $text res_array]
    return [resistances [natrim::figures::parse $output res_array] [figure_names]]
}

proc natrim::res_array::read_intent {} {
    variable root
    variable array
    return [natrim::read_record [file join $root build intent $array.tcl]]
}

# extraction, intent record and deck figures
proc natrim::res_array::measure {folder} {
    set netlist [extract]
    set extraction [read_extraction $netlist]
    check_ports $extraction
    set record [read_intent]
    set figures [run_deck $netlist $folder]
    return [dict create extraction $extraction record $record figures $figures]
}

# ----------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------
# one row per check: name, value, limit, pass
proc natrim::res_array::checks {results} {
    variable limit
    variable tc_limit
    set simulated [dict get $results figures resistance_27]
    set hand [hand_resistance [dict get $results record] 27]
    set value [natrim::figures::difference $simulated $hand res_array resistance]
    set gap [expr {[simulated_tc [dict get $results figures]] - [ngspice_tc [dict get $results record]]}]
    return [list \
        [list hand_tt_27 $value $limit [expr {abs($value) <= $limit}]] \
        [list tc_ngspice_gap $gap $tc_limit [expr {abs($gap) <= $tc_limit}]]]
}

# ----------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------
proc natrim::res_array::ohms {value} {
    return [format "%.0f \u03a9" $value]
}

proc natrim::res_array::per_kelvin {value} {
    return [format "%+.3fe-3/K" [expr {$value * 1e3}]]
}

proc natrim::res_array::dummy_phrase {count} {
    if {$count == 1} {
        return "The row has one dummy unit"
    }
    return "The row has $count dummy units"
}

proc natrim::res_array::report_text {results} {
    variable script
    variable config
    variable cell
    variable array
    variable temperatures
    variable limit
    variable tc_limit
    variable bias
    variable models
    variable devices
    variable width
    variable crowding
    variable crowding_width
    set record     [dict get $results record]
    set figures    [dict get $results figures]
    set extraction [dict get $results extraction]
    set length     [dict get $record params l]
    set order      [lmap unit [dict get $record devices] {dict get $unit material}]
    set celsius_list [lmap {suffix celsius} $temperatures {set celsius}]
    set lines {}

    lappend lines \
        ".. =====================================================================" \
        ".. res_array.rst    resistor array resistance check, generated" \
        ".. =====================================================================" \
        "" \
        "=========================" \
        "Resistor array resistance" \
        "=========================" \
        "" \
        "This page is generated by ``$script`` and is not edited by hand. The" \
        "script ran ``signoff extract $config $cell`` and then the deck" \
        "``char/res_array.sp`` in ngspice on the netlist that the extraction wrote." \
        "" \
        "The example cell ``$cell`` holds [llength $order] unit resistors of L = $length um and" \
        "W = $width um in [dict get $record connection] between A and B, placed in the order" \
        "[join $order {, }]. [dummy_phrase [dict get $record params dummies]] at each end on VSS, and a p+" \
        "tap ring on VSS surrounds the array." \
        "The units and their order come from the intent record of ``$array``." \
        "" \
        "1. Conditions" \
        "-------------" \
        "" \
        "The deck uses the tt corner of the sky130A models. [format %.0f [expr {$bias * 1e3}]] mV is applied across" \
        "the array, B returns to ground through a 0 V source, and R is the applied" \
        "voltage over the current in that source. The temperatures are [join [lrange $celsius_list 0 end-1] {, }] and [lindex $celsius_list end] \u00b0C." \
        ""

    lappend lines \
        "2. Extracted devices" \
        "--------------------" \
        "" \
        "The extraction is compared below with the units and dummies of the intent" \
        "record. A device with both ends on one net is counted as a dummy." \
        ""
    set rows {}
    dict for {material device} $devices {
        set intended [llength [lsearch -all -exact $order $material]]
        set intended_dummies [llength [lsearch -all -exact [lmap entry [dict get $record dummies] {dict get $entry material}] $material]]
        lassign [dict get $extraction counts $device] units extracted_dummies
        lappend rows [list $device $intended $units $intended_dummies $extracted_dummies]
    }
    set header {Device "Units, intent" "Units, extracted" "Dummies, intent" "Dummies, extracted"}
    lappend lines [natrim::figures::table $header $rows] ""

    lappend lines \
        "3. Results" \
        "----------" \
        "" \
        "The table gives the simulated resistance between A and B and the hand value" \
        "of section 4. The difference is the larger value over the smaller, less one," \
        "and it is positive when the hand value is higher. The last column is the" \
        "hand value as ngspice computes it, with the xhigh_po bodies held at tnom" \
        "(section 5)." \
        ""
    set rows {}
    foreach {suffix celsius} $temperatures {
        set simulated [dict get $figures resistance_$suffix]
        set hand [hand_resistance $record $celsius]
        lappend rows [list "$celsius \u00b0C" [ohms $simulated] [ohms $hand] \
            [format "%+.2f %%" [natrim::figures::difference $simulated $hand res_array resistance]] \
            [ohms [hand_resistance $record $celsius ngspice]]]
    }
    lappend lines [natrim::figures::table {Temperature "Simulated R" "Hand R" Difference "Hand R, ngspice"} $rows] ""

    lappend lines \
        "4. Hand value" \
        "-------------" \
        "" \
        "Each unit is the body plus its end resistance, R = Rsh \u00b7 Leff / Weff +" \
        "n \u00b7 Rend, with Weff = W \u2212 \u0394W \u2212 $crowding \u00b7 ($crowding_width \u2212 W) for the current crowding" \
        "of narrow units. Series units add and parallel units add as conductances." \
        "Body and ends each follow 1 + tc1 \u00b7 (T \u2212 tnom) + tc2 \u00b7 (T \u2212 tnom)\u00b2." \
        "The terms come from the subcircuits ``sky130_fd_pr__res_xhigh_po`` and" \
        "``sky130_fd_pr__res_high_po`` in ``libs.tech/combined/continuous/models_resistors.spice``," \
        "which the ``_0p35`` subcircuits of ``rescap/sky130_fd_pr__model__res.model.spice``" \
        "call with W = 0.35 um. The sheet resistances are ``sw_sky130_fd_pr__res_xhigh_po_rs``" \
        "and ``sw_sky130_fd_pr__res_high_po_rs`` of ``continuous/parameters_res_nom.spice``," \
        "and ``sw_polycd`` = 0 and ``sw_poly_head_res`` = 1 hold at tt. The values used are" \
        "listed below." \
        ""
    set labels {
        sheet          {"Body sheet resistance Rsh"  "%.1f \u03a9/sq"}
        width_loss     {"Width loss \u0394W"              "%.4f um"}
        length_change  {"Leff \u2212 L"                   "%+.4f um"}
        head_numerator {"End term numerator"          "%.4f"}
        head_width     {"End term width offset"       "%.4f um"}
        heads          {"End terms per unit n"         "%d"}
        body_tc1       {"Body tc1"                    "%.4g /K"}
        body_tc2       {"Body tc2"                    "%.4g /K\u00b2"}
        body_tnom      {"Body tnom"                   "%.0f \u00b0C"}
        head_tc1       {"End tc1"                     "%.4g /K"}
        head_tc2       {"End tc2"                     "%.4g /K\u00b2"}
        head_tnom      {"End tnom"                    "%.0f \u00b0C"}
    }
    set rows {}
    dict for {key label} $labels {
        lassign $label text pattern
        lappend rows [list $text \
            [format $pattern [dict get $models xhigh $key]] \
            [format $pattern [dict get $models high $key]]]
    }
    lappend lines [natrim::figures::table {Term xhigh_po high_po} $rows] ""
    lappend lines \
        "The end resistance Rend is the numerator over (Weff + offset). For one unit" \
        "of L = $length um this gives the values below at 27 \u00b0C." \
        ""
    set rows {}
    foreach material {xhigh high} {
        set parts [unit_parts $material $length 27]
        lappend rows [list [dict get $devices $material] [ohms [dict get $parts body]] \
            [ohms [dict get $parts head]] [ohms [unit_resistance $material $length 27]]]
    }
    lappend lines [natrim::figures::table {Device Body Ends Unit} $rows] ""

    set simulated_tc [simulated_tc $figures]
    set hand_tc [hand_tc $record]
    lappend lines \
        "5. Temperature coefficient" \
        "--------------------------" \
        "" \
        "ngspice leaves out the model tc1 and tc2 of a resistor whose value is an" \
        "expression of node voltages. The body of ``sky130_fd_pr__res_xhigh_po`` is" \
        "such a resistor, so in simulation only its ends and the high_po units change" \
        "with temperature." \
        "" \
        "The simulated coefficient is (R(125 \u00b0C) \u2212 R(\u221240 \u00b0C)) / (165 K \u00b7 R(27 \u00b0C))." \
        "The ngspice hand coefficient is the same ratio of hand values with the" \
        "xhigh_po bodies held at tnom and every other body and end on its tc1 and" \
        "tc2, and it is checked in section 6. The model hand coefficient weights the" \
        "tc1 of every body and end by its share of the array resistance at tnom, and" \
        "it is reported only. The coefficients are given below." \
        "" \
        [natrim::figures::table {Source "Temperature coefficient"} [list \
            [list "Simulated, -40 to 125 \u00b0C" [per_kelvin $simulated_tc]] \
            [list "Hand, ngspice, -40 to 125 \u00b0C" [per_kelvin [ngspice_tc $record]]] \
            [list "Hand, model tc1" [per_kelvin $hand_tc]]]] \
        "" \
        "A bias whose temperature coefficient rests on xhigh_po must be checked" \
        "against the model hand value, because ngspice will not show it." \
        ""

    lappend lines \
        "6. Check" \
        "--------" \
        "" \
        [format "The hand value must lie within %.0f %% of the simulated resistance at 27 \u00b0C." $limit] \
        [format "The simulated temperature coefficient must lie within %.0f ppm/K of the" [expr {$tc_limit * 1e6}]] \
        "ngspice hand coefficient. The checks are given below." \
        ""
    set rows {}
    foreach check [checks $results] {
        lassign $check name value check_limit pass
        switch -- $name {
            hand_tt_27 {
                set row [list "Hand value at tt, 27 \u00b0C" [format "%+.2f %%" $value] [format "%.0f %%" $check_limit]]
            }
            tc_ngspice_gap {
                set row [list "Temperature coefficient, ngspice" [format "%+.3f ppm/K" [expr {$value * 1e6}]] \
                    [format "%.0f ppm/K" [expr {$check_limit * 1e6}]]]
            }
        }
        lappend rows [list {*}$row [natrim::figures::verdict $pass]]
    }
    lappend lines [natrim::figures::table {Check Value Limit Result} $rows]
    return "[join $lines \n]\n"
}

# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------
proc natrim::res_array::main {} {
    variable root
    variable report
    if {[catch {measure [file join $root build res_array]} results]} {
        puts stderr $results
        return 1
    }
    set record [dict get $results record]
    dict for {name value} [dict get $results figures] {
        puts [format "%-22s = %s" $name $value]
    }
    puts [format "%-22s = %.6g" hand_27 [hand_resistance $record 27]]
    puts [format "%-22s = %.6g" tc_simulated [simulated_tc [dict get $results figures]]]
    puts [format "%-22s = %.6g" tc_ngspice [ngspice_tc $record]]
    puts [format "%-22s = %.6g" tc_hand [hand_tc $record]]

    natrim::figures::write_report $report [report_text $results]
    return [natrim::figures::conclude [checks $results] "%-22s = %.4g (limit %g)" res_array]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [natrim::res_array::main]
}
