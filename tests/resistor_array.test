# ======================================================================
# resistor_array.test    order, chain, checks and resistance of resistor_array
# ======================================================================

source [file join $root primitives resistor_array.tcl]
source [file join $root char res_array.tcl]

proc array_plan {params} {
    return [natrim::resistor_array_plan [dict merge {cell test_array} $params]]
}

proc array_record {params} {
    return [natrim::resistor_array_record [array_plan $params]]
}

proc chain {record} {
    lmap unit [dict get $record devices] {
        list [dict get $unit name] [dict get $unit material] [dict get $unit top] [dict get $unit bottom]
    }
}

# The extraction and the deck take seconds, so they run once and every
# run test reads the cached results or the cached error.
proc res_array_results {} {
    global res_array_run
    if {![info exists res_array_run]} {
        set code [catch {natrim::res_array::measure [file join $::scratch res_array]} result]
        set res_array_run [list $code $result]
    }
    lassign $res_array_run code result
    if {$code} {
        error $result
    }
    return $result
}

# Top cell, then the resistor bodies on poly.res (66/13) in all, under
# urpm (79/20, xhigh_po) and under rpm (86/20, high_po). Bodies are counted
# as drawn, so a doubled body shows even where it lies on another one.
proc gds_bodies {path} {
    if {![info exists ::env(PYTHON_EXE)] || $::env(PYTHON_EXE) eq ""} {
        error "resistor_array: PYTHON_EXE is not set, so the GDS cannot be read"
    }
    set script {
import sys
import klayout.db as db

layout = db.Layout()
layout.read(sys.argv[1])
top = layout.top_cell()

def region(layer, datatype):
    return db.Region(top.begin_shapes_rec(layout.layer(layer, datatype)))

bodies = region(66, 13)
print(top.name, bodies.count(), bodies.interacting(region(79, 20)).count(),
      bodies.interacting(region(86, 20)).count())
}
    return [exec $::env(PYTHON_EXE) -c $script $path 2>@1]
}

proc write_scratch {name text} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# ----------------------------------------------------------------------
# Placement order
# ----------------------------------------------------------------------
test resistor_array-order-1 {two and two units sit as a palindrome between dummies} -body {
    dict get [array_record {}] order
} -result {{D xhigh high high xhigh D}}

test resistor_array-order-2 {an odd count takes the middle} -body {
    natrim::resistor_array_order {xhigh 4 high 1}
} -result {{xhigh xhigh high xhigh xhigh} 1}

test resistor_array-order-3 {two odd counts are spread and marked not symmetric} -body {
    natrim::resistor_array_order {xhigh 3 high 1}
} -result {{xhigh xhigh high xhigh} 0}

test resistor_array-order-4 {four and four interleave} -body {
    natrim::resistor_array_order {high 4 xhigh 4}
} -result {{xhigh high xhigh high high xhigh high xhigh} 1}

test resistor_array-order-5 {one material keeps its count} -body {
    natrim::resistor_array_order {high 3}
} -result {{high high high} 1}

# ----------------------------------------------------------------------
# Connection
# ----------------------------------------------------------------------
test resistor_array-series-1 {the chain reads A, R1 to R4, B with joints alternating} -body {
    chain [array_record {}]
} -result {{R1 xhigh J1 A} {R2 high J1 J2} {R3 high J3 J2} {R4 xhigh J3 B}}

test resistor_array-series-2 {joints alternate top and bottom} -body {
    lmap strap [dict get [array_plan {}] straps] {lrange $strap 0 1}
} -result {{J1 top} {J2 bottom} {J3 top}}

test resistor_array-series-3 {an odd chain leaves B at the top, where its bus goes} -body {
    set plan [array_plan {units {xhigh 3}}]
    list [lindex [chain [natrim::resistor_array_record $plan]] end] \
         [lmap bus [dict get $plan buses] {list [lindex $bus 0] [lindex $bus 2]}]
} -result {{R3 xhigh B J2} {{VSS bottom} {A bottom} {B top}}}

test resistor_array-parallel-1 {parallel units all join A and B} -body {
    lsort -unique [lmap unit [chain [array_record {connection parallel units {high 3}}]] {lrange $unit 2 3}]
} -result {{B A}}

test resistor_array-parallel-2 {parallel units have no joints} -body {
    dict get [array_plan {connection parallel}] straps
} -result {}

