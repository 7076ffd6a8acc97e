# ======================================================================
# logic_threshold.tcl    logic cell switching thresholds and report
# ======================================================================

namespace eval natrim::logic_threshold {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable deck    [file join $root char logic_threshold.sp]
    variable config  signoff/natrim.toml
    variable cell    natrim_logic_ex
    variable netlist [file join $root build extracted natrim_logic_ex.spice]
    variable report  [file join $root doc logic_threshold.rst]
    variable script  char/logic_threshold.tcl

    # hand value limit, in V
    variable limit 0.165

    variable gates {inv nand nor}
    variable quantities {vgs vth weff leff toxe epsrox tnom u0 ute ua ub ua1 ub1}
}

source [file join $natrim::logic_threshold::root char figures.tcl]

# ----------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------
proc natrim::logic_threshold::figure_names {} {
    variable gates
    variable quantities
    set names [list supply celsius]
    lappend names {*}[lmap gate $gates {string cat $gate _threshold}]
    foreach device {nmos pmos} {
        foreach quantity $quantities {
            lappend names ${device}_$quantity
        }
    }
    return $names
}

# ----------------------------------------------------------------------
# Inverter devices in the extracted netlist
# ----------------------------------------------------------------------
# Returns the name, W and L of the NMOS and of the PMOS whose gate is
# INV_A. Each must be unique and must sit between INV_Y and its own rail.
proc natrim::logic_threshold::inverter_devices {text} {
    set found [dict create nmos {} pmos {}]
    set rails [dict create nmos VSS pmos VDD]
    foreach line [split $text \n] {
        if {![regexp -nocase {^(x\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__(n|p)fet_g5v0d10v5\s} \
                $line -> name drain gate source bulk type]} {
            continue
        }
        if {![regexp {\sw=(\S+)} $line -> width] || ![regexp {\sl=(\S+)} $line -> length]} {
            error "logic_threshold: device $name has no w or l"
        }
        if {$gate ne "INV_A"} {
            continue
        }
        set device [string tolower $type]mos
        set terminals [lsort [list $drain $source]]
        if {$terminals ne [lsort [list INV_Y [dict get $rails $device]]]} {
            error "logic_threshold: $name on INV_A joins $drain and $source, not INV_Y and [dict get $rails $device]"
        }
        dict lappend found $device [dict create name [string tolower $name] w $width l $length]
    }
    foreach device {nmos pmos} {
        set entries [dict get $found $device]
        if {[llength $entries] != 1} {
            error "logic_threshold: expected one inverter [string toupper $device] on INV_A, found [llength $entries]"
        }
        dict set found $device [lindex $entries 0]
    }
    return $found
}

# ----------------------------------------------------------------------
# Hand value
# ----------------------------------------------------------------------
# Mobility of BSIM4 mobMod 0 at the operating point, with the binned
# card values at temperature (tempMod 0). Vbs is taken as zero because
# each body sits on its own source.
proc natrim::logic_threshold::mobility {figures device kelvin} {
    foreach name {vgs vth toxe tnom u0 ute ua ub ua1 ub1} {
        set $name [dict get $figures ${device}_$name]
    }
    set vgs [expr {abs($vgs)}]
    set vth [expr {abs($vth)}]
    set ratio [expr {$kelvin / $tnom}]
    set u0_t [expr {$u0 * pow($ratio, $ute)}]
    set ua_t [expr {$ua + $ua1 * ($ratio - 1.0)}]
    set ub_t [expr {$ub + $ub1 * ($ratio - 1.0)}]
    set field [expr {($vgs + $vth) / $toxe}]
    return [expr {$u0_t / (1.0 + $ua_t * $field + $ub_t * $field * $field)}]
}

# square-law transconductance factor mu Cox Weff/Leff, in A/V2
proc natrim::logic_threshold::beta {figures device mobility} {
    set eps0 8.8541878e-12
    set cox [expr {[dict get $figures ${device}_epsrox] * $eps0 / [dict get $figures ${device}_toxe]}]
    return [expr {$mobility * $cox * [dict get $figures ${device}_weff] / [dict get $figures ${device}_leff]}]
}

# input where both devices carry the same saturated square-law current
proc natrim::logic_threshold::square_law_threshold {vtn vtp beta_n beta_p supply} {
    foreach {label value} [list "NMOS beta" $beta_n "PMOS beta" $beta_p] {
        if {![natrim::figures::is_number $value] || !($value > 0.0)} {
            error "logic_threshold: $label must be a positive number, got '$value'"
        }
    }
    set ratio [expr {sqrt($beta_p / $beta_n)}]
    return [expr {($vtn + $ratio * ($supply - abs($vtp))) / (1.0 + $ratio)}]
}

proc natrim::logic_threshold::hand {figures} {
    set supply [dict get $figures supply]
    set kelvin [expr {[dict get $figures celsius] + 273.15}]
    set result [dict create]
    foreach device {nmos pmos} {
        set mu [mobility $figures $device $kelvin]
        dict set result ${device}_mobility $mu
        dict set result ${device}_beta [beta $figures $device $mu]
    }
    set beta_n [dict get $result nmos_beta]
    set beta_p [dict get $result pmos_beta]
    dict set result mobility_ratio [expr {[dict get $result pmos_mobility] / [dict get $result nmos_mobility]}]
    dict set result beta_ratio [expr {$beta_p / $beta_n}]
    dict set result threshold [square_law_threshold [dict get $figures nmos_vth] \
        [dict get $figures pmos_vth] $beta_n $beta_p $supply]
    return $result
}

# ----------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------
proc natrim::logic_threshold::difference {simulated hand} {
    foreach {label value} [list simulated $simulated hand $hand] {
        if {![natrim::figures::is_number $value] || abs($value) > 1e3} {
            error "logic_threshold: $label threshold must be a number in V, got '$value'"
        }
    }
    return [expr {$hand - $simulated}]
}

proc natrim::logic_threshold::within {simulated hand limit} {
    return [expr {abs([difference $simulated $hand]) <= $limit}]
}

# ----------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------
proc natrim::logic_threshold::extract {} {
    variable root
    variable config
    variable cell
    return [natrim::figures::extract $root $config $cell logic_threshold]
}

proc natrim::logic_threshold::device_deck {text devices} {
    foreach device {nmos pmos} {
        set name [dict get $devices $device name]
        set text [natrim::figures::rewrite $text "^(set ${device}_device\\s+=\\s+)\\S+$" "\\1$name" \
            ${device}_device logic_threshold]
    }
    return $text
}

# The probed devices must sit at the inverter's bias, so that a stale
# name in the deck cannot pass with a neighbour's values.
proc natrim::logic_threshold::check_bias {figures} {
    natrim::figures::require $figures {supply inv_threshold nmos_vgs pmos_vgs} logic_threshold
    set supply [dict get $figures supply]
    set input [dict get $figures inv_threshold]
    set expected [dict create nmos $input pmos [expr {$supply - $input}]]
    foreach device {nmos pmos} {
        set vgs [expr {abs([dict get $figures ${device}_vgs])}]
        if {abs($vgs - [dict get $expected $device]) > 0.02} {
            error [format "logic_threshold: %s VGS is %.4f V, not %.4f V as at the inverter threshold" \
                [string toupper $device] $vgs [dict get $expected $device]]
        }
    }
    return $figures
}

proc natrim::logic_threshold::run {folder} {
    variable root
    variable deck
    variable netlist
    natrim::figures::require_pdk logic_threshold
    if {![file exists $netlist]} {
        error "logic_threshold: no extracted netlist at $netlist"
    }
    set devices [inverter_devices [natrim::figures::read_text $netlist]]
    set text [device_deck [natrim::figures::read_text $deck] $devices]

    # the deck includes the netlist relative to the project root
    set output [natrim::figures::simulate [file join $folder logic_threshold.sp] $text logic_threshold \
        -directory $root]
    set figures [natrim::figures::parse $output logic_threshold]
    set figures [check_bias [natrim::figures::require $figures [figure_names] logic_threshold]]

    # drawn sizes from the netlist, for the report
    foreach device {nmos pmos} {
        foreach size {w l} {
            dict set figures ${device}_drawn_$size [dict get $devices $device $size]
        }
    }
    return $figures
}

proc natrim::logic_threshold::measure {folder} {
    extract
    return [run $folder]
}

# ----------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------
proc natrim::logic_threshold::report_text {figures} {
    variable script
    variable limit
    set supply  [dict get $figures supply]
    set celsius [dict get $figures celsius]
    set hand [hand $figures]
    set simulated [dict get $figures inv_threshold]
    set gap [difference $simulated [dict get $hand threshold]]
    set pass [within $simulated [dict get $hand threshold] $limit]
    set lines {}

    lappend lines \
        ".. =====================================================================" \
        ".. logic_threshold.rst    logic cell switching thresholds, generated" \
        ".. =====================================================================" \
        "" \
        "==========================" \
        "Logic cell switching point" \
        "==========================" \
        "" \
        "This page is generated by ``$script`` from the deck" \
        "``char/logic_threshold.sp`` and is not edited by hand. The script runs" \
        "from the project root after ``make layout netlist``, as" \
        "``tclsh $script``." \
        "" \
        "The example cell ``natrim_logic_ex`` holds a thick-oxide inverter, NAND2" \
        [format "and NOR2 of drive 1. Every NMOS has W/L = %s/%s um and every PMOS" \
            [dict get $figures nmos_drawn_w] [dict get $figures nmos_drawn_l]] \
        [format "W/L = %s/%s um. The switching threshold is the input voltage at which" \
            [dict get $figures pmos_drawn_w] [dict get $figures pmos_drawn_l]] \
        "the output equals the input." \
        "" \
        "1. Conditions" \
        "-------------" \
        "" \
        "The netlist is the one that ``signoff extract signoff/natrim.toml" \
        "natrim_logic_ex`` writes, with its wiring capacitance and no wire" \
        [format "resistance. It was swept in ngspice with the sky130A tt models at %g \u00b0C" $celsius] \
        [format "and VDD = %.1f V, from 0 V to VDD in steps of 1 mV, and each threshold" $supply] \
        "is interpolated between the two nearest points. Only tt and the cells of" \
        "drive 1 were run." \
        "" \
        "2. Results" \
        "----------" \
        "" \
        "Input A of every gate is swept. The other input of a two-input gate is" \
        "held at its non-controlling level, as the table shows." \
        ""
    set rows [list \
        [list Inverter A n/a [format "%.3f V" [dict get $figures inv_threshold]]] \
        [list NAND2 A "B at VDD" [format "%.3f V" [dict get $figures nand_threshold]]] \
        [list NOR2 A "B at VSS" [format "%.3f V" [dict get $figures nor_threshold]]]]
    lappend lines [natrim::figures::table {Gate "Swept input" "Other input" Threshold} $rows] ""

    lappend lines \
        "3. Hand value" \
        "-------------" \
        "" \
        "The inverter's threshold is checked against the square law with both" \
        "devices saturated::" \
        "" \
        "    Vm = (VTN + r \u00b7 (VDD \u2212 |VTP|)) / (1 + r),   r = \u221a(\u03b2p / \u03b2n)" \
        "" \
        "with \u03b2 = \u00b5eff \u00b7 Cox \u00b7 Weff / Leff for each device. The quantities come" \
        "from the extracted inverter devices at the operating point where the" \
        "input sits at the simulated inverter threshold." \
        "" \
        "- VTN, VTP, VGS, Weff and Leff are the operating-point values ``vth``," \
        "  ``vgs``, ``weff`` and ``leff`` of each device, as magnitudes for the PMOS." \
        "- \u00b5eff is the BSIM4 mobility of ``mobMod`` 0 at that point," \
        "  u0(T) / (1 + ua(T) \u00b7 E + ub(T) \u00b7 E\u00b2) with E = (VGS + VTH) / ``toxe``," \
        "  which is the model's (Vgsteff + 2 \u00b7 VTH) / ``toxe`` with Vgsteff taken" \
        "  as VGS \u2212 VTH." \
        "  Each card value is the bin's value plus its ``l``, ``w`` and ``p`` terms" \
        "  over Leff, Weff and Leff \u00b7 Weff. u0(T) is u0 \u00b7 (T/``tnom``)^``ute``, and" \
        "  ua(T) and ub(T) add ``ua1`` and ``ub1`` times (T/``tnom`` \u2212 1)." \
        "  The body term of ``uc`` is left out because each body is tied to its source." \
        "- Cox is ``epsrox`` \u00b7 \u03b50 / ``toxe``." \
        "" \
        "The device values at that point are given below." \
        ""
    set rows {}
    foreach device {nmos pmos} label {NMOS PMOS} {
        lappend rows [list $label \
            [format "%.3f V" [expr {abs([dict get $figures ${device}_vgs])}]] \
            [format "%.3f V" [expr {abs([dict get $figures ${device}_vth])}]] \
            [format "%.3f/%.3f um" [expr {1e6 * [dict get $figures ${device}_weff]}] [expr {1e6 * [dict get $figures ${device}_leff]}]] \
            [format "%.1f cm\u00b2/Vs" [expr {1e4 * [dict get $hand ${device}_mobility]}]] \
            [format "%.1f uA/V\u00b2" [expr {1e6 * [dict get $hand ${device}_beta]}]]]
    }
    lappend lines [natrim::figures::table {Device VGS VTH Weff/Leff "\u00b5eff" "\u03b2"} $rows] ""
    lappend lines \
        [format "The mobility ratio \u00b5p/\u00b5n is %.3f and \u03b2p/\u03b2n is %.3f, so r = %.3f." \
            [dict get $hand mobility_ratio] [dict get $hand beta_ratio] [expr {sqrt([dict get $hand beta_ratio])}]] \
        ""

    # what the limit must tolerate and what it must catch
    set vtn [dict get $figures nmos_vth]
    set vtp [dict get $figures pmos_vth]
    set beta_n [dict get $hand nmos_beta]
    set beta_p [dict get $hand pmos_beta]
    set doubled [square_law_threshold $vtn $vtp $beta_n [expr {2.0 * $beta_p}] $supply]
    set halved  [square_law_threshold $vtn $vtp $beta_n [expr {0.5 * $beta_p}] $supply]
    set spread  [expr {max($doubled - [dict get $hand threshold], [dict get $hand threshold] - $halved)}]
    set swapped [square_law_threshold [expr {abs($vtp)}] $vtn $beta_p $beta_n $supply]
    lappend lines \
        "4. Check" \
        "--------" \
        "" \
        [format "The hand value must lie within %.3f V (%.0f %% of VDD) of the simulated" $limit [expr {100.0 * $limit / $supply}]] \
        "inverter threshold. The square law leaves out velocity saturation," \
        "channel-length modulation and the source resistance, which change both" \
        "currents in the same direction. Even a \u03b2 ratio off by a factor of two" \
        [format "would move the hand value by only %.3f V. The limit still catches the" $spread] \
        "errors that the check is for." \
        [format "The NMOS and PMOS values exchanged give %.3f V, %.3f V from the simulated" \
            $swapped [expr {abs($swapped - $simulated)}]] \
        [format "threshold, and a threshold off by a factor of two is at least %.3f V away." \
            [expr {$simulated / 2.0}]] \
        "" \
        "The difference in the table is the hand value less the simulated one." \
        ""
    set rows [list [list "Inverter threshold" \
        [format "%.3f V" $simulated] [format "%.3f V" [dict get $hand threshold]] \
        [format "%+.3f V" $gap] [format "%.3f V" $limit] [natrim::figures::verdict $pass]]]
    lappend lines [natrim::figures::table {Check Simulated Hand Difference Limit Result} $rows]
    return "[join $lines \n]\n"
}

# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------
proc natrim::logic_threshold::main {} {
    variable root
    variable report
    variable limit
    if {[catch {measure [file join $root build logic_threshold]} figures]} {
        puts stderr $figures
        return 1
    }
    dict for {name value} $figures {
        puts [format "%-16s = %s" $name $value]
    }
    set hand [hand $figures]
    set simulated [dict get $figures inv_threshold]
    set pass [within $simulated [dict get $hand threshold] $limit]
    puts [format "%-16s = %.4f" inv_hand [dict get $hand threshold]]

    natrim::figures::write_report $report [report_text $figures]
    set check [list inv_hand_gap [difference $simulated [dict get $hand threshold]] $limit $pass]
    return [natrim::figures::conclude [list $check] "%-16s = %+.4f (limit %g)" logic_threshold]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [natrim::logic_threshold::main]
}
