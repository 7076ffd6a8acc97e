# ======================================================================
# logic_cell.test    logic cell records, checks and switching threshold
# ======================================================================

source [file join $root primitives logic_cell.tcl]
source [file join $root char logic_threshold.tcl]

proc logic_record {params} {
    return [natrim::logic_cell_record [natrim::logic_cell_plan [dict merge {cell test_logic} $params]]]
}

proc logic_plan {params} {
    return [natrim::logic_cell_plan [dict merge {cell test_logic} $params]]
}

proc device_nets {record} {
    lmap device [dict get $record devices] {
        list [dict get $device name] [dict get $device gate] [dict get $device left] [dict get $device right]
    }
}

# ----------------------------------------------------------------------
# Devices and nets
# ----------------------------------------------------------------------
test logic-devices-1 {an inverter has one NMOS and one PMOS on A} -body {
    device_nets [logic_record {gate inv}]
} -result {{MN1 A VSS Y} {MP1 A VDD Y}}

test logic-devices-2 {NAND2 stacks its NMOS and puts its PMOS in parallel} -body {
    device_nets [logic_record {gate nand2}]
} -result {{MN1 A Y MID} {MN2 B MID VSS} {MP1 A VDD Y} {MP2 B Y VDD}}

test logic-devices-3 {NOR2 stacks its PMOS and puts its NMOS in parallel} -body {
    device_nets [logic_record {gate nor2}]
} -result {{MN1 A VSS Y} {MN2 B Y VSS} {MP1 A Y MID} {MP2 B MID VDD}}

test logic-devices-4 {drive 2 doubles every device as a second finger of the same width} -body {
    set record [logic_record {gate nand2 drive 2 wn 1.5 wp 3}]
    list [device_nets $record] [lsort -unique [lmap device [dict get $record devices] {
        list [dict get $device device] [dict get $device w] [dict get $device l]
    }]]
} -result {{{MN1 A Y MID1} {MN2 B MID1 VSS} {MN3 B VSS MID2} {MN4 A MID2 Y} {MP1 A VDD Y} {MP2 B Y VDD} {MP3 B VDD Y} {MP4 A Y VDD}} {{sky130_fd_pr__nfet_g5v0d10v5 1.5 0.5} {sky130_fd_pr__pfet_g5v0d10v5 3 0.5}}}

test logic-nets-1 {the record names inputs, output, supplies and stack nodes} -body {
    list [dict get [logic_record {gate inv}] nets] [dict get [logic_record {gate nor2 drive 2}] nets]
} -result {{inputs A output Y supplies {VDD VSS} internal {}} {inputs {A B} output Y supplies {VDD VSS} internal {MID1 MID2}}}

test logic-joins-1 {inputs on gates apart are joined on metal, neighbours by poly} -body {
    lmap join [dict get [logic_plan {gate nor2 drive 2}] joins] {
        list [dict get $join net] [dict get $join kind]
    }
} -result {{A metal} {B poly}}

# ----------------------------------------------------------------------
# Rings
# ----------------------------------------------------------------------
test logic-rings-1 {p+ tap on VSS around the NMOS, n-well on VDD around the PMOS} -body {
    lmap ring [dict get [logic_record {gate nand2 drive 2}] rings] {
        list [dict get $ring kind] [dict get $ring net] [dict get $ring devices]
    }
} -result {{ptap VSS {MN1 MN2 MN3 MN4}} {nwell VDD {MP1 MP2 MP3 MP4}}}

test logic-rings-2 {every device sits inside its own ring and outside the other} -body {
    set record [logic_record {gate nor2 drive 2}]
    set misplaced {}
    foreach ring [dict get $record rings] {
        lassign [dict get $ring inner] x1 y1 x2 y2
        foreach device [dict get $record devices] {
            set x [dict get $device x]
            set y [dict get $device y]
            set inside [expr {$x > $x1 && $x < $x2 && $y > $y1 && $y < $y2}]
            set owned [expr {[dict get $device name] in [dict get $ring devices]}]
            if {$inside != $owned} {
                lappend misplaced [dict get $device name]
            }
        }
    }
    set misplaced
} -result {}

test logic-rings-3 {the n-well covers the n+ ring by the thick-oxide surround} -body {
    set ring [lindex [dict get [logic_record {gate inv}] rings] 1]
    lmap outer [dict get $ring outer] well [dict get $ring well] {
        format %.3f [expr {abs($outer - $well)}]
    }
} -result {0.330 0.330 0.330 0.330}

# ----------------------------------------------------------------------
# Bad parameters
# ----------------------------------------------------------------------
test logic-bad-1 {unknown gate} -body {
    logic_plan {gate xor2}
} -returnCodes error -result {logic_cell: unknown gate 'xor2' (expected inv, nand2 or nor2)}

