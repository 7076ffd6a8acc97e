# ======================================================================
# refquad.tcl    hand-drawn chopper quads for the crossings rule
# ======================================================================

# Row 0 sits on y = 0 with its gate contacts on top. Row 1 is row 0
# turned by 180 degrees about the channel centre, so it reads
# D S2 S3 S4 S1 D and every switch has its centroid on that centre.
namespace eval quad {
    variable row_width 6820
    variable islands   {{0 3260} {3560 6820}}
    variable regions   {220 VSS 1160 IN1 2100 OUT1 3040 IN2 3780 IN1 4720 OUT2 5660 IN2 6600 VSS}
    variable gates     {690 D 1630 S1 2570 S4 4250 S3 5190 S2 6130 D}
    variable gate_nets {D VSS S1 CK S2 CK S3 CKB S4 CKB}

    # Channel buses from the bottom up, 700 nm pitch. Row 0 columns rise
    # to the lowest bus of their net and row 1 columns drop to the
    # highest, so IN1 and OUT1 need two buses to keep the columns apart.
    # Each row 0 column crosses CK and each row 1 column crosses CKB,
    # and the gate lines of both clocks cross every signal bus.
    variable buses     {VSS CK IN1 OUT1 IN2 OUT2 IN1 OUT1 CKB}
    variable bus_left  -1100
    variable bus_right 7780
    variable pin_left  7400
}

# ----------------------------------------------------------------------
# Geometry
# ----------------------------------------------------------------------
proc quad_height {width} {
    return [expr {2 * $width + 7400}]
}

proc quad_bus_y {width index} {
    return [expr {$width + 900 + 700 * $index}]
}

proc quad_bus_of {width net which} {
    set indices [lsearch -all -exact $quad::buses $net]
    set index [expr {$which eq "low" ? [lindex $indices 0] : [lindex $indices end]}]
    return [quad_bus_y $width $index]
}

# a rect of row 0, or the same rect turned into row 1
proc quad_row_rect {width row layer x1 y1 x2 y2} {
    if {$row == 1} {
        set height [quad_height $width]
        lassign [list [expr {$quad::row_width - $x2}] [expr {$height - $y2}] \
                      [expr {$quad::row_width - $x1}] [expr {$height - $y1}]] x1 y1 x2 y2
    }
    ref_rect $layer $x1 $y1 $x2 $y2
}

proc quad_via {x y} {
    ref_rect via1 [expr {$x - 130}] [expr {$y - 130}] [expr {$x + 130}] [expr {$y + 130}]
}

# ----------------------------------------------------------------------
# Switch cell
# ----------------------------------------------------------------------
proc quad_row {width row} {
    foreach island $quad::islands {
        lassign $island x1 x2
        quad_row_rect $width $row mvndiff $x1 0 $x2 $width
    }
    foreach {x letter} $quad::gates {
        quad_row_rect $width $row poly     [expr {$x - 250}] -130 [expr {$x + 250}] [expr {$width + 550}]
        quad_row_rect $width $row locali   [expr {$x - 100}] [expr {$width + 220}] [expr {$x + 100}] [expr {$width + 550}]
        quad_row_rect $width $row polycont [expr {$x - 85}] [expr {$width + 300}] [expr {$x + 85}] [expr {$width + 470}]
        quad_row_rect $width $row viali    [expr {$x - 85}] [expr {$width + 300}] [expr {$x + 85}] [expr {$width + 470}]
    }
    foreach {x net} $quad::regions {
        quad_row_rect $width $row locali   [expr {$x - 85}] -20 [expr {$x + 85}] [expr {$width + 20}]
        quad_row_rect $width $row mvndiffc [expr {$x - 85}] 60 [expr {$x + 85}] [expr {$width - 60}]
        quad_row_rect $width $row viali    [expr {$x - 85}] 60 [expr {$x + 85}] [expr {$width - 60}]
    }
}

