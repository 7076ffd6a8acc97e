# ======================================================================
# refkit.tcl    drawing words for the checker's reference cells
# ======================================================================

units internal
snap internal
drc off
file mkdir build/mag build/intent
cd build/mag

# ----------------------------------------------------------------------
# Cells, shapes and labels
# ----------------------------------------------------------------------
# Coordinates are in nm, on the 5 nm internal grid.
proc ref_cell {name} {
    load $name -silent
}

proc ref_save {name} {
    load $name
    save $name
}

proc ref_box {x1 y1 x2 y2} {
    box values [expr {$x1 / 5}] [expr {$y1 / 5}] [expr {$x2 / 5}] [expr {$y2 / 5}]
}

proc ref_rect {layer x1 y1 x2 y2} {
    ref_box $x1 $y1 $x2 $y2
    paint $layer
}

proc ref_label {text layer x1 y1 x2 y2} {
    ref_box $x1 $y1 $x2 $y2
    label $text c $layer
}

proc ref_pin {text layer x1 y1 x2 y2} {
    ref_label $text $layer $x1 $y1 $x2 $y2
    port make
}

# A port of the block must sit on the block's own paint. Magic does not
# join a top label to subcell paint under it, so the strap is painted in
# the block and overlaps the subcell shapes that it joins.
proc ref_strap {net layer x1 y1 x2 y2} {
    ref_rect $layer $x1 $y1 $x2 $y2
    ref_pin $net $layer $x1 $y1 $x2 $y2
}

# block ports on the nets of a cell placed at the origin, each on a
# 300 nm pad at the right end of the net's label box
proc ref_ports {terminals nets} {
    foreach net $nets {
        lassign [dict get $terminals $net] layer x1 y1 x2 y2
        ref_strap $net $layer [expr {$x2 - 300}] $y1 $x2 $y2
    }
}

# orientation as getcell takes it (v mirrors in y, h in x)
proc ref_place {cell {x 0} {y 0} {orientation {}}} {
    box values 0 0 0 0
    getcell $cell {*}$orientation child 0 0 parent [expr {$x / 5}] [expr {$y / 5}]
}

proc ref_record {cell text} {
    set channel [open ../intent/$cell.tcl w]
    puts $channel $text
    close $channel
}

proc ref_record_text {cell} {
    set channel [open ../intent/$cell.tcl]
    set text [read -nonewline $channel]
    close $channel
    return $text
}

# square cuts of a via or contact layer along x, centred on yc
proc ref_cuts {layer x1 x2 step yc {size 260}} {
    set half [expr {$size / 2}]
    for {set x $x1} {$x + $size <= $x2} {incr x $step} {
        ref_rect $layer $x [expr {$yc - $half}] [expr {$x + $size}] [expr {$yc + $half}]
    }
}

