# ======================================================================
# switch_ron.tcl    chopper switch on-resistance check and report
# ======================================================================

namespace eval natrim::switch_ron {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable deck   [file join $root char switch_ron.sp]
    variable report [file join $root doc switch_ron.rst]
    variable limits [file join $root signoff natrim.limits.toml]
    variable script char/switch_ron.tcl

    # switch forms the DDA may use, every finger W/L in um
    variable forms {
        nmos  {nfet {fingers 2 w 10 l 0.5 bulk vss}}
        pmos  {pfet {fingers 4 w 10 l 0.5 bulk pin}}
        tgate {nfet {fingers 2 w 10 l 0.5 bulk vss} pfet {fingers 2 w 10 l 0.5 bulk vdd}}
    }

    # operating range outside the locked corners
    variable processes    {tt ss ff}
    variable supplies     {3.0 3.3 3.6}
    variable temperatures {-40 0 27 85 125}

    # limits
    variable hand_limit 30.0
    variable budget     1000.0

    variable operating  {vgs vth vbs}
    variable sizes      {weff leff}
    variable constants  {toxe epsrox tnom ndep wr rdswmin}
    variable binned     {u0 ute ua ub uc ua1 ub1 uc1 rdsw prwg prwb prt}
}

source [file join $natrim::switch_ron::root char figures.tcl]

# ----------------------------------------------------------------------
# Conditions
# ----------------------------------------------------------------------
# Every locked corner by its name, then every process, supply and
# temperature of the operating range that no locked corner holds.
proc natrim::switch_ron::conditions {locked} {
    variable processes
    variable supplies
    variable temperatures
    set conditions $locked
    foreach process $processes {
        foreach supply $supplies {
            foreach celsius $temperatures {
                set found 0
                dict for {name corner} $locked {
                    if {[dict get $corner process] eq $process
                            && [dict get $corner supply] == $supply
                            && [dict get $corner celsius] == $celsius} {
                        set found 1
                    }
                }
                if {$found} {
                    continue
                }
                set name [format "%s_%s_%s" $process [string map {. v} [format %.1f $supply]] \
                    [string map {- m} [format %.0f $celsius]]]
                dict set conditions $name [dict create process $process \
                    supply [expr {double($supply)}] celsius [expr {double($celsius)}]]
            }
        }
    }
    return $conditions
}

# ----------------------------------------------------------------------
# Forms
# ----------------------------------------------------------------------
proc natrim::switch_ron::kind_letter {kind} {
    switch -- $kind {
        nfet {return n}
        pfet {return p}
    }
    error "switch_ron: device kind must be nfet or pfet, got '$kind'"
}

proc natrim::switch_ron::probes {forms kind} {
    set probes {}
    dict for {form devices} $forms {
        if {[dict exists $devices $kind]} {
            lappend probes ${form}_[kind_letter $kind]
        }
    }
    return $probes
}

# Netlist of every form. The NMOS gate is at VDD and the PMOS gate at
# VSS. Each form has its own pin and far-side sources, so its current is
# read alone.
proc natrim::switch_ron::forms_netlist {forms} {
    set lines [list "* switch forms, written by switch_ron.tcl"]
    dict for {form devices} $forms {
        if {![regexp {^[a-z][a-z0-9]*$} $form]} {
            error "switch_ron: form name '$form' must be lower-case letters and digits"
        }
        if {[dict size $devices] == 0} {
            error "switch_ron: form $form has no devices"
        }
        lappend lines "v${form}_pin  ${form}_pin  cm  0.5m" "v${form}_far  ${form}_far  cm -0.5m"
        dict for {kind size} $devices {
            set letter [kind_letter $kind]
            foreach key {fingers w l bulk} {
                if {![dict exists $size $key]} {
                    error "switch_ron: $form $kind has no $key"
                }
            }
            dict with size {}
            if {![string is integer -strict $fingers] || $fingers < 1} {
                error "switch_ron: $form $kind fingers must be a positive integer, got '$fingers'"
            }
            switch -- $bulk {
                vss {set body 0}
                vdd {set body vdd}
                pin {set body ${form}_pin}
                default {error "switch_ron: $form $kind bulk must be vss, vdd or pin, got '$bulk'"}
            }
            for {set finger 1} {$finger <= $fingers} {incr finger} {
                if {$kind eq "nfet"} {
                    set terminals "${form}_pin vdd ${form}_far $body"
                } else {
                    set terminals "${form}_far 0 ${form}_pin $body"
                }
                lappend lines [format "x%s_%s%d  %s  sky130_fd_pr__%s_g5v0d10v5  w=%s l=%s nf=1" \
                    $form $letter $finger $terminals $kind $w $l]
            }
        }
    }
    return "[join $lines \n]\n"
}