test logic-bad-2 {drive 3} -body {
    logic_plan {drive 3}
} -returnCodes error -result {logic_cell: drive must be 1 or 2, got '3'}

test logic-bad-3 {wrong kit} -body {
    logic_plan {kit nokit}
} -returnCodes error -result {logic_cell: kit 'nokit' is not supported, only sky130A}

test logic-bad-4 {garbled parameter dict} -body {
    natrim::logic_cell_plan {gate}
} -returnCodes error -result {logic_cell: parameters are not a dict: gate}

test logic-bad-5 {unknown parameter} -body {
    logic_plan {fanout 4}
} -returnCodes error -result {logic_cell: unknown parameter 'fanout'}

test logic-limit-1 {l just under 0.5 um fails} -body {
    logic_plan {l 0.49}
} -returnCodes error -result {logic_cell: l = 0.49 um is below 0.5 um}

test logic-limit-2 {l of 0.5 um passes} -body {
    dict get [logic_plan {l 0.5}] params l_nm
} -result 500

test logic-limit-3 {wn just under 0.42 um fails} -body {
    logic_plan {wn 0.415}
} -returnCodes error -result {logic_cell: wn = 0.415 um is below 0.42 um}

test logic-limit-4 {wp of 0.42 um passes} -body {
    dict get [logic_plan {wp 0.42}] params wp_nm
} -result 420

# ----------------------------------------------------------------------
# Drawn cells
# ----------------------------------------------------------------------
set logic_folder [file join $scratch logic]

test logic-draw-1 {drawn cells leave their records and no stale one} -constraints magic -body {
    magic_draw $logic_folder {
        {natrim::logic_cell {cell logic_one gate inv drive 2}}
        {natrim::logic_cell {cell logic_two gate nor2 drive 2}}
    }
} -result {logic_one.tcl logic_two.tcl}

test logic-draw-2 {a drawn record reads back with its gate and rings} -constraints magic -body {
    set record [natrim::read_record [file join $logic_folder build intent logic_two.tcl]]
    list [dict get $record primitive] [dict get $record gate] [dict get $record drive] \
        [lmap ring [dict get $record rings] {list [dict get $ring kind] [dict get $ring net]}]
} -result {logic_cell nor2 2 {{ptap VSS} {nwell VDD}}}

test logic-example-1 {the example build holds all three gates} -body {
    lmap suffix {inv nand nor} {
        dict get [natrim::read_record [file join $root build intent natrim_logic_ex_$suffix.tcl]] gate
    }
} -result {inv nand2 nor2}

# ----------------------------------------------------------------------
# Figure list and deck
# ----------------------------------------------------------------------
test logic_threshold-bad-2 {a run without the NAND threshold fails} -body {
    set figures [natrim::figures::parse "supply = 3.3\ncelsius = 27\ninv_threshold = 1.5\nnor_threshold = 1.4" logic_threshold]
    natrim::figures::require $figures [natrim::logic_threshold::figure_names] logic_threshold
} -returnCodes error -result {logic_threshold: no figure nand_threshold}

test logic_threshold-bad-6 {deck without its device line} -body {
    natrim::logic_threshold::device_deck "set pmos_device = x1\n" {nmos {name x8} pmos {name x1}}
} -returnCodes error -result {logic_threshold: deck has 0 nmos_device lines, expected one}

# ----------------------------------------------------------------------
# Inverter devices in a netlist
# ----------------------------------------------------------------------
set logic_netlist {
X0 VDD NAND_B NAND_Y VDD sky130_fd_pr__pfet_g5v0d10v5 ad=0.88 pd=4.88 as=0.44 ps=2.44 w=2 l=0.5
X1 INV_Y INV_A VDD VDD sky130_fd_pr__pfet_g5v0d10v5 ad=0.88 pd=4.88 as=0.88 ps=4.88 w=2 l=0.5
X8 VSS INV_A INV_Y VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.44 pd=2.88 as=0.44 ps=2.88 w=1 l=0.5
}

test logic_threshold-devices-1 {the inverter pair is found by its gate} -body {
    natrim::logic_threshold::inverter_devices $logic_netlist
} -result {nmos {name x8 w 1 l 0.5} pmos {name x1 w 2 l 0.5}}

test logic_threshold-devices-2 {a missing inverter PMOS fails} -body {
    natrim::logic_threshold::inverter_devices [string map {"INV_Y INV_A VDD" "INV_Y NAND_A VDD"} $logic_netlist]
} -returnCodes error -result {logic_threshold: expected one inverter PMOS on INV_A, found 0}

