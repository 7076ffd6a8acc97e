# ======================================================================
# checker.test    limits, orders and bad inputs of the layout checker
# ======================================================================

source [file join $root checker check_layout.tcl]

proc finger {name x y {gate G} {w 1000} {l 500}} {
    return [dict create name $name cx $x cy $y gate $gate w $w l $l model n]
}

proc write_file {name text} {
    global scratch
    set path [file join $scratch checker_inputs $name]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# a port label over a rect, and a plain label
proc port {layer x1 y1 x2 y2 text} {
    return [list $layer $x1 $y1 $x2 $y2 $text 1]
}

proc mark {layer x1 y1 x2 y2 text} {
    return [list $layer $x1 $y1 $x2 $y2 $text 0]
}

proc layout_of {rects labels} {
    return [check::flat_layout [dict create rects $rects labels $labels]]
}

# ----------------------------------------------------------------------
# Centroid limit and sense
# ----------------------------------------------------------------------
test checker-centroid-1 {a centroid off by 20 nm in x fails} -body {
    lindex [check::centroid_rule c [list [finger A 1000 0] [finger B 1020 0]]] 0
} -result fail

test checker-centroid-2 {a centroid off by 5 nm in x passes} -body {
    lindex [check::centroid_rule c [list [finger A 1000 0] [finger B 1005 0]]] 0
} -result pass

test checker-centroid-3 {an x offset fails with B left of A too} -body {
    lindex [check::centroid_rule c [list [finger A 1020 0] [finger B 1000 0]]] 0
} -result fail

test checker-centroid-4 {a y offset fails with A below B} -body {
    lindex [check::centroid_rule c [list [finger A 0 1000] [finger B 0 1020]]] 0
} -result fail

test checker-centroid-5 {a y offset fails with B below A} -body {
    lindex [check::centroid_rule c [list [finger A 0 1020] [finger B 0 1000]]] 0
} -result fail

test checker-centroid-6 {9 nm passes and 11 nm fails, in x and in y} -body {
    list [lindex [check::centroid_rule c [list [finger A 0 0] [finger B 9 0]]] 0] \
         [lindex [check::centroid_rule c [list [finger A 0 0] [finger B 11 0]]] 0] \
         [lindex [check::centroid_rule c [list [finger A 0 9] [finger B 0 0]]] 0] \
         [lindex [check::centroid_rule c [list [finger A 0 11] [finger B 0 0]]] 0]
} -result {pass fail pass fail}

test checker-centroid-7 {the worst of unequal gaps is reported in either order} -body {
    list [lindex [check::centroid_rule c [list [finger A 0 0] [finger B 30 0] [finger C 0 12]]] 1] \
         [lindex [check::centroid_rule c [list [finger A 0 12] [finger B 0 0] [finger C 30 12]]] 1]
} -result {{centroid c: A and B differ by 30.0 nm in x, over 10 nm} {centroid c: A and C differ by 30.0 nm in x, over 10 nm}}

test checker-centroid-8 {the centroid averages every finger of a device} -body {
    lindex [check::centroid_rule c [list [finger A 0 0] [finger B 1000 0] [finger B 2000 0] [finger A 3000 0]]] 0
} -result pass

# ----------------------------------------------------------------------
# Order and dummies
# ----------------------------------------------------------------------
test checker-order-1 {AABB against ABBA fails with both rows named} -body {
    set row [lmap name {D A A B B D} {finger $name 0 0}]
    check::order_rule c {order {{D A B B A D}}} [list $row]
} -result {fail {order c: row 1 reads D A A B B D, meant D A B B A D}}

test checker-dummy-1 {a row without a right dummy fails} -body {
    set x 0
    set row [lmap name {D A B B A} {finger $name [incr x] 0 VSS}]
    lindex [check::dummy_rule c [list $row] {VSS VSS}] 0
} -result fail

test checker-dummy-2 {a dummy gate on a signal fails} -body {
    set row [list [finger D 0 0 GA] [finger A 1 0] [finger D 2 0 VSS]]
    check::dummy_rule c [list $row] {GA GA VSS VSS}
} -result {fail {dummy c: row 1 has a dummy at 0 nm with its gate GA on GA, not on a supply}}

test checker-dummy-3 {a dummy gate labelled VSS but on no port fails} -body {
    set row [list [finger D 0 0 VSS] [finger A 1 0] [finger D 2 0 VSS]]
    check::dummy_rule c [list $row] {VSS {}}
} -result {fail {dummy c: row 1 has a dummy at 0 nm with its gate VSS on no port, not on a supply}}

test checker-dummy-4 {a dummy shorter or longer than its finger fails, at either end} -body {
    set rules {}
    foreach left {500 500 250 750} right {500 250 500 500} {
        set row [list [finger D 0 0 VSS 1000 $left] [finger A 1000 0] [finger B 2000 0] [finger D 3000 0 VSS 1000 $right]]
        lappend rules [lindex [check::dummy_rule c [list $row] {VSS VSS}] 0]
    }
    set rules
} -result {pass fail fail fail}

test checker-dummy-5 {a dummy narrower than its finger fails, and the message names both sizes} -body {
    set row [list [finger D 0 0 VSS 1000] [finger A 1000 0 G 1200] [finger D 2000 0 VSS 1200]]
    check::dummy_rule c [list $row] {VSS VSS}
} -result {fail {dummy c: row 1 has a dummy at 0 nm of W 1000 nm beside A of W 1200 nm}}

test checker-dummy-6 {a row of dummies alone is held to the nearest finger of the cell} -body {
    set rows [list [list [finger D 0 0 VSS] [finger D 1000 0 VSS 900]] \
                   [list [finger D 0 2000 VSS] [finger A 1000 2000] [finger D 2000 2000 VSS]]]
    lindex [check::dummy_rule c $rows {VSS VSS}] 1
} -result {dummy c: row 1 has a dummy at 1000 nm of W 900 nm beside A of W 1000 nm}

test checker-rows-1 {devices sort into rows by height and then by x} -body {
    set rows [check::rows_of [list [finger B 500 4000] [finger A 0 0] [finger C 0 4000] [finger D 500 0]]]
    lmap row $rows {lmap device $row {dict get $device name}}
} -result {{A D} {C B}}

# ----------------------------------------------------------------------
# Sizes and counts
# ----------------------------------------------------------------------
proc pair_record {} {
    return [dict create primitive abba_pair device n params {w 1 l 0.5} \
        fingers {{name A} {name B} {name B} {name A}} dummies {{name D} {name D}}]
}

proc pair_devices {args} {
    set devices {}
    foreach name {D A B B A D} {
        lappend devices [finger $name [incr x 1000] 0 VSS]
    }
    foreach {index key value} $args {
        lset devices $index [dict replace [lindex $devices $index] $key $value]
    }
    return $devices
}

test checker-size-1 {the recorded pair passes} -body {
    lindex [check::size_rule c [pair_record] [pair_devices]] 0
} -result pass

test checker-size-2 {a finger 1 nm off its recorded length fails, longer or shorter} -body {
    list [lindex [check::size_rule c [pair_record] [pair_devices 1 l 501]] 1] \
         [lindex [check::size_rule c [pair_record] [pair_devices 2 l 499]] 1]
} -result {{size c: A at (2000, 0) nm has L 501 nm, the record gives 500 nm} {size c: B at (3000, 0) nm has L 499 nm, the record gives 500 nm}}

test checker-size-3 {a finger the layout lacks fails} -body {
    set devices [lreplace [pair_devices] 4 4]
    lindex [check::size_rule c [pair_record] $devices] 1
} -result {size c: 1 A extracted, the record names 2}

test checker-size-4 {a device that no entry names fails} -body {
    lindex [check::size_rule c [pair_record] [pair_devices 3 name ?]] 0
} -result fail

test checker-size-5 {a device of another model fails} -body {
    lindex [check::size_rule c [pair_record] [pair_devices 1 model p]] 1
} -result {size c: A is a p, the record gives n}

test checker-size-6 {a logic device binds its unlabelled middle node once} -body {
    set record [dict create devices {
        {name MN1 device n gate A left Y right MID}
        {name MN2 device n gate B left MID right VSS}
    }]
    set ext [dict create points {A {} B {} Y {} VSS {}} devices {
        {model n x 0 y 0 gate B source a_1# drain VSS}
        {model n x 1000 y 0 gate A source a_1# drain Y}
    }]
    set geometry [dict create rects {{mvnmos 0 0 500 1000} {mvnmos 1000 0 1500 1000}}]
    set stacked [lmap device [check::logic_devices $record $ext $geometry] {dict get $device name}]
    dict set ext devices {
        {model n x 0 y 0 gate B source a_1# drain VSS}
        {model n x 1000 y 0 gate A source a_2# drain Y}
    }
    list $stacked [lmap device [check::logic_devices $record $ext $geometry] {dict get $device name}]
} -result {{MN2 MN1} {MN2 ?}}

# ----------------------------------------------------------------------
# Nets from connectivity
# ----------------------------------------------------------------------
test checker-nets-1 {a via joins two metals, a bare crossing does not} -body {
    set layout [layout_of {{metal1 0 0 100 10} {via1 90 0 100 10} {metal2 90 0 100 100} {metal2 40 -50 50 50}} \
        [list [port metal1 0 0 10 10 A] [port metal2 40 40 50 50 B]]]
    set roots [dict get $layout roots]
    list [expr {[lindex $roots 0] == [lindex $roots 2]}] [expr {[lindex $roots 0] == [lindex $roots 3]}] \
        [check::names_of $layout [lindex $roots 2]] [check::names_of $layout [lindex $roots 3]]
} -result {1 0 A B}

test checker-nets-2 {a label that is not a top port names no net} -body {
    set layout [layout_of {{metal1 0 0 100 10} {metal1 0 50 100 60}} \
        [list [mark metal1 0 0 10 10 x_0.VSS] [port metal1 0 50 10 60 VSS]]]
    list [check::names_of $layout [lindex [dict get $layout roots] 0]] [check::describe $layout [lindex [dict get $layout roots] 0]]
} -result {{} {a piece labelled x_0.VSS that reaches no port}}

test checker-nets-3 {a bare tap is not joined to metal over it} -body {
    set layout [layout_of {{mvpsubdiff 0 0 500 500} {locali 0 0 500 500} {metal1 0 0 500 500} {viali 100 100 300 300}} \
        [list [port metal1 0 0 10 10 VSS]]]
    check::names_of $layout [lindex [dict get $layout roots] 0]
} -result {}

test checker-nets-4 {a tap contact joins the tap to metal} -body {
    set layout [layout_of {{mvpsubdiff 0 0 500 500} {mvpsubdiffcont 100 100 300 300} {locali 0 0 500 500} {viali 100 100 300 300} {metal1 0 0 500 500}} \
        [list [port metal1 0 0 10 10 VSS]]]
    check::names_of $layout [lindex [dict get $layout roots] 0]
} -result VSS

test checker-nets-5 {one port label on two unconnected pieces is an error naming both places} -body {
    layout_of {{metal1 0 0 1000 100} {metal1 0 5000 1000 5100}} \
        [list [port metal1 0 0 100 100 VSS] [port metal1 0 5000 100 5100 VSS]]
} -returnCodes error -result {error: label VSS is on two unconnected pieces, at (0.000, 0.000) um and (0.000, 5.000) um; join them with drawn layers or give one another name}

test checker-nets-6 {a subcell label on two unconnected pieces is an error too} -body {
    layout_of {{metal1 0 0 1000 100} {metal1 0 5000 1000 5100}} \
        [list [mark metal1 0 5000 100 5100 r_0.VSS] [mark metal1 0 0 100 100 r_0.VSS]]
} -returnCodes error -match glob -result {error: label r_0.VSS is on two unconnected pieces, at (0.000, 5.000) um and (0.000, 0.000) um*}

test checker-nets-7 {a port over nothing is an error} -body {
    layout_of {{metal1 0 0 1000 100}} [list [port metal2 0 0 100 100 OUT]]
} -returnCodes error -match glob -result {error: port OUT at (0.000, 0.000) um touches no drawn metal2*}

test checker-nets-8 {a node of a placed cell finds its piece through the transform} -body {
    set layout [layout_of {{metal1 -2000 0 -1000 100} {metal1 1000 0 2000 100}} \
        [list [port metal1 1000 0 1100 100 A] [port metal1 -2000 0 -1900 100 B]]]
    set ext [dict create scale 5.0 points {N {200 0 m1}}]
    set mirrored [dict create cell c transform {-1 0 0 0 1 0}]
    set plain [dict create cell c transform {1 0 0 0 1 0}]
    list [check::names_of $layout [dict get [check::node_roots $plain $ext $layout] N]] \
         [check::names_of $layout [dict get [check::node_roots $mirrored $ext $layout] N]]
} -result {A B}

test checker-ring-net-1 {a cell net that misses the block's port of that name fails} -body {
    set layout [layout_of {{metal1 0 0 100 100} {metal1 500 0 600 100}} [list [port metal1 0 0 10 10 VSS]]]
    set cell_roots [dict create VSS [lindex [dict get $layout roots] 1]]
    check::ring_roots r VSS $layout $cell_roots
} -result {fail {ring r: the cell's net VSS does not reach the block's port VSS}}

test checker-ring-net-2 {a ring net that is neither a port nor a cell net fails} -body {
    check::ring_roots r S [layout_of {{metal1 0 0 100 100}} {}] {}
} -result {fail {ring r: S is neither a port of the block nor a net of the cell}}

test checker-ring-net-3 {a supply ring needs the block's port even where the cell has the net} -body {
    set layout [layout_of {{metal1 0 0 100 100}} {}]
    check::ring_roots r VSS $layout [dict create VSS [lindex [dict get $layout roots] 0]]
} -result {fail {ring r: the block has no port VSS for the ring}}

test checker-ring-net-4 {a ring on a cell net that the block does not export sits on that net} -body {
    set layout [layout_of {{metal1 0 0 100 100}} {}]
    check::ring_roots r S $layout [dict create S [lindex [dict get $layout roots] 0]]
} -result {ok 0}

# ----------------------------------------------------------------------
# Rings on connectivity
# ----------------------------------------------------------------------
# a p+ tap loop 500 nm wide around the box from 0 to 3000, with or without contacts
proc ring_layout {contacted} {
    set rects {}
    foreach side {{-500 -500 3500 0} {-500 3000 3500 3500} {-500 0 0 3000} {3000 0 3500 3000}} {
        lappend rects [list mvpsubdiff {*}$side] [list locali {*}$side] [list metal1 {*}$side]
        if {$contacted} {
            lassign $side x1 y1 x2 y2
            set box [list [expr {$x1 + 165}] [expr {$y1 + 165}] [expr {$x2 - 165}] [expr {$y2 - 165}]]
            lappend rects [list mvpsubdiffcont {*}$box] [list viali {*}$box]
        }
    }
    return [layout_of $rects [list [port metal1 -500 -500 -400 -400 VSS] [mark mvpsubdiff -500 1000 0 1100 ring_0.VSS]]]
}

test checker-ring-1 {a contacted loop on the VSS port passes} -body {
    set layout [ring_layout 1]
    lindex [check::ring_rule g {1000 1000 2000 2000} ptap VSS {0 3} $layout [dict get $layout ports VSS]] 0
} -result pass

test checker-ring-2 {a bare tap loop with a VSS label fails} -body {
    set layout [ring_layout 0]
    check::ring_rule g {1000 1000 2000 2000} ptap VSS {0 3} $layout [dict get $layout ports VSS]
} -result {fail {ring g: no ptap tap on VSS within 3 um of the group, only on a piece labelled ring_0.VSS that reaches no port}}

# ----------------------------------------------------------------------
# Shield limits
# ----------------------------------------------------------------------
# a 1000 nm signal on metal 2 with a floor of the given length and a roof
# of the given length, both on the VSS port through vias at the left
proc shield_case {floor roof {caps {{SIG VSS 9.0}}} {own 1.0}} {
    set rects [list {metal2 0 0 1000 100} [list metal1 -300 -100 $floor 200] [list metal3 -300 -100 $roof 200] \
        {metal2 -300 -100 -200 200} {via1 -300 -100 -200 200} {via2 -300 -100 -200 200}]
    set layout [layout_of $rects [list [port metal2 0 0 10 10 SIG] [port metal1 -300 -100 -290 -90 VSS]]]
    set roots [dict get $layout roots]
    set node_roots [dict create SIG [lindex $roots 0] VSS [lindex $roots 1]]
    set ext [dict create nodes [dict create SIG $own VSS 5.0] caps $caps]
    set record [dict create signal SIG shield VSS layers {below m1 side m2 above m3}]
    return [check::shield_rule r $record $layout {-1000 -1000 2000 1000} $node_roots $ext]
}

test checker-shield-1 {a floor over 94 % of the signal fails and 96 % passes} -body {
    list [lindex [shield_case 940 1000] 0] [lindex [shield_case 960 1000] 0]
} -result {fail pass}

test checker-shield-2 {a roof over 94 % of the signal fails and 96 % passes} -body {
    list [lindex [shield_case 1000 940] 1] [lindex [shield_case 1000 960] 0]
} -result {{shield r: m3 on the port VSS covers 94.0 % of SIG from above, under 95 %} pass}

test checker-shield-3 {coupling of 79 % fails and 81 % passes} -body {
    list [lindex [shield_case 1000 1000 {{VSS SIG 7.9}} 2.1] 1] [lindex [shield_case 1000 1000 {{SIG VSS 8.1}} 1.9] 0]
} -result {{shield r: 79.0 % of SIG's capacitance couples to VSS, under 80 %} pass}

test checker-shield-4 {a shield on a signal net fails} -body {
    set record [dict create signal SIG shield GUARD layers {below m1 side m2 above m3}]
    lindex [check::shield_rule r $record [layout_of {} {}] {0 0 1 1} {} {}] 0
} -result fail

test checker-shield-5 {a roof that carries a VSS label but no via does not count} -body {
    set rects {{metal2 0 0 1000 100} {metal1 -300 -100 1000 200} {metal3 -100 -100 1000 200}
               {metal2 -300 -100 -200 200} {via1 -300 -100 -200 200}}
    set layout [layout_of $rects [list [port metal2 0 0 10 10 SIG] [port metal1 -300 -100 -290 -90 VSS] [mark metal3 0 0 10 10 r_0.VSS]]]
    set roots [dict get $layout roots]
    set node_roots [dict create SIG [lindex $roots 0] VSS [lindex $roots 1]]
    set record [dict create signal SIG shield VSS layers {below m1 side m2 above m3}]
    check::shield_rule r $record $layout {-1000 -1000 2000 1000} $node_roots [dict create nodes {SIG 1.0} caps {{SIG VSS 9.0}}]
} -result {fail {shield r: m3 on the port VSS covers 0.0 % of SIG from above, under 95 %}}

test checker-area-1 {overlapping covers count once} -body {
    check::covered_area {{0 0 100 10}} {{0 0 60 10} {40 0 100 10}}
} -result 1000.0

# ----------------------------------------------------------------------
# Crossings
# ----------------------------------------------------------------------
# signals on metal 2 across clock straps on metal 1, CK fed from a spine
# at the left and CKB from one at the right; widths of each strap under
# each signal, in nm, 0 for no strap
proc quad_case {widths} {
    set rects {}
    set labels {}
    set y 0
    foreach role {in1 in2 out1 out2} {
        lappend rects [list metal2 0 $y 10000 [expr {$y + 200}]]
        lappend labels [port metal2 0 $y 10 [expr {$y + 10}] [string toupper $role]]
        incr y 1000
    }
    foreach clock {CK CKB} spine {-1000 11000} strap {2000 7000} {
        lappend rects [list metal1 $spine -1000 [expr {$spine + 100}] 4000]
        lappend labels [port metal1 $spine -1000 [expr {$spine + 10}] -990 $clock]
        foreach row {0 1 2 3} {
            set width [lindex [dict get $widths $clock] $row]
            if {$width == 0} continue
            set base [expr {$row * 1000}]
            lappend rects [list metal1 $strap [expr {$base - 100}] [expr {$strap + $width}] [expr {$base + 300}]]
            lappend rects [list metal1 [expr {min($spine, $strap)}] [expr {$base - 100}] \
                [expr {max($spine + 100, $strap + $width)}] [expr {$base - 50}]]
        }
    }
    set layout [layout_of $rects $labels]
    set node_roots {}
    foreach net {IN1 IN2 OUT1 OUT2 CK CKB} {
        dict set node_roots $net [lindex [dict get $layout ports $net] 0]
    }
    set record [dict create nets {in1 IN1 in2 IN2 out1 OUT1 out2 OUT2 ck CK ckb CKB}]
    return [check::crossings_rule q $record $layout {-5000 -5000 20000 20000} $node_roots]
}

test checker-crossings-1 {equal straps pass} -body {
    lindex [quad_case {CK {1000 1000 1000 1000} CKB {1000 1000 1000 1000}}] 0
} -result pass

test checker-crossings-2 {overlap 0.9 % apart passes and 1.1 % fails, with either clock the larger} -body {
    list [lindex [quad_case {CK {1000 1000 1000 1000} CKB {1009 1000 1000 1000}}] 0] \
         [lindex [quad_case {CK {1011 1000 1000 1000} CKB {1000 1000 1000 1000}}] 0] \
         [lindex [quad_case {CK {1000 1009 1000 1000} CKB {1000 1000 1000 1000}}] 0] \
         [lindex [quad_case {CK {1000 1000 1000 1000} CKB {1000 1011 1000 1000}}] 0]
} -result {pass fail pass fail}

test checker-crossings-3 {a missing crossing fails with either clock short} -body {
    list [lindex [quad_case {CK {1000 1000 0 1000} CKB {1000 1000 1000 1000}}] 1] \
         [lindex [quad_case {CK {1000 1000 1000 1000} CKB {1000 1000 1000 0}}] 1]
} -result {{crossings q: OUT1 meets CK 0 times and CKB 1 times} {crossings q: OUT2 meets CK 1 times and CKB 0 times}}

test checker-crossings-4 {the worst of unequal overlaps is reported in either order} -body {
    list [lindex [quad_case {CK {1005 1000 1000 1000} CKB {1000 1008 1000 1000}}] 1] \
         [lindex [quad_case {CK {1000 1008 1000 1000} CKB {1005 1000 1000 1000}}] 1]
} -result {{crossings q: each signal meets both clocks equally (IN1 1, IN2 1, OUT1 1, OUT2 1), worst overlap 0.79 % apart} {crossings q: each signal meets both clocks equally (IN1 1, IN2 1, OUT1 1, OUT2 1), worst overlap 0.79 % apart}}

test checker-crossings-5 {overlap pieces that touch are one crossing} -body {
    check::crossing {{metal2 0 0 1000 100}} {{metal1 100 -100 200 50} {metal1 100 50 200 300}}
} -result {1 10000.0}

# ----------------------------------------------------------------------
# Records read as data
# ----------------------------------------------------------------------
set good_pair {dict create cell p primitive abba_pair params {w 1 l 0.5} device sky130_fd_pr__nfet_g5v0d10v5 order {{D A B B A D}} fingers {{name A gate GA left DA right S}} dummies {{name D gate VSS left VSS right DA}} centroids {A {1 1} B {1 1}} nets {} ring {kind ptap net VSS}}

test checker-record-1 {a well-formed record reads} -body {
    dict get [check::read_record [write_file good.tcl $good_pair]] primitive
} -result abba_pair

test checker-record-2 {a missing record is an error that says what writes it} -body {
    check::read_record [file join $scratch no_record.tcl] "natrim::block_record writes it"
} -returnCodes error -match glob -result {error: no intent record at *no_record.tcl; natrim::block_record writes it}

test checker-record-3 {a record cut short is an error} -body {
    check::read_record [write_file cut.tcl [string range $good_pair 0 100]]
} -returnCodes error -match glob -result {error: intent record *cut.tcl is cut short*}

test checker-record-4 {a misspelt key is an error that names the key} -body {
    check::read_record [write_file misspelt.tcl [string map {centroids centriods} $good_pair]]
} -returnCodes error -match glob -result {error: intent record *misspelt.tcl lacks key 'centroids'*}

test checker-record-5 {an unknown key is an error} -body {
    check::read_record [write_file unknown.tcl "$good_pair rule_off 1"]
} -returnCodes error -match glob -result {error: intent record *unknown.tcl has unknown key 'rule_off'*}

test checker-record-6 {a record cannot define a rule} -body {
    set text "$good_pair extra \[proc ::check::ring_rule args {return {pass x}}\]"
    set failed [catch {check::read_record [write_file redefine.tcl $text]} message]
    list $failed [string match {*does not read as data: invalid command name "proc"*} $message] [string length [info body check::ring_rule]]
} -match glob -result {1 1 [1-9]*}

test checker-record-7 {a record cannot reach the file system} -body {
    check::read_record [write_file file.tcl {dict create cell [file delete x] primitive block}]
} -returnCodes error -match glob -result {*does not read as data: invalid command name "file"*}

test checker-record-8 {a record cannot loop} -body {
    set pairs {}
    for {set index 0} {$index < 200000} {incr index} {
        lappend pairs $index 1
    }
    check::read_record [write_file spin.tcl "dict for {k v} {$pairs} {list}\ndict create cell x primitive block"]
} -returnCodes error -match glob -result {*does not read as data: dict for is not allowed*}

test checker-record-13 {a record of endless calls is stopped by the command count} -body {
    check::read_record [write_file calls.tcl "dict create cell x primitive block cells {} groups \[list [string repeat {[list] } 100001]\]"]
} -returnCodes error -match glob -result {*does not read as data: command count limit exceeded*}

test checker-record-9 {a group without a band is an error} -body {
    check::read_record [write_file group.tcl {dict create cell b primitive block cells {p} groups {{cell p}}}]
} -returnCodes error -match glob -result {error: intent record *group.tcl: group lacks key 'band'*}

test checker-record-10 {a finger entry without a gate is an error} -body {
    check::read_record [write_file nogate.tcl [string map {{gate GA } {}} $good_pair]]
} -returnCodes error -match glob -result {error: intent record *nogate.tcl: fingers entry lacks key 'gate'*}

test checker-record-11 {a record of no known primitive is an error} -body {
    check::read_record [write_file other.tcl {dict create cell x primitive spiral}]
} -returnCodes error -match glob -result {error: intent record *other.tcl names primitive 'spiral'*}

test checker-record-12 {a record that is not a dict is an error} -body {
    check::read_record [write_file plain.tcl "list cell x primitive"]
} -returnCodes error -match glob -result {error: intent record *plain.tcl is not a record*}

# ----------------------------------------------------------------------
# Missing and garbled inputs
# ----------------------------------------------------------------------
test checker-input-1 {a missing extraction fails} -body {
    check::read_ext [file join $scratch no_such.ext]
} -returnCodes error -match glob -result {error: no extraction at *no_such.ext; make check-layout extracts*}

test checker-input-2 {a garbled extraction line fails} -body {
    check::read_ext [write_file bad.ext "scale 1000 1 500000\nwobble 1 2 3\n"]
} -returnCodes error -match glob -result {error: *bad.ext:2: unparsed line: wobble 1 2 3}

test checker-input-3 {a device line cut short fails} -body {
    check::read_ext [write_file short.ext "scale 1000 1 500000\ndevice msubckt m 0 0 1 1 l=100 w=400 \"VSUBS\"\n"]
} -returnCodes error -match glob -result {error: *short.ext:2: unparsed device line: *}

test checker-input-4 {an extraction without a scale fails} -body {
    check::read_ext [write_file noscale.ext "tech sky130A\n"]
} -returnCodes error -match glob -result {error: *noscale.ext has no scale line}

test checker-input-5 {a node named twice in one extraction is an error naming both places} -body {
    check::read_ext [write_file twice.ext "scale 1000 1 500000\nnode \"A\" 1 28 0 0 m1\nnode \"A\" 1 28 0 200 m1\n"]
} -returnCodes error -match glob -result {error: *twice.ext: label A is on two unconnected pieces, at (0.000, 0.000) um and (0.000, 1.000) um*}

test checker-input-6 {a node line cut short fails} -body {
    check::read_ext [write_file node.ext "scale 1000 1 500000\nnode \"A\" 1 28\n"]
} -returnCodes error -match glob -result {error: *node.ext:2: unparsed node line: *}

test checker-input-7 {a layer the checker does not know fails} -body {
    check::read_mag [write_file odd.mag "magic\n<< unobtainium >>\nrect 0 0 1 1\n"]
} -returnCodes error -match glob -result {error: *odd.mag:3: layer unobtainium is not known to the checker}

test checker-input-8 {an unparsed geometry line fails} -body {
    check::read_mag [write_file odd2.mag "magic\n<< metal1 >>\nrectangle 0 0 1 1\n"]
} -returnCodes error -match glob -result {error: *odd2.mag:3: unparsed line: rectangle 0 0 1 1}

test checker-input-9 {a port line marks the label before it} -body {
    set geometry [check::read_mag [write_file ports.mag "magic\nmagscale 1 2\n<< metal1 >>\nrect 0 0 10 10\n<< labels >>\nrlabel metal1 0 0 2 2 0 A\nport 1 nsew\nrlabel metal1 4 4 6 6 0 c_0.B\n"]]
    lmap label [dict get $geometry labels] {list [lindex $label 5] [lindex $label 6]}
} -result {{A 1} {c_0.B 0}}

test checker-input-10 {an unknown rule is an error} -body {
    check::block x [file join $scratch nowhere] [file join $scratch nowhere] {symmetry}
} -returnCodes error -match glob -result {error: unknown rule 'symmetry'*}

test checker-input-11 {a missing block record is an error that names natrim::block_record} -body {
    check::block x [file join $scratch nowhere] [file join $scratch nowhere]
} -returnCodes error -match glob -result {error: no intent record at *x.tcl; the block script must write it with natrim::block_record*}

test checker-feedback-1 {Magic's warning of a label on two nodes is an error} -body {
    check::read_feedback [write_file label.feedback "box 199 -1 201 1\nfeedback add \"Label \\\"B\\\" attached to more than one unconnected node: m1_200_0#\" pale\n"]
} -returnCodes error -match glob -result {error: Magic's extraction warns: Label "B" attached to more than one unconnected node: m1_200_0#, near box 199 -1 201 1*}

test checker-feedback-2 {a dummy's shorted diffusion is let through, over two lines} -body {
    check::read_feedback [write_file dummy.feedback "box 88 378 288 778\nfeedback add \"device missing 1 terminal;\n connecting remainder to node VSS\" pale\n"]
} -result {}

test checker-feedback-3 {a missing or garbled warnings file is an error} -body {
    list [catch {check::read_feedback [file join $scratch none.feedback]}] \
         [catch {check::read_feedback [write_file cut.feedback "feedback add \"device missing"]}] \
         [catch {check::read_feedback [write_file odd.feedback "box 1 2 3 4\nflag 1\n"]}]
} -result {1 1 1}

# ----------------------------------------------------------------------
# Inventory against the schematic
# ----------------------------------------------------------------------
set summary {Subcircuit summary:
Circuit 1: top                             |Circuit 2: top                             
-------------------------------------------|-------------------------------------------
sky130_fd_pr__pfet_g5v0d10v5 (6->3)        |sky130_fd_pr__pfet_g5v0d10v5 (7->3) **Mism 
(no matching element)                      |sky130_fd_pr__nfet_g5v0d10v5 (1)           
Number of devices: 3 **Mismatch**          |Number of devices: 4 **Mismatch**          
}

test checker-inventory-1 {both columns of a summary read, mismatch marks included} -body {
    check::netgen_inventory [write_file top.netgen $summary]
} -result {top {layout {sky130_fd_pr__pfet_g5v0d10v5 6} schematic {sky130_fd_pr__pfet_g5v0d10v5 7 sky130_fd_pr__nfet_g5v0d10v5 1}}}

test checker-inventory-2 {a schematic with more devices fails, and one with fewer} -body {
    set more [check::netgen_inventory [write_file top.netgen $summary]]
    set fewer {top {layout {sky130_fd_pr__pfet_g5v0d10v5 6} schematic {sky130_fd_pr__pfet_g5v0d10v5 5}}}
    list [check::inventory_rule top {sky130_fd_pr__pfet_g5v0d10v5 6} $more] \
         [check::inventory_rule top {sky130_fd_pr__pfet_g5v0d10v5 6} $fewer]
} -result {{fail {inventory top: 0 sky130_fd_pr__nfet_g5v0d10v5 drawn, the schematic holds 1}} {fail {inventory top: 6 sky130_fd_pr__pfet_g5v0d10v5 drawn, the schematic holds 5}}}

test checker-inventory-3 {equal counts pass} -body {
    set equal {top {layout {sky130_fd_pr__pfet_g5v0d10v5 6} schematic {sky130_fd_pr__pfet_g5v0d10v5 6}}}
    check::inventory_rule top {sky130_fd_pr__pfet_g5v0d10v5 6} $equal
} -result {pass {inventory top: 6 devices agree with the schematic}}

test checker-inventory-4 {a checker count that differs from netgen's reading of the extraction is an error} -body {
    set equal {top {layout {sky130_fd_pr__pfet_g5v0d10v5 6} schematic {sky130_fd_pr__pfet_g5v0d10v5 6}}}
    check::inventory_rule top {sky130_fd_pr__pfet_g5v0d10v5 5} $equal
} -returnCodes error -result {error: the checker reads 5 sky130_fd_pr__pfet_g5v0d10v5 in the extraction of top, netgen 6}

test checker-inventory-5 {subcells that netgen kept are counted through} -body {
    set nested {top {schematic {sub 2 sky130_fd_pr__nfet_g5v0d10v5 1}} sub {schematic {sky130_fd_pr__nfet_g5v0d10v5 3}}}
    check::view_counts $nested schematic top
} -result {{sky130_fd_pr__nfet_g5v0d10v5 7}}

test checker-inventory-6 {netgen's cut class name still matches} -body {
    set cut {natrim_chopper_quad_pmos_ex_qua {schematic {sky130_fd_pr__pfet_g5v0d10v5 1}}}
    check::view_counts $cut schematic natrim_chopper_quad_pmos_ex_quad
} -result {{sky130_fd_pr__pfet_g5v0d10v5 1}}

test checker-inventory-7 {a report without a summary fails} -body {
    check::netgen_inventory [write_file empty.netgen "Netlists do not match.\n"]
} -returnCodes error -match glob -result {error: *empty.netgen holds no subcircuit summary}

test checker-inventory-9 {a netgen run that checked nothing fails} -body {
    check::netgen_inventory [write_file unchecked.netgen "Final result: Verify:  cell a.spice has no elements and/or nodes.  Not checked.\n"]
} -returnCodes error -match glob -result {error: *unchecked.netgen holds no subcircuit summary}

test checker-inventory-8 {a garbled summary line fails} -body {
    check::netgen_inventory [write_file garbled.netgen "Subcircuit summary:\nCircuit 1: a |Circuit 2: a\nsky130_fd_pr__nfet (x) |sky130_fd_pr__nfet (1)\n"]
} -returnCodes error -match glob -result {error: *garbled.netgen: unparsed summary line: *}

# ----------------------------------------------------------------------
# Poly resistors and MIM units
# ----------------------------------------------------------------------
test checker-resistor-1 {a poly resistor line reads without a width} -body {
    set ext [check::read_ext [write_file res.ext "scale 1000 1 500000\ndevice rsubckt sky130_fd_pr__res_xhigh_po_0p35 424 432 425 433 l=768 \"VSUBS\" \"a_424_432#\" 0 0 \"J1\" 70 30240,1004 \"A\" 70 30240,1004\n"]]
    set device [lindex [dict get $ext devices] 0]
    lmap key {model x y w source drain} {dict get $device $key}
} -result {sky130_fd_pr__res_xhigh_po_0p35 2120.0 2160.0 0.0 J1 A}

test checker-resistor-2 {a transistor line without a width still fails} -body {
    check::read_ext [write_file now.ext "scale 1000 1 500000\ndevice msubckt m 0 0 1 1 l=100 \"VSUBS\" \"G\" 0 0 \"S\" 1 0 \"D\" 1 0\n"]
} -returnCodes error -match glob -result {error: *now.ext:2: unparsed device line: *}

test checker-resistor-3 {units are named by material, a shorted unit is a dummy on its net} -body {
    set record [dict create \
        devices {{device sky130_fd_pr__res_high_po_0p35 material high}} \
        dummies {{device sky130_fd_pr__res_xhigh_po_0p35 material xhigh}}]
    set ext [dict create devices {
        {model sky130_fd_pr__res_high_po_0p35 x 0 y 0 gate a_1# source A drain B}
        {model sky130_fd_pr__res_xhigh_po_0p35 x 1000 y 0 gate a_2# source VSS drain VSS}
        {model sky130_fd_pr__res_generic_po x 2000 y 0 gate a_3# source A drain C}
    }]
    set geometry [dict create rects {{ppolyres 0 0 350 3840} {xpolyres 1000 0 1350 3840} {xpolyres 2000 0 2350 3840}}]
    lmap device [check::resistor_devices $record $ext $geometry] {
        list [dict get $device name] [dict get $device gate] [dict get $device cx]
    }
} -result {{high a_1# 175.0} {D VSS 1175.0} {? a_3# 2175.0}}

test checker-resistor-4 {a unit off its recorded body length fails} -body {
    set record [dict create primitive resistor_array \
        devices {{name R1 device r material high l 3.84} {name R2 device r material high l 3.84}} dummies {}]
    set devices [list [dict create name high model r w 0 l 3840 cx 0 cy 0] [dict create name high model r w 0 l 3000 cx 1000 cy 0]]
    check::size_rule a $record $devices
} -result {fail {size a: high at (1000, 0) nm has L 3000 nm, the record gives 3840 nm}}

test checker-mim-1 {MIM units are named by their plates, a shorted unit is a dummy on its net} -body {
    set record [dict create \
        units {{name A top TA bottom BA} {name B top TB bottom BB}} \
        dummies {{name D top VSS bottom VSS}}]
    set ext [dict create devices {
        {model m x 0 y 0 source BA drain TA}
        {model m x 6000 y 0 source VSS drain VSS}
        {model m x 12000 y 0 source TA drain TB}
    }]
    set geometry [dict create rects {{mimcap 0 0 5000 5000} {mimcap 6000 0 11000 5000} {mimcap 12000 0 17000 5000}}]
    lmap device [check::mim_devices $record $ext $geometry] {
        list [dict get $device name] [dict get $device gate] [dict get $device cx]
    }
} -result {{A BA 2500.0} {D VSS 8500.0} {? TA 14500.0}}

test checker-extent-1 {extents are kept for each model and for all devices} -body {
    set geometry [dict create rects {{mvnmos 0 0 500 1000} {mvpmos 0 5000 500 7000}}]
    set devices {{model n x 0 y 0} {model p x 0 y 5000}}
    set use [dict create transform {1 0 100 0 1 0}]
    set extents [check::extents_by_model $use {scale 5.0} $geometry $devices]
    list [dict get $extents n] [dict get $extents p] [dict get $extents *]
} -result {{500.0 0.0 1000.0 1000.0} {500.0 5000.0 1000.0 7000.0} {500.0 0.0 1000.0 7000.0}}

# ----------------------------------------------------------------------
# Tap columns
# ----------------------------------------------------------------------
# a p+ tap column at x 1000 to 1440 nm on the VSS port, and one at x 3000
# to 3440 nm on OUT; the row's fingers sit at y 1 um
proc tap_case {columns {net VSS} {kind ptap}} {
    set rects {}
    foreach {x port} {1000 VSS 3000 OUT} {
        lappend rects [list mvpsubdiff $x 0 [expr {$x + 440}] 2000] \
            [list locali $x 0 [expr {$x + 440}] 2000] \
            [list mvpsubdiffcont [expr {$x + 135}] 120 [expr {$x + 305}] 1880] \
            [list viali [expr {$x + 135}] 1600 [expr {$x + 305}] 1880] \
            [list metal1 $x 1500 [expr {$x + 440}] 2500]
    }
    set labels [list [port metal1 1000 2400 1010 2410 VSS] [port metal1 3000 2400 3010 2410 OUT]]
    set layout [layout_of $rects $labels]
    set node_roots [dict create VSS [lindex [dict get $layout ports VSS] 0] OUT [lindex [dict get $layout ports OUT] 0]]
    set record [dict create ring [dict create kind $kind net VSS] \
        fingers [list [dict create name A row 0 y 1.0]] dummies {} \
        taps [dict create net $net columns [lmap x $columns {dict create row 0 x $x}]]]
    return [check::taps_rule t $record $layout [dict create transform {1 0 0 0 1 0}] 1 $node_roots]
}

test checker-taps-1 {a recorded column drawn on its net passes} -body {
    tap_case {1.22}
} -result {pass {taps t: 1 ptap tap columns on VSS}}

test checker-taps-2 {a recorded column with no tap under it fails} -body {
    tap_case {1.22 2.2}
} -result {fail {taps t: no ptap tap at the column of row 1 at (2.200, 1.000) um in the block}}

test checker-taps-3 {a column on another net fails and names that net} -body {
    tap_case {3.22}
} -result {fail {taps t: the ptap tap at (3.220, 1.000) um is on OUT, not on VSS}}

test checker-taps-4 {a p+ column does not count for an n-well cell} -body {
    lindex [tap_case {1.22} VSS nwell] 0
} -result fail

test checker-taps-5 {a record without columns gives no result} -body {
    tap_case {}
} -result {}

test checker-taps-6 {a tap net that the cell lacks fails} -body {
    tap_case {1.22} WELL
} -result {fail {taps t: the cell has no net WELL for its tap columns}}

test checker-taps-7 {a column without x is refused when the record is read} -body {
    set record [dict create cell c primitive abba_pair params {w 1 l 1} device d order {} fingers {} dummies {} \
        centroids {} nets {} ring {kind ptap net VSS} taps {net VSS columns {{row 0}}}]
    catch {check::check_record r.tcl $record} message
    set message
} -match glob -result {*taps column*}