test resistor_array-nets-1 {given nets replace the defaults} -body {
    set record [array_record {nets {a IN b OUT dummy GND}}]
    list [lindex [chain $record] 0] [lindex [chain $record] end] [dict get [lindex [dict get $record dummies] 0] top]
} -result {{R1 xhigh J1 IN} {R4 xhigh J3 OUT} GND}

# ----------------------------------------------------------------------
# Dummies, positions and ring
# ----------------------------------------------------------------------
test resistor_array-dummy-1 {one dummy at each end, both ends on VSS} -body {
    lmap dummy [dict get [array_record {}] dummies] {
        list [dict get $dummy name] [dict get $dummy material] [dict get $dummy x] [dict get $dummy top] [dict get $dummy bottom]
    }
} -result {{D1 xhigh 0.1750 VSS VSS} {D2 xhigh 10.7750 VSS VSS}}

test resistor_array-dummy-2 {a dummy takes the material of its neighbour} -body {
    set record [array_record {units {xhigh 1 high 2} dummies 2}]
    list [dict get $record order] [lsort -unique [lmap dummy [dict get $record dummies] {dict get $dummy material}]]
} -result {{{D D high xhigh high D D}} high}

test resistor_array-position-1 {units sit on a 2.12 um pitch, centred on the body} -body {
    lmap unit [dict get [array_record {l 4}] devices] {list [dict get $unit x] [dict get $unit y]}
} -result {{2.2950 4.0800} {4.4150 4.0800} {6.5350 4.0800} {8.6550 4.0800}}

test resistor_array-ring-1 {the array asks for a p+ tap ring on VSS} -body {
    dict get [array_record {}] ring
} -result {kind ptap net VSS}

# ----------------------------------------------------------------------
# Bad parameters
# ----------------------------------------------------------------------
test resistor_array-bad-1 {unknown material} -body {
    array_plan {units {poly 2}}
} -returnCodes error -result {resistor_array: unknown material 'poly' (expected xhigh or high)}

test resistor_array-bad-2 {zero units of a material} -body {
    array_plan {units {xhigh 0 high 2}}
} -returnCodes error -result {resistor_array: xhigh units must be a positive integer, got '0'}

test resistor_array-bad-3 {negative length} -body {
    array_plan {l -4}
} -returnCodes error -result {resistor_array: l = -4 um is below 0.5 um}

test resistor_array-bad-4 {garbled parameter dict} -body {
    natrim::resistor_array_plan {units}
} -returnCodes error -result {resistor_array: parameters are not a dict: units}

test resistor_array-bad-5 {garbled units} -body {
    array_plan {units {xhigh 2 high}}
} -returnCodes error -result {resistor_array: units must be a dict of counts by material, got 'xhigh 2 high'}

test resistor_array-bad-6 {units as a list of materials} -body {
    array_plan {units {xhigh xhigh high high}}
} -returnCodes error -result {resistor_array: xhigh units must be a positive integer, got 'xhigh'}

test resistor_array-bad-7 {wrong kit} -body {
    array_plan {kit nokit}
} -returnCodes error -result {resistor_array: kit 'nokit' is not supported, only sky130A}

test resistor_array-bad-8 {no units} -body {
    array_plan {units {}}
} -returnCodes error -result {resistor_array: units is empty}

test resistor_array-bad-9 {unknown connection} -body {
    array_plan {connection ladder}
} -returnCodes error -result {resistor_array: connection must be series or parallel, got 'ladder'}

test resistor_array-bad-10 {an end on the dummy net} -body {
    array_plan {nets {b VSS}}
} -returnCodes error -result {resistor_array: the end nets and the dummy net must differ, got 'A VSS VSS'}

test resistor_array-bad-11 {an end net named like a joint} -body {
    array_plan {nets {b J2}}
} -returnCodes error -result {resistor_array: net name 'J2' is kept for the joints between series units}

test resistor_array-bad-12 {no dummies} -body {
    array_plan {dummies 0}
} -returnCodes error -result {resistor_array: dummies must be a positive integer, got '0'}

test resistor_array-bad-13 {width is fixed by the device} -body {
    array_plan {w 0.69}
} -returnCodes error -result {resistor_array: unknown parameter 'w'}

# ----------------------------------------------------------------------
# Drawn arrays
# ----------------------------------------------------------------------
set array_folder [file join $scratch resistor_array]