test logic_threshold-devices-3 {an INV_A device off the output fails} -body {
    natrim::logic_threshold::inverter_devices [string map {"VSS INV_A INV_Y" "VSS INV_A NOR_Y"} $logic_netlist]
} -returnCodes error -result {logic_threshold: X8 on INV_A joins VSS and NOR_Y, not INV_Y and VSS}

# ----------------------------------------------------------------------
# Hand value
# ----------------------------------------------------------------------
test logic_threshold-hand-1 {equal devices switch at half the supply} -body {
    format %.4f [natrim::logic_threshold::square_law_threshold 0.8 0.8 1e-4 1e-4 3.3]
} -result 1.6500

test logic_threshold-hand-2 {exchanged devices switch at the supply less the threshold} -body {
    set forward [natrim::logic_threshold::square_law_threshold 0.84 0.88 3.5e-4 1.8e-4 3.3]
    set swapped [natrim::logic_threshold::square_law_threshold 0.88 0.84 1.8e-4 3.5e-4 3.3]
    format %.4f [expr {$forward + $swapped}]
} -result 3.3000

test logic_threshold-hand-3 {a stronger PMOS raises the threshold} -body {
    expr {[natrim::logic_threshold::square_law_threshold 0.8 0.8 1e-4 2e-4 3.3] > 1.65}
} -result 1

test logic_threshold-hand-4 {a zero beta is not used} -body {
    natrim::logic_threshold::square_law_threshold 0.8 0.8 0 1e-4 3.3
} -returnCodes error -result {logic_threshold: NMOS beta must be a positive number, got '0'}

# r = sqrt(1e-4 / 4e-4) = 0.5 and Vm = (0.8 + 0.5 * (3.3 - 0.9)) / 1.5 =
# 1.3333 V for either sign of VTP. Without the root r is 0.25 and Vm falls
# to 1.4 / 1.25 = 1.12 V.
test logic_threshold-hand-6 {known threshold for a PMOS at a quarter of the NMOS beta} -body {
    lmap vtp {0.9 -0.9} {
        format %.4f [natrim::logic_threshold::square_law_threshold 0.8 $vtp 4e-4 1e-4 3.3]
    }
} -result {1.3333 1.3333}

# T / tnom = 600 / 300 = 2, so u0(T) = 0.05 / 2 = 0.025, ua(T) = 2e-9 and
# ub(T) = 2.5e-18. E = (1.5 + 0.5) / 1e-8 = 2e8 V/m gives ua(T) E = 0.4 and
# ub(T) E^2 = 0.1, so the mobility is 0.025 / 1.5 = 1.6667e-2 m2/Vs.
proc mobility_figures {device sign} {
    set figures [dict create]
    foreach {name value} [list vgs [expr {$sign * 1.5}] vth [expr {$sign * 0.5}] toxe 1e-8 tnom 300.0 \
            u0 0.05 ute -1.0 ua 1e-9 ub 1e-18 ua1 1e-9 ub1 1.5e-18] {
        dict set figures ${device}_$name $value
    }
    return $figures
}

test logic_threshold-hand-7 {known mobility, the PMOS from magnitudes} -body {
    list [format %.4e [natrim::logic_threshold::mobility [mobility_figures nmos 1] nmos 600.0]] \
         [format %.4e [natrim::logic_threshold::mobility [mobility_figures pmos -1] pmos 600.0]]
} -result {1.6667e-02 1.6667e-02}

# Cox = 3.9 * 8.8541878e-12 / 1e-8 = 3.4531e-3 F/m2 and Weff / Leff = 4, so
# beta = 0.05 * 3.4531e-3 * 4 = 6.9063e-4 A/V2.
test logic_threshold-hand-8 {known beta} -body {
    set figures {pmos_epsrox 3.9 pmos_toxe 1e-8 pmos_weff 2e-6 pmos_leff 0.5e-6}
    format %.4e [natrim::logic_threshold::beta $figures pmos 0.05]
} -result 6.9063e-04

# ----------------------------------------------------------------------
# Bias of the probed devices
# ----------------------------------------------------------------------
# the inverter switches at 1.5 V, so the NMOS sees 1.5 V and the PMOS 1.8 V
proc bias_figures {nmos pmos} {
    return [dict create supply 3.3 inv_threshold 1.5 nmos_vgs $nmos pmos_vgs $pmos]
}

test logic_threshold-bias-1 {NMOS VGS 19 mV above or below the input passes} -body {
    lmap nmos {1.519 1.481} {
        dict get [natrim::logic_threshold::check_bias [bias_figures $nmos -1.8]] nmos_vgs
    }
} -result {1.519 1.481}