# The card of each kind is read through one bin, so every finger of a
# kind must have one size, and that size must lie inside the bin.
proc natrim::switch_ron::card_size {forms kind} {
    set sizes [lsort -unique [lmap {form devices} $forms {
        if {![dict exists $devices $kind]} {
            continue
        }
        list [expr {double([dict get $devices $kind w])}] [expr {double([dict get $devices $kind l])}]
    }]]
    if {[llength $sizes] != 1} {
        error "switch_ron: every $kind finger must have one W/L for the card read, got [join $sizes {, }]"
    }
    lassign [lindex $sizes 0] w l
    if {!($w >= 7.0 && $w < 15.0 && $l >= 0.5 && $l < 0.6)} {
        error "switch_ron: $kind fingers of W/L $w/$l um lie outside bin 21 (W 7 to 15 um, L 0.5 to 0.6 um)"
    }
    return [list $w $l]
}

# ----------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------

proc natrim::switch_ron::process_deck {text process conditions forms netlist} {
    set celsius {}
    set supply {}
    dict for {name condition} $conditions {
        if {[dict get $condition process] eq $process} {
            lappend celsius [dict get $condition celsius]
            lappend supply [dict get $condition supply]
        }
    }
    if {[llength $celsius] < 2} {
        error "switch_ron: process $process has [llength $celsius] conditions, the deck needs two or more"
    }
    foreach kind {nfet pfet} {
        card_size $forms $kind
    }
    set prefix switch_ron
    set text [natrim::figures::rewrite $text {^(\.lib\s+"\S+/sky130\.lib\.spice"\s+)\S+$} "\\1$process" corner $prefix]
    set text [natrim::figures::include $text {^\.include\s+"switch_forms\.spice"$} $netlist $prefix]
    set text [natrim::figures::rewrite $text {^(compose celsius values\s+).*$} "\\1[natrim::figures::list_line $celsius]" temperature $prefix]
    set text [natrim::figures::rewrite $text {^(compose supply\s+values\s+).*$} "\\1[natrim::figures::list_line $supply]" supply $prefix]
    set text [natrim::figures::rewrite $text {^(set nfet_probes = \().*$} "\\1 [probes $forms nfet] )" "nfet probe" $prefix]
    set text [natrim::figures::rewrite $text {^(set pfet_probes = \().*$} "\\1 [probes $forms pfet] )" "pfet probe" $prefix]
    set text [natrim::figures::rewrite $text {^(set forms\s+= \().*$} "\\1 [dict keys $forms] )" form $prefix]
    return $text
}

# names each deck must print, by process
proc natrim::switch_ron::figure_names {conditions process forms} {
    variable operating
    variable sizes
    variable constants
    variable binned
    set probes [concat [probes $forms nfet] [probes $forms pfet]]
    set names {}
    set index 0
    dict for {name condition} $conditions {
        if {[dict get $condition process] ne $process} {
            continue
        }
        lappend names c${index}_celsius c${index}_supply
        foreach form [dict keys $forms] {
            lappend names c${index}_${form}_ron
        }
        foreach probe $probes {
            foreach quantity $operating {
                lappend names c${index}_${probe}_$quantity
            }
        }
        incr index
    }
    foreach probe $probes {
        foreach quantity [concat $sizes $constants] {
            lappend names ${probe}_$quantity
        }
        foreach parameter $binned {
            foreach prefix {{} l w p} {
                lappend names ${probe}_$prefix$parameter
            }
        }
    }
    return $names
}

# Figures of one process deck, by condition name, then by form: ron and,
# by device kind, the operating point with the sizes and card values.
proc natrim::switch_ron::sort_figures {figures conditions process forms} {
    variable operating
    variable sizes
    variable constants
    variable binned
    natrim::figures::require $figures [figure_names $conditions $process $forms] switch_ron
    set results [dict create]
    set index 0
    dict for {name condition} $conditions {
        if {[dict get $condition process] ne $process} {
            continue
        }
        foreach {key quantity} {celsius temperature supply supply} {
            set value [dict get $figures c${index}_$key]
            if {abs($value - [dict get $condition $key]) > 1e-9} {
                error "switch_ron: deck ran $name at $quantity $value, not [dict get $condition $key]"
            }
        }
        dict for {form devices} $forms {
            set ron [dict get $figures c${index}_${form}_ron]
            if {!($ron > 0.0 && $ron < 1e30)} {
                error "switch_ron: Ron of $form at $name must be positive, got '$ron'"
            }
            dict set results $name $form ron $ron
            foreach kind [dict keys $devices] {
                set probe ${form}_[kind_letter $kind]
                set device [dict create]
                foreach quantity $operating {
                    dict set device $quantity [dict get $figures c${index}_${probe}_$quantity]
                }
                foreach quantity [concat $sizes $constants] {
                    dict set device $quantity [dict get $figures ${probe}_$quantity]
                }
                foreach parameter $binned {
                    foreach prefix {{} l w p} {
                        dict set device $prefix$parameter [dict get $figures ${probe}_$prefix$parameter]
                    }
                }
                dict set results $name $form $kind $device
            }
        }
        incr index
    }
    return $results
}

# One deck per process, run side by side, each in its own folder.
proc natrim::switch_ron::measure {folder} {
    variable deck
    variable limits
    variable forms
    natrim::figures::require_pdk switch_ron
    set conditions [conditions [natrim::figures::locked_corners [natrim::figures::read_text $limits] switch_ron]]
    set template [natrim::figures::read_text $deck]
    set decks [lsort -unique [lmap {name condition} $conditions {dict get $condition process}]]
    set runs {}
    foreach process $decks {
        set run [file join $folder $process]
        file mkdir $run
        set netlist [file join $run switch_forms.spice]
        natrim::figures::write_report $netlist [forms_netlist $forms]
        lappend runs [list [file join $run switch_ron_$process.sp] \
            [process_deck $template $process $conditions $forms $netlist] -condition $process]
    }
    set outputs [natrim::figures::simulate_all $runs switch_ron]
    set results [dict create]
    foreach process $decks output $outputs {
        set figures [natrim::figures::parse $output switch_ron]
        set results [dict merge $results [sort_figures $figures $conditions $process $forms]]
    }
    set ordered [dict create]
    foreach name [dict keys $conditions] {
        dict set ordered $name [dict get $results $name]
    }
    return [dict create conditions $conditions forms $forms results $ordered]
}

# ----------------------------------------------------------------------
# Hand value
# ----------------------------------------------------------------------
# A card value with its binning terms, over Leff, Weff and Leff Weff in
# metres because the cards have binunit 2.
proc natrim::switch_ron::binned_value {device name} {
    set leff [dict get $device leff]
    set weff [dict get $device weff]
    return [expr {[dict get $device $name] + [dict get $device l$name] / $leff
        + [dict get $device w$name] / $weff + [dict get $device p$name] / ($leff * $weff)}]
}

# Surface potential of BSIM4 at tnom: 0.4 V + Vt ln(NDEP/ni).
proc natrim::switch_ron::surface_potential {ndep tnom} {
    set thermal [expr {8.617333e-5 * $tnom}]
    set gap [expr {1.16 - 7.02e-4 * $tnom * $tnom / ($tnom + 1108.0)}]
    set ni [expr {1.45e10 * pow($tnom / 300.15, 1.5) * exp(21.5565981 - $gap / (2.0 * $thermal))}]
    return [expr {0.4 + $thermal * log($ndep / $ni)}]
}

# Channel and series resistance of one finger at Vds near zero, from
# BSIM4 with mobMod 0, rdsMod 0 and tempMod 0. Vgsteff is taken as
# VGS - VTH, and the body is never forward biased here, so Vbseff is
# -|VBS|.
proc natrim::switch_ron::finger_resistance {device celsius} {
    foreach name {vgs vth vbs weff leff toxe epsrox tnom ndep wr rdswmin} {
        if {![dict exists $device $name] || ![natrim::figures::is_number [dict get $device $name]]} {
            error "switch_ron: hand value needs a number for $name"
        }
        set $name [dict get $device $name]
    }
    set vgs [expr {abs($vgs)}]
    set vth [expr {abs($vth)}]
    set vbs [expr {-abs($vbs)}]
    set overdrive [expr {$vgs - $vth}]
    if {$overdrive <= 0.0} {
        error [format "switch_ron: the switch is not on, VGS %.3f V against VTH %.3f V" $vgs $vth]
    }
    foreach name {u0 ute ua ub uc ua1 ub1 uc1 rdsw prwg prwb prt} {
        set $name [binned_value $device $name]
    }
    set ratio [expr {($celsius + 273.15) / $tnom}]

    # mobility with its field degradation
    set u0_t [expr {$u0 * pow($ratio, $ute)}]
    set ua_t [expr {$ua + $ua1 * ($ratio - 1.0)}]
    set ub_t [expr {$ub + $ub1 * ($ratio - 1.0)}]
    set uc_t [expr {$uc + $uc1 * ($ratio - 1.0)}]
    set field [expr {($overdrive + 2.0 * $vth) / $toxe}]
    set mobility [expr {$u0_t / (1.0 + ($ua_t + $uc_t * $vbs) * $field + $ub_t * $field * $field)}]
    set cox [expr {$epsrox * 8.8541878e-12 / $toxe}]
    set channel [expr {$leff / ($weff * $mobility * $cox * $overdrive)}]

    # source and drain series resistance
    set phis [surface_potential $ndep $tnom]
    set rdsw_t [expr {$rdsw + $prt * ($ratio - 1.0)}]
    set series [expr {($rdswmin + $rdsw_t * ($prwb * (sqrt($phis - $vbs) - sqrt($phis))
        + 1.0 / (1.0 + $prwg * $overdrive))) / pow(1e6 * $weff, $wr)}]
    return [dict create channel $channel series $series mobility $mobility total [expr {$channel + $series}]]
}

# Fingers and kinds of a form in parallel.
proc natrim::switch_ron::hand_resistance {form_figures size celsius} {
    set conductance 0.0
    dict for {kind device_size} $size {
        set finger [dict get [finger_resistance [dict get $form_figures $kind] $celsius] total]
        set conductance [expr {$conductance + [dict get $device_size fingers] / $finger}]
    }
    return [expr {1.0 / $conductance}]
}

# ----------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------

proc natrim::switch_ron::form_values {measured form} {
    set values [dict create]
    dict for {name figures} [dict get $measured results] {
        if {![dict exists $figures $form ron]} {
            error "switch_ron: no Ron of $form at $name"
        }
        dict set values $name [dict get $figures $form ron]
    }
    return $values
}

# one row per check: name, value, limit, pass, condition
proc natrim::switch_ron::checks {measured} {
    variable hand_limit
    variable budget
    set rows {}
    set forms [dict get $measured forms]
    set results [dict get $measured results]
    if {![dict exists $results tt]} {
        error "switch_ron: no figures at tt"
    }
    set celsius [dict get $measured conditions tt celsius]
    dict for {form size} $forms {
        set figures [dict get $results tt $form]
        set hand [hand_resistance $figures $size $celsius]
        set value [natrim::figures::difference [dict get $figures ron] $hand switch_ron Ron]
        lappend rows [list ${form}_hand_tt $value $hand_limit [expr {abs($value) <= $hand_limit}] tt]
    }
    dict for {form size} $forms {
        lassign [natrim::figures::worst [form_values $measured $form] max switch_ron] name ron
        lappend rows [list ${form}_budget $ron $budget [expr {$ron <= $budget}] $name]
    }
    return $rows
}

# ----------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------
proc natrim::switch_ron::ohms {value} {
    return [format "%.0f \u03a9" $value]
}

proc natrim::switch_ron::form_label {form size} {
    set parts {}
    dict for {kind device} $size {
        set well [dict get {vss "bulk at VSS" vdd "well at VDD" pin "well at its pin"} [dict get $device bulk]]
        lappend parts [format "%s %d \u00d7 %s/%s um, %s" [string toupper $kind] \
            [dict get $device fingers] [dict get $device w] [dict get $device l] $well]
    }
    return [join $parts " with "]
}

proc natrim::switch_ron::report_text {measured} {
    variable script
    variable hand_limit
    variable budget
    set conditions [dict get $measured conditions]
    set forms [dict get $measured forms]
    set results [dict get $measured results]
    set lines {}

    lappend lines \
        ".. =====================================================================" \
        ".. switch_ron.rst    chopper switch on-resistance, generated" \
        ".. =====================================================================" \
        "" \
        "============================" \
        "Chopper switch on-resistance" \
        "============================" \
        "" \
        "This page is generated by ``$script`` from the deck" \
        "``char/switch_ron.sp`` and is not edited by hand." \
        "" \
        "The chopper switches are thick-oxide devices in one of the three forms" \
        "below. Every NMOS gate is at VDD and every PMOS gate at VSS." \
        ""
    set rows [lmap {form size} $forms {list $form [form_label $form $size]}]
    lappend lines [natrim::figures::table {Form Devices} $rows] ""
    lappend lines \
        "1. Conditions" \
        "-------------" \
        "" \
        "The deck was run in ngspice with the sky130A models at every locked" \
        "corner and at every process, supply and temperature of the table below." \
        "Both switch terminals sit at VCM = VDD/2, 0.5 mV above and below it, and" \
        "Ron is the 1 mV difference divided by the switch current. The input" \
        "choppers sit at this common mode. Ch3 at the folding nodes of the NMOS" \
        "cascode sits below it and Ch4 at the PMOS mirror above it, so an NMOS" \
        "switch at Ch3 and a PMOS switch at Ch4 have more overdrive than at the" \
        "input. The node voltages of Ch3 and Ch4 are set by the DDA sizing." \
        ""
    lappend lines [natrim::figures::table {Range Values} [list \
        [list Process [join $natrim::switch_ron::processes {, }]] \
        [list Supply "[join $natrim::switch_ron::supplies {, }] V"] \
        [list Temperature "[join $natrim::switch_ron::temperatures {, }] \u00b0C"]]] ""

    lappend lines \
        "2. Results" \
        "----------" \
        "" \
        "The table gives the simulated Ron of each form at every condition. A" \
        "locked corner is named as in the limits file, and any other condition by" \
        "process, supply and temperature." \
        ""
    set rows {}
    dict for {name condition} $conditions {
        set row [list $name [format "%.1f V" [dict get $condition supply]] \
            [format "%.0f \u00b0C" [dict get $condition celsius]]]
        foreach form [dict keys $forms] {
            lappend row [ohms [dict get $results $name $form ron]]
        }
        lappend rows $row
    }
    lappend lines [natrim::figures::table [concat {Condition VDD Temperature} [dict keys $forms]] $rows] ""

    lappend lines \
        "3. Hand value" \
        "-------------" \
        "" \
        "The hand value of one finger is the channel resistance" \
        "Leff / (Weff \u00b7 \u00b5eff \u00b7 Cox \u00b7 (VGS \u2212 VTH)) in series with the source and drain" \
        "resistance of BSIM4 with rdsMod 0," \
        "(RDSWMIN + RDSW \u00b7 (PRWB \u00b7 (\u221a(\u03a6s \u2212 VBS) \u2212 \u221a\u03a6s) + 1 / (1 + PRWG \u00b7 (VGS \u2212 VTH)))) / (1e6 \u00b7 Weff)^WR." \
        "The mobility follows mobMod 0," \
        "\u00b5eff = u0 / (1 + (UA + UC \u00b7 VBS) \u00b7 Eeff + UB \u00b7 Eeff\u00b2) with" \
        "Eeff = (VGS + VTH) / TOXE, and Cox is EPSROX \u00b7 \u03b50 / TOXE. Fingers and devices" \
        "of a form add as conductances." \
        "" \
        "VGS, VTH and VBS are the operating point of the first finger of each device," \
        "as magnitudes, and Weff and Leff are the instance's. Every card value carries" \
        "its L, W and P binning terms, and u0, UA, UB, UC and RDSW are taken to the" \
        "temperature by UTE, UA1, UB1, UC1 and PRT (tempMod 0). \u03a6s is" \
        "0.4 V + Vt \u00b7 ln(NDEP / ni) at TNOM. The formula leaves out the charge-centroid" \
        "thickness and the difference between Vgsteff and VGS \u2212 VTH." \
        "" \
        "The table below gives the parts of the hand value at tt." \
        ""
    set rows {}
    set celsius [dict get $conditions tt celsius]
    dict for {form size} $forms {
        set figures [dict get $results tt $form]
        dict for {kind device_size} $size {
            set device [dict get $figures $kind]
            set parts [finger_resistance $device $celsius]
            lappend rows [list $form [string toupper $kind] \
                [format "%.3f V" [expr {abs([dict get $device vgs])}]] \
                [format "%.3f V" [expr {abs([dict get $device vth])}]] \
                [format "%.3f V" [expr {abs([dict get $device vbs])}]] \
                [format "%.3f/%.3f um" [expr {1e6 * [dict get $device weff]}] [expr {1e6 * [dict get $device leff]}]] \
                [format "%.1f cm\u00b2/Vs" [expr {1e4 * [dict get $parts mobility]}]] \
                [ohms [dict get $parts channel]] [ohms [dict get $parts series]]]
        }
    }
    lappend lines [natrim::figures::table {Form Device VGS VTH VBS Weff/Leff \u00b5eff "Channel, one finger" "Series, one finger"} $rows] ""

    lappend lines \
        "4. Checks" \
        "---------" \
        "" \
        [format "The hand value of every form must lie within %.0f %% of the simulated Ron at" $hand_limit] \
        "tt. The difference is the larger of the two values over the smaller, less" \
        "one, and it is positive when the hand value is higher. The Ron of every form" \
        [format "must stay at or below %.0f \u03a9 at its worst condition, which is named." $budget] \
        ""
    set rows {}
    foreach check [checks $measured] {
        lassign $check name value limit pass condition
        if {[string match *_hand_tt $name]} {
            set form [string range $name 0 end-8]
            lappend rows [list "Hand value of $form" $condition [format "%+.1f %%" $value] \
                [format "%.0f %%" $limit] [natrim::figures::verdict $pass]]
        } else {
            set form [string range $name 0 end-7]
            lappend rows [list "Ron of $form" $condition [ohms $value] [ohms $limit] \
                [natrim::figures::verdict $pass]]
        }
    }
    lappend lines [natrim::figures::table {Check Condition Value Limit Result} $rows]
    return "[join $lines \n]\n"
}

# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------
proc natrim::switch_ron::main {} {
    variable root
    variable report
    if {[catch {measure [file join $root build switch_ron]} measured]} {
        puts stderr $measured
        return 1
    }
    dict for {name figures} [dict get $measured results] {
        puts [format "%-14s %s" $name [join [lmap form [dict keys [dict get $measured forms]] {
            format "%s %.1f" $form [dict get $figures $form ron]}] "  "]]
    }
    natrim::figures::write_report $report [report_text $measured]
    set rows [lmap row [checks $measured] {
        lassign $row name value limit pass condition
        list "$name ($condition)" $value $limit $pass
    }]
    return [natrim::figures::conclude $rows "%-26s = %.4g (limit %g)" switch_ron]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [natrim::switch_ron::main]
}