# metal 1 columns and gate lines from both rows to their buses
proc quad_columns {width} {
    set height [quad_height $width]
    set turn $quad::row_width
    foreach {x net} $quad::regions {
        set low [quad_bus_of $width $net low]
        ref_rect metal1 [expr {$x - 160}] 0 [expr {$x + 160}] [expr {$low + 190}]
        quad_via $x $low
        set high [quad_bus_of $width $net high]
        ref_rect metal1 [expr {$turn - $x - 160}] [expr {$high - 190}] [expr {$turn - $x + 160}] $height
        quad_via [expr {$turn - $x}] $high
    }
    foreach {x letter} $quad::gates {
        set bus [quad_bus_of $width [dict get $quad::gate_nets $letter] low]
        ref_rect metal1 [expr {$x - 160}] [expr {$width + 240}] [expr {$x + 160}] [expr {$bus + 190}]
        ref_rect metal1 [expr {$turn - $x - 160}] [expr {$bus - 190}] [expr {$turn - $x + 160}] [expr {$height - $width - 240}]
        quad_via $x $bus
        quad_via [expr {$turn - $x}] $bus
    }
}

# metal 2 buses, with a metal 1 strap on the left for a net on two buses
proc quad_buses {width} {
    set index 0
    foreach net $quad::buses {
        set y [quad_bus_y $width $index]
        ref_rect metal2 $quad::bus_left [expr {$y - 190}] $quad::bus_right [expr {$y + 190}]
        incr index
    }
    set x -400
    foreach net [lsort -unique $quad::buses] {
        set low [quad_bus_of $width $net low]
        set high [quad_bus_of $width $net high]
        if {$low == $high} continue
        ref_rect metal1 [expr {$x - 160}] [expr {$low - 190}] [expr {$x + 160}] [expr {$high + 190}]
        quad_via $x $low
        quad_via $x $high
        incr x -470
    }
    foreach net [lsort -unique $quad::buses] {
        set y [quad_bus_of $width $net low]
        ref_label $net metal2 $quad::pin_left [expr {$y - 190}] $quad::bus_right [expr {$y + 190}]
    }
}

# one more CK strap, right of the rows, over the lower IN1 bus only
proc quad_clock_strap {width} {
    set clock [quad_bus_of $width CK low]
    set signal [quad_bus_of $width IN1 low]
    ref_rect metal1 6910 [expr {$clock - 190}] 7230 [expr {$signal + 350}]
    quad_via 7070 $clock
}

# the CK bus made 60 nm taller where the row 0 OUT2 column crosses it
proc quad_clock_bump {width} {
    set clock [quad_bus_of $width CK low]
    ref_rect metal2 4470 [expr {$clock + 190}] 4970 [expr {$clock + 250}]
}

proc quad_switches {cell width {extra {}}} {
    ref_cell $cell
    quad_row $width 0
    quad_row $width 1
    quad_columns $width
    quad_buses $width
    if {$extra ne ""} {
        uplevel 1 $extra
    }
    ref_save $cell
    ref_record $cell [quad_record $cell $width]
}

# ----------------------------------------------------------------------
# Record
# ----------------------------------------------------------------------
proc quad_record {cell width} {
    set fingers {}
    set dummies {}
    foreach row {0 1} {
        set nets [lmap {x net} $quad::regions {set net}]
        set letters [lmap {x letter} $quad::gates {set letter}]
        if {$row == 1} {
            set nets [lreverse $nets]
            set letters [lreverse $letters]
        }
        foreach letter $letters index {0 1 2 3 4 5} {
            # the diffusion breaks after the third gate
            set left [expr {$index < 3 ? $index : $index + 1}]
            set right [expr {$left + 1}]
            set entry [list name $letter gate [dict get $quad::gate_nets $letter] \
                left [lindex $nets $left] right [lindex $nets $right]]
            if {$letter eq "D"} {
                lappend dummies $entry
            } else {
                lappend fingers $entry
            }
        }
    }
    set centre [list [format %.4f [expr {$quad::row_width / 2000.0}]] [format %.4f [expr {([quad_height $width] / 2) / 1000.0}]]]
    return [list dict create cell $cell primitive chopper_quad \
        params [list w [format %g [expr {$width / 1000.0}]] l 0.5] \
        device sky130_fd_pr__nfet_g5v0d10v5 \
        order {{D S1 S4 S3 S2 D} {D S2 S3 S4 S1 D}} \
        fingers $fingers \
        dummies $dummies \
        centroids [list S1 $centre S2 $centre S3 $centre S4 $centre] \
        nets {in1 IN1 in2 IN2 out1 OUT1 out2 OUT2 ck CK ckb CKB} \
        ring {kind ptap net VSS}]
}