# ----------------------------------------------------------------------
# Finger rows
# ----------------------------------------------------------------------
# One NMOS row on mvndiff, W nm high from y = 0. Regions are 1 um wide
# with a 400 nm contact column, and a region given as two nets breaks
# the diffusion by 300 nm. Every region column runs up in local
# interconnect to a metal 1 bus of its net, the supply bus on top. A gate
# on a supply net runs up in poly to that bus. The first other gate net
# is joined by a poly bar below the row, the second by a bar above it.
# Returns the finger centres and the label box of every net.
proc ref_row {gates regions lengths width} {
    set x 0
    set start 0
    set columns {}
    set fingers {}
    set islands {}
    foreach item $regions gate [concat $gates {{}}] length [concat $lengths {{}}] {
        if {[llength $item] == 2} {
            lappend columns [list [lindex $item 0] $x]
            lappend islands [list $start [expr {$x + 1000}]]
            set x [expr {$x + 1300}]
            set start $x
        }
        lappend columns [list [lindex $item end] $x]
        incr x 1000
        if {$gate ne ""} {
            lappend fingers [list $gate $x $length]
            incr x $length
        }
    }
    lappend islands [list $start $x]
    foreach island $islands {
        ref_rect mvndiff [lindex $island 0] 0 [lindex $island 1] $width
    }

    # buses, lowest first
    set plain {}
    set supplies {}
    foreach column $columns {
        set net [lindex $column 0]
        if {$net in [concat $plain $supplies]} continue
        if {$net in $::ref_supplies} {
            lappend supplies $net
        } else {
            lappend plain $net
        }
    }
    set buses {}
    set y [expr {$width + 300}]
    foreach net [concat $plain $supplies] {
        set xs {}
        foreach column $columns {
            if {[lindex $column 0] eq $net} {
                lappend xs [expr {[lindex $column 1] + 300}] [expr {[lindex $column 1] + 700}]
            }
        }
        foreach finger $fingers {
            lassign $finger gate xg length
            if {$gate eq $net} {
                lappend xs $xg [expr {$xg + $length}]
            }
        }
        dict set buses $net [list [tcl::mathfunc::min {*}$xs] $y [tcl::mathfunc::max {*}$xs] [expr {$y + 300}]]
        incr y 500
    }

    # contacted region columns
    set terminals {}
    foreach column $columns {
        lassign $column net xr
        lassign [dict get $buses $net] - y1 - y2
        ref_rect mvndc   [expr {$xr + 300}] 250 [expr {$xr + 700}] [expr {$width - 250}]
        ref_rect locali  [expr {$xr + 300}] 250 [expr {$xr + 700}] $y2
        ref_rect viali   [expr {$xr + 300}] $y1 [expr {$xr + 700}] $y2
    }
    dict for {net bus} $buses {
        ref_rect metal1 {*}$bus
        ref_pin $net metal1 {*}$bus
        dict set terminals $net [concat metal1 $bus]
    }

    # gates, tied to a bus or joined by a bar
    set bars {}
    foreach finger $fingers {
        lassign $finger net
        if {![dict exists $buses $net] && ![dict exists $bars $net]} {
            dict set bars $net [expr {[dict size $bars] ? "above" : "below"}]
        }
    }
    set spans {}
    foreach finger $fingers {
        lassign $finger net xg length
        set xc [expr {$xg + $length / 2}]
        if {[dict exists $buses $net]} {
            lassign [dict get $buses $net] - y1 - y2
            ref_rect poly $xg -130 [expr {$xg + $length}] $y2
            foreach layer {polycont locali viali} {
                ref_rect $layer [expr {$xc - 150}] $y1 [expr {$xc + 150}] $y2
            }
        } elseif {[dict get $bars $net] eq "below"} {
            ref_rect poly $xg -630 [expr {$xg + $length}] [expr {$width + 130}]
            dict lappend spans $net $xg [expr {$xg + $length}]
        } else {
            ref_rect poly $xg -130 [expr {$xg + $length}] [expr {$width + 630}]
            dict lappend spans $net $xg [expr {$xg + $length}]
        }
    }
    dict for {net xs} $spans {
        set x1 [tcl::mathfunc::min {*}$xs]
        set x2 [tcl::mathfunc::max {*}$xs]
        if {[dict get $bars $net] eq "below"} {
            set bar [list $x1 -630 $x2 -330]
        } else {
            set bar [list $x1 [expr {$width + 330}] $x2 [expr {$width + 630}]]
        }
        ref_rect poly {*}$bar
        ref_pin $net poly {*}$bar
        dict set terminals $net [concat poly $bar]
    }
    set centres [lmap finger $fingers {
        lassign $finger - xg length
        expr {$xg + $length / 2.0}
    }]
    return [dict create centres $centres terminals $terminals]
}

set ref_supplies {VSS VDD}
set ref_device sky130_fd_pr__nfet_g5v0d10v5