test resistor_array-draw-1 {a drawn parallel array leaves its record and no stale one} -constraints magic -body {
    magic_draw $array_folder {
        {natrim::resistor_array {cell array_one units {high 2} connection parallel}}
    }
} -result array_one.tcl

test resistor_array-draw-2 {the drawn record reads back} -constraints magic -body {
    set record [natrim::read_record [file join $array_folder build intent array_one.tcl]]
    list [dict get $record primitive] [dict get $record connection] [dict get $record order]
} -result {resistor_array parallel {{D high high D}}}

test resistor_array-example-1 {the example record holds its order and dummies} -body {
    set record [natrim::read_record [file join $root build intent natrim_resistor_array_ex_array.tcl]]
    list [dict get $record order] [llength [dict get $record dummies]] [dict get $record ring]
} -result {{{D xhigh high high xhigh D}} 2 {kind ptap net VSS}}

test resistor_array-example-2 {the example GDS holds four units and two dummies on the resistor layers} -body {
    gds_bodies [file join $root build gds natrim_resistor_array_ex.gds]
} -result {natrim_resistor_array_ex 6 4 2}

# ----------------------------------------------------------------------
# Resistance figures
# ----------------------------------------------------------------------
test res_array-bad-3 {a run without the 125 C figure fails} -body {
    set figures [natrim::figures::parse "resistance_m40 = 68215.1\nresistance_27 = 68467.7" res_array]
    natrim::res_array::resistances $figures [natrim::res_array::figure_names]
} -returnCodes error -result {res_array: no figure resistance_125}

test res_array-bad-5 {negative resistance from a reversed source} -body {
    natrim::res_array::resistances {resistance_27 -68467.7} resistance_27
} -returnCodes error -result {res_array: figure resistance_27 must be a positive resistance, got '-68467.7'}

# ----------------------------------------------------------------------
# Hand value
# ----------------------------------------------------------------------
test res_array-hand-1 {one xhigh_po unit of 4 um at tnom} -body {
    format %.1f [natrim::res_array::unit_resistance xhigh 4]
} -result 29291.0

test res_array-hand-2 {one high_po unit of 4 um at 27 C} -body {
    format %.1f [natrim::res_array::unit_resistance high 4 27]
} -result 4943.1

test res_array-hand-3 {series units add and parallel units add as conductances} -body {
    set units [list {material high} {material high}]
    set series   [dict create cell probe devices $units connection series params {l 4}]
    set parallel [dict create cell probe devices $units connection parallel params {l 4}]
    list [format %.1f [natrim::res_array::hand_resistance $series 27]] \
         [format %.1f [natrim::res_array::hand_resistance $parallel 27]]
} -result {9886.2 2471.5}

test res_array-hand-4 {a unit of unknown material fails} -body {
    natrim::res_array::unit_resistance poly 4 27
} -returnCodes error -result {res_array: no model terms for material 'poly'}

test res_array-hand-5 {a record without units fails} -body {
    natrim::res_array::hand_resistance {cell probe devices {} connection series params {l 4}} 27
} -returnCodes error -result {res_array: record of probe holds no units}

set example_mix [dict create cell probe connection series params {l 4} \
    devices {{material xhigh} {material high} {material high} {material xhigh}}]

test res_array-hand-6 {the hand tc1 of the example mix lies between the two materials} -body {
    format %.3e [natrim::res_array::hand_tc $example_mix]
} -result -2.036e-03

test res_array-hand-7 {at 125 C ngspice holds the xhigh_po body at tnom and heats its ends and high_po} -body {
    set xhigh [natrim::res_array::unit_parts xhigh 4 125 ngspice]
    set high  [natrim::res_array::unit_parts high 4 125 ngspice]
    list [format %.1f [dict get [natrim::res_array::unit_parts xhigh 4] body]] \
         [format %.1f [dict get $xhigh body]] [format %.1f [dict get $xhigh head]] \
         [format %.1f [dict get $high body]]
} -result {29067.1 29067.1 185.2 4485.2}

# From -40 to 125 C the xhigh_po ends of the mix fall by 65.4 ohm and the
# high_po bodies rise by 760.4 ohm, so the tc is 695.0 / (165 * 68467.7).
test res_array-hand-8 {the ngspice hand tc of the example mix} -body {
    format %.3e [natrim::res_array::ngspice_tc $example_mix]
} -result 6.152e-05

test res_array-hand-9 {an unknown view fails} -body {
    natrim::res_array::unit_parts xhigh 4 27 spectre
} -returnCodes error -result {res_array: view must be model or ngspice, got 'spectre'}