test logic_threshold-bias-2 {NMOS VGS 21 mV above the input fails} -body {
    natrim::logic_threshold::check_bias [bias_figures 1.521 -1.8]
} -returnCodes error -result {logic_threshold: NMOS VGS is 1.5210 V, not 1.5000 V as at the inverter threshold}

test logic_threshold-bias-3 {NMOS VGS 21 mV below the input fails} -body {
    natrim::logic_threshold::check_bias [bias_figures 1.479 -1.8]
} -returnCodes error -result {logic_threshold: NMOS VGS is 1.4790 V, not 1.5000 V as at the inverter threshold}

test logic_threshold-bias-4 {PMOS |VGS| 19 mV above or below VDD less the input passes} -body {
    lmap pmos {-1.819 -1.781} {
        dict get [natrim::logic_threshold::check_bias [bias_figures 1.5 $pmos]] pmos_vgs
    }
} -result {-1.819 -1.781}

test logic_threshold-bias-5 {PMOS |VGS| 21 mV above VDD less the input fails} -body {
    natrim::logic_threshold::check_bias [bias_figures 1.5 -1.821]
} -returnCodes error -result {logic_threshold: PMOS VGS is 1.8210 V, not 1.8000 V as at the inverter threshold}

test logic_threshold-bias-6 {PMOS |VGS| 21 mV below VDD less the input fails} -body {
    natrim::logic_threshold::check_bias [bias_figures 1.5 -1.779]
} -returnCodes error -result {logic_threshold: PMOS VGS is 1.7790 V, not 1.8000 V as at the inverter threshold}

test logic_threshold-bias-7 {a run without the PMOS VGS fails} -body {
    natrim::logic_threshold::check_bias [dict remove [bias_figures 1.5 -1.8] pmos_vgs]
} -returnCodes error -result {logic_threshold: no figure pmos_vgs}

# ----------------------------------------------------------------------
# Comparison limit
# ----------------------------------------------------------------------
set logic_limit $natrim::logic_threshold::limit

test logic_threshold-limit-1 {hand just past the limit above simulated fails} -body {
    natrim::logic_threshold::within 1.500 [expr {1.500 + $logic_limit + 0.001}] $logic_limit
} -result 0

test logic_threshold-limit-2 {hand just under the limit above simulated passes} -body {
    natrim::logic_threshold::within 1.500 [expr {1.500 + $logic_limit - 0.001}] $logic_limit
} -result 1

test logic_threshold-limit-3 {simulated just past the limit above hand fails} -body {
    natrim::logic_threshold::within [expr {1.500 + $logic_limit + 0.001}] 1.500 $logic_limit
} -result 0

test logic_threshold-limit-4 {simulated just under the limit above hand passes} -body {
    natrim::logic_threshold::within [expr {1.500 + $logic_limit - 0.001}] 1.500 $logic_limit
} -result 1

test logic_threshold-limit-5 {a garbled threshold is not compared} -body {
    natrim::logic_threshold::within 1.5 abc $logic_limit
} -returnCodes error -result {logic_threshold: hand threshold must be a number in V, got 'abc'}

# ----------------------------------------------------------------------
# Extraction and deck run at tt
# ----------------------------------------------------------------------
# The extraction and the deck take seconds, so they run once and every
# run test reads the cached figures or the cached error.
proc logic_threshold_tt {} {
    global logic_threshold_run
    if {![info exists logic_threshold_run]} {
        set code [catch {natrim::logic_threshold::measure [file join $::scratch logic_threshold]} result]
        set logic_threshold_run [list $code $result]
    }
    lassign $logic_threshold_run code result
    if {$code} {
        error $result
    }
    return $result
}

test logic_threshold-run-1 {every gate switches inside the supply, NOR below NAND} -body {
    set figures [logic_threshold_tt]
    set inside [lmap gate {inv nand nor} {
        set value [dict get $figures ${gate}_threshold]
        expr {$value > 0.0 && $value < [dict get $figures supply]}
    }]
    list $inside \
        [expr {[dict get $figures nor_threshold] < [dict get $figures inv_threshold]}] \
        [expr {[dict get $figures inv_threshold] < [dict get $figures nand_threshold]}]
} -result {{1 1 1} 1 1}

test logic_threshold-hand-5 {inverter hand value within the limit at tt} -body {
    set figures [logic_threshold_tt]
    set simulated [dict get $figures inv_threshold]
    set hand [dict get [natrim::logic_threshold::hand $figures] threshold]
    if {[natrim::logic_threshold::within $simulated $hand $logic_limit]} {
        set verdict within
    } else {
        set verdict [format "simulated %.4f V, hand %.4f V" $simulated $hand]
    }
    set verdict
} -result within