# ----------------------------------------------------------------------
# Ring and block
# ----------------------------------------------------------------------
# p+ taps 500 nm wide around the switch cell, with local interconnect
# and metal 1 over them
proc quad_ring {cell width} {
    set x1 -1600
    set y1 -800
    set x2 [expr {$quad::bus_right + 500}]
    set y2 [expr {[quad_height $width] + 800}]
    ref_cell $cell
    foreach layer {mvpsubdiff locali metal1} {
        ref_rect $layer [expr {$x1 - 500}] [expr {$y1 - 500}] [expr {$x2 + 500}] $y1
        ref_rect $layer [expr {$x1 - 500}] $y2 [expr {$x2 + 500}] [expr {$y2 + 500}]
        ref_rect $layer [expr {$x1 - 500}] $y1 $x1 $y2
        ref_rect $layer $x2 $y1 [expr {$x2 + 500}] $y2
    }
    set sides [list \
        [list [expr {$x1 + 200}] [expr {$y1 - 335}] [expr {$x2 - 200}] [expr {$y1 - 165}]] \
        [list [expr {$x1 + 200}] [expr {$y2 + 165}] [expr {$x2 - 200}] [expr {$y2 + 335}]] \
        [list [expr {$x1 - 335}] [expr {$y1 + 200}] [expr {$x1 - 165}] [expr {$y2 - 200}]] \
        [list [expr {$x2 + 165}] [expr {$y1 + 200}] [expr {$x2 + 335}] [expr {$y2 - 200}]]]
    foreach side $sides {
        ref_rect mvpsubdiffcont {*}$side
        ref_rect viali {*}$side
    }

    # The label is a port, so Magic places the node on the label's metal 1.
    # Otherwise the node point falls on a tap corner, written as mvppd in
    # the .ext, a layer name the checker does not read.
    ref_pin VSS metal1 [expr {$x1 - 500}] $y1 $x1 [expr {$y1 + 500}]
    ref_save $cell
    ref_record $cell [list dict create cell $cell primitive guard_ring ring {kind ptap net VSS}]
}

# top cell rects, turned left to right under a mirrored placement
proc quad_top_rect {placement layer x1 y1 x2 y2} {
    if {$placement eq "mirrored"} {
        lassign [list [expr {-$x2}] [expr {-$x1}]] x1 x2
    }
    ref_rect $layer $x1 $y1 $x2 $y2
}

proc quad_top_pin {placement net layer x1 y1 x2 y2} {
    if {$placement eq "mirrored"} {
        lassign [list [expr {-$x2}] [expr {-$x1}]] x1 x2
    }
    ref_pin $net $layer $x1 $y1 $x2 $y2
}

proc quad_place {cell placement} {
    if {$placement eq "mirrored"} {
        box values 0 0 0 0
        getcell $cell h child 0 0 parent 0 0
    } else {
        ref_place $cell
    }
}

# Ports sit on the right ends of the buses, VSS on a strap from its bus
# to the ring on the left.
proc quad_top {top width {placement plain}} {
    set switches ${top}_switches
    set ring ${top}_ring
    ref_record $top [list dict create cell $top primitive block cells [list $switches $ring] \
        groups [list [list cell $switches band {0 3}]]]
    ref_cell $top
    quad_place $switches $placement
    quad_place $ring $placement
    foreach net {CK IN1 OUT1 IN2 OUT2 CKB} {
        set y [quad_bus_of $width $net low]
        quad_top_rect $placement metal2 $quad::pin_left [expr {$y - 190}] $quad::bus_right [expr {$y + 190}]
        quad_top_pin $placement $net metal2 $quad::pin_left [expr {$y - 190}] $quad::bus_right [expr {$y + 190}]
    }
    set y [quad_bus_of $width VSS low]
    quad_top_rect $placement metal2 -2000 [expr {$y - 190}] -1000 [expr {$y + 190}]
    quad_top_rect $placement via1 -1980 [expr {$y - 130}] -1720 [expr {$y + 130}]
    quad_top_pin $placement VSS metal2 -2000 [expr {$y - 190}] -1100 [expr {$y + 190}]
    ref_save $top
}

proc quad_block {top width {placement plain}} {
    quad_switches ${top}_switches $width
    quad_ring ${top}_ring $width
    quad_top $top $width $placement
}