# ----------------------------------------------------------------------
# Deck and extraction input
# ----------------------------------------------------------------------
test res_array-deck-1 {the include is pointed at the given netlist} -body {
    set channel [open [file join $root char res_array.sp]]
    set text [natrim::res_array::deck_text [read $channel] /probe/cell.spice]
    close $channel
    regexp -line {^\.include "/probe/cell\.spice"$} $text
} -result 1

test res_array-deck-2 {a deck without an include fails} -body {
    natrim::res_array::deck_text "probe\n.end\n" /probe/cell.spice
} -returnCodes error -result {res_array: deck has 0 include lines, expected one}

test res_array-extract-1 {units and dummies are counted by device} -body {
    set path [write_scratch good.spice [join {
        {.subckt natrim_resistor_array_ex A B VSS}
        {X0 j1 n2 VSS sky130_fd_pr__res_high_po_0p35 l=4}
        {X1 j1 A VSS sky130_fd_pr__res_xhigh_po_0p35 l=4}
        {X2 VSS VSS VSS sky130_fd_pr__res_xhigh_po_0p35 l=4}
        {Cw0 A B 1e-15}
        {.ends}
    } \n]]
    natrim::res_array::read_extraction $path
} -result {ports {A B VSS} counts {sky130_fd_pr__res_xhigh_po_0p35 {1 1} sky130_fd_pr__res_high_po_0p35 {1 0}}}

test res_array-extract-2 {ports in another order fail} -body {
    set path [write_scratch swapped.spice ".subckt natrim_resistor_array_ex B A VSS\n.ends\n"]
    natrim::res_array::check_ports [natrim::res_array::read_extraction $path]
} -returnCodes error -result {res_array: extracted ports are 'B A VSS', expected 'A B VSS'}

test res_array-extract-3 {an unexpected device fails} -body {
    set path [write_scratch other.spice ".subckt natrim_resistor_array_ex A B VSS\nX0 A B VSS sky130_fd_pr__res_generic_po l=4\n.ends\n"]
    natrim::res_array::read_extraction $path
} -returnCodes error -match glob -result {res_array: unexpected device sky130_fd_pr__res_generic_po in *other.spice}

test res_array-extract-4 {a missing netlist fails} -body {
    natrim::res_array::read_extraction [file join $scratch no_such.spice]
} -returnCodes error -match glob -result {res_array: no extracted netlist at *no_such.spice}

# ----------------------------------------------------------------------
# Extracted example in ngspice
# ----------------------------------------------------------------------
test res_array-run-1 {the extraction holds the units and dummies of the record} -body {
    dict get [res_array_results] extraction counts
} -result {sky130_fd_pr__res_xhigh_po_0p35 {2 2} sky130_fd_pr__res_high_po_0p35 {2 0}}

test res_array-run-2 {hand value within 10 % of the extracted array at tt, 27 C} -body {
    set results [res_array_results]
    set simulated [dict get $results figures resistance_27]
    set hand [natrim::res_array::hand_resistance [dict get $results record] 27]
    if {[natrim::figures::within $simulated $hand $natrim::res_array::limit res_array resistance]} {
        set verdict within
    } else {
        set verdict [format "simulated %.0f ohm, hand %.0f ohm, difference %+.1f %%" \
            $simulated $hand [natrim::figures::difference $simulated $hand res_array resistance]]
    }
    set verdict
} -result within

test res_array-run-3 {simulated tc within 1 ppm/K of the ngspice hand tc} -body {
    set results [res_array_results]
    set simulated [natrim::res_array::simulated_tc [dict get $results figures]]
    set hand [natrim::res_array::ngspice_tc [dict get $results record]]
    if {abs($simulated - $hand) <= $natrim::res_array::tc_limit} {
        set verdict within
    } else {
        set verdict [format "simulated %.4e/K, ngspice hand %.4e/K" $simulated $hand]
    }
    set verdict
} -result within

test res_array-run-4 {the model hand tc of the example record} -body {
    format %.3e [natrim::res_array::hand_tc [dict get [res_array_results] record]]
} -result -2.036e-03

test res_array-run-5 {both checks of the run pass} -body {
    lmap check [natrim::res_array::checks [res_array_results]] {
        list [lindex $check 0] [lindex $check 3]
    }
} -result {{hand_tt_27 1} {tc_ngspice_gap 1}}