# An ABBA pair and its record. Settings: order (letters, D for a
# dummy), gates, regions, lengths (one per finger, nm), w and l (nm),
# and record (keys that replace those of the drawn record). Returns the
# label box of every net.
proc ref_abba_pair {cell {settings {}}} {
    set settings [dict merge [dict create \
        order   {D A B B A D} \
        gates   {VSS GA GB GB GA VSS} \
        regions {VSS DA S DB S DA VSS} \
        w       2000 \
        l       500 \
        record  {} \
    ] $settings]
    dict with settings {}
    if {![dict exists $settings lengths]} {
        set lengths [lrepeat [llength $gates] $l]
    }
    ref_cell $cell
    set row [ref_row $gates $regions $lengths $w]
    ref_save $cell

    # entries and centroids of what was drawn
    set fingers {}
    set dummies {}
    set sums {}
    set index 0
    foreach letter $order gate $gates centre [dict get $row centres] {
        set left [lindex [lindex $regions $index] end]
        set right [lindex [lindex $regions $index+1] 0]
        set entry [list name $letter gate $gate left $left right $right]
        incr index
        if {$letter eq "D"} {
            lappend dummies $entry
            continue
        }
        lappend fingers $entry
        dict lappend sums $letter $centre
    }
    set centroids {}
    foreach letter [lsort [dict keys $sums]] {
        set xs [dict get $sums $letter]
        set x [expr {[tcl::mathop::+ {*}$xs] / [llength $xs] / 1000.0}]
        dict set centroids $letter [list [format %.4g $x] [format %.4g [expr {$w / 2000.0}]]]
    }
    set drawn [dict create \
        cell      $cell \
        primitive abba_pair \
        params    [list w [format %g [expr {$w / 1000.0}]] l [format %g [expr {$l / 1000.0}]]] \
        device    $::ref_device \
        order     [list $order] \
        fingers   $fingers \
        dummies   $dummies \
        centroids $centroids \
        nets      {} \
        ring      {kind ptap net VSS} \
    ]
    ref_record $cell [list dict create {*}[dict merge $drawn $record]]
    return [dict get $row terminals]
}

# the four fingers of the standard ABBA record
set ref_abba_fingers {
    {name A gate GA left DA right S} {name B gate GB left S right DB}
    {name B gate GB left DB right S} {name A gate GA left S right DA}
}

# ----------------------------------------------------------------------
# Rings
# ----------------------------------------------------------------------
# A p+ tap loop of the given width outside the box x1 y1 x2 y2, open
# between g1 and g2 on the top side where a gap is given. A full ring
# carries contacts, local interconnect and metal 1 over every side and
# its net label on metal 1. A bare ring is tap diffusion alone with its
# label on the tap.
proc ref_ring {x1 y1 x2 y2 net {gap {}} {width 500} {style full}} {
    set ox1 [expr {$x1 - $width}]
    set oy1 [expr {$y1 - $width}]
    set ox2 [expr {$x2 + $width}]
    set oy2 [expr {$y2 + $width}]
    set sides [list [list $ox1 $oy1 $ox2 $y1 x] [list $ox1 $y1 $x1 $y2 y] [list $x2 $y1 $ox2 $y2 y]]
    if {$gap eq ""} {
        lappend sides [list $ox1 $y2 $ox2 $oy2 x]
    } else {
        lassign $gap g1 g2
        lappend sides [list $ox1 $y2 $g1 $oy2 x] [list $g2 $y2 $ox2 $oy2 x]
    }
    foreach side $sides {
        lassign $side sx1 sy1 sx2 sy2 axis
        ref_rect mvpsubdiff $sx1 $sy1 $sx2 $sy2
        if {$style ne "full"} continue
        ref_rect locali $sx1 $sy1 $sx2 $sy2
        ref_rect metal1 $sx1 $sy1 $sx2 $sy2

        # contact strip along the side, clear of its ends
        if {$axis eq "x"} {
            set yc [expr {($sy1 + $sy2) / 2}]
            set strip [list [expr {$sx1 + 200}] [expr {$yc - 85}] [expr {$sx2 - 200}] [expr {$yc + 85}]]
        } else {
            set xc [expr {($sx1 + $sx2) / 2}]
            set strip [list [expr {$xc - 85}] [expr {$sy1 + 200}] [expr {$xc + 85}] [expr {$sy2 - 200}]]
        }
        ref_rect mvpsubdiffcont {*}$strip
        ref_rect viali {*}$strip
    }
    set middle [expr {($y1 + $y2) / 2 / 5 * 5}]
    set layer [expr {$style eq "full" ? "metal1" : "mvpsubdiff"}]
    ref_pin $net $layer $ox1 [expr {$middle - 250}] $x1 [expr {$middle + 250}]
}

# A ring cell with its record. Settings: box (nm, default the standard
# pair's), gap, width and style as ref_ring takes them.
proc ref_ring_cell {cell net {settings {}}} {
    set settings [dict merge [dict create \
        box   [dict get $::ref_abba_ring box] \
        gap   {} \
        width 500 \
        style full \
    ] $settings]
    ref_cell $cell
    ref_ring {*}[dict get $settings box] $net [dict get $settings gap] [dict get $settings width] \
        [dict get $settings style]
    ref_save $cell
    ref_record $cell [list dict create cell $cell primitive guard_ring ring {kind ptap net VSS}]
}

# The standard pair spans x 0 to 10 um and y -0.63 to 4.1 um, its
# devices x 1 to 9 um and y 0 to 2 um. Its ring sits 1 um clear of the
# row ends and 0.2 um clear of the VSS bus, within a 3 um band. The
# strap joins the pair's VSS bus to the top side of that ring.
set ref_abba_ring [dict create \
    box   {-1000 -1500 11000 4300} \
    strap {800 3800 1200 4800} \
]

proc ref_block_record {cell cells groups} {
    ref_record $cell [list dict create cell $cell primitive block cells $cells groups $groups]
}

# ----------------------------------------------------------------------
# Shielded routes
# ----------------------------------------------------------------------
# A metal 2 signal 400 nm wide from x = 0 to length, with side shields
# on metal 2, a metal 1 floor and a metal 3 roof, all 1 um past the
# signal ends. Settings: length and roof (nm, where the roof stops),
# vias (the via layers that join the shields) and labels (the shield
# layers that carry the VSS label).
proc ref_route {cell {settings {}}} {
    set settings [dict merge [dict create \
        length 20000 \
        roof   {} \
        vias   {via1 via2} \
        labels {metal1} \
    ] $settings]
    dict with settings {}
    if {$roof eq ""} {
        set roof [expr {$length + 1000}]
    }
    set x2 [expr {$length + 1000}]
    ref_cell $cell
    ref_rect metal1 -1000 -1000 $x2 1400
    ref_rect metal2 0 0 $length 400
    ref_rect metal2 -1000 -1000 $x2 -600
    ref_rect metal2 -1000 1000 $x2 1400
    ref_rect metal3 -1000 -1000 $roof 1400

    # via rows along both side shields, via 2 under the roof only
    foreach via $vias {
        set end [expr {$via eq "via2" ? min($x2, $roof) : $x2}]
        foreach yc {-800 1200} {
            ref_cuts $via -870 [expr {$end - 130}] 2000 $yc
        }
    }
    ref_pin SIG metal2 0 0 400 400
    foreach layer $labels {
        ref_pin VSS $layer -1000 -1000 -600 1400
    }
    ref_save $cell
    ref_record $cell [list dict create cell $cell primitive shielded_route signal SIG shield VSS \
        layers {below m1 side m2 above m3}]
}

# A shield case: the route sits 10 um below the standard pair in its
# ring, so that the block holds devices for netgen to count. The ring's
# left side runs down in metal 1 into the route's floor to share VSS,
# and the pair's VSS bus is strapped to the ring as in good_abba.
proc ref_shield_case {name {settings {}}} {
    ref_route ${name}_route $settings
    set pair [ref_abba_pair ${name}_pair]
    ref_ring_cell ${name}_ring VSS
    ref_block_record $name [list ${name}_route ${name}_pair ${name}_ring] \
        [list [list cell ${name}_pair band {0 3}]]
    ref_cell $name
    ref_place ${name}_route 0 -10000
    ref_place ${name}_pair
    ref_place ${name}_ring
    ref_strap SIG metal2 0 -10000 400 -9600
    ref_strap VSS metal1 -1500 -9000 -500 -1500
    ref_rect metal1 {*}[dict get $::ref_abba_ring strap]
    ref_ports $pair {DA DB GA GB S}
    ref_save $name
}
