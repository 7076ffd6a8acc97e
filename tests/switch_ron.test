# ======================================================================
# switch_ron.test    corners, forms, hand value, budget and deck runs
# ======================================================================

source [file join $root char switch_ron.tcl]

# The three decks take seconds, so they run once and every run test
# reads the cached results or the cached error.
proc switch_ron_measured {} {
    global switch_ron_run
    if {![info exists switch_ron_run]} {
        set code [catch {natrim::switch_ron::measure [file join $::scratch switch_ron]} result]
        set switch_ron_run [list $code $result]
    }
    lassign $switch_ron_run code result
    if {$code} {
        error $result
    }
    return $result
}

# One finger whose hand value is worked by hand: W/L 10/0.5 um, 10 nm
# oxide (Cox = 3.9 e0 / 10 nm = 3.4531 mF/m2), u0 0.02 m2/Vs, VGS 1.5 V,
# VTH 1.0 V, RDSW 500 ohm um and nothing else. The channel is
# 0.5e-6 / (10e-6 * 0.02 * 3.4531e-3 * 0.5) = 1448.0 ohm and the series
# resistance 500 / 10 = 50.0 ohm. TNOM is 27 C, so the run at 27 C takes
# no temperature terms.
proc plain_device {args} {
    set device [dict create vgs 1.5 vth 1.0 vbs 0.0 weff 10e-6 leff 0.5e-6 \
        toxe 1e-8 epsrox 3.9 tnom 300.15 ndep 1.7e17 wr 1.0 rdswmin 0.0]
    foreach parameter $natrim::switch_ron::binned {
        foreach prefix {{} l w p} {
            dict set device $prefix$parameter 0.0
        }
    }
    dict set device u0 0.02
    dict set device rdsw 500.0
    return [dict merge $device $args]
}

proc finger {args} {
    format %.1f [dict get [natrim::switch_ron::finger_resistance [plain_device {*}$args] 27] total]
}

# A measured set of one form of one plain finger, Ron by condition.
proc plain_measured {rons} {
    set conditions [dict create]
    set results [dict create]
    dict for {name ron} $rons {
        dict set conditions $name [dict create process tt supply 3.3 celsius 27.0]
        dict set results $name probe [dict create ron $ron nfet [plain_device]]
    }
    dict create conditions $conditions results $results \
        forms {probe {nfet {fingers 1 w 10 l 0.5 bulk vss}}}
}

proc budget_row {rons} {
    lindex [natrim::switch_ron::checks [plain_measured $rons]] 1
}

proc hand_row {ron} {
    set row [lindex [natrim::switch_ron::checks [plain_measured [list tt $ron]]] 0]
    list [format %.2f [lindex $row 1]] [lindex $row 3]
}

proc hand_verdict {measured form} {
    set figures [dict get $measured results tt $form]
    set size [dict get $measured forms $form]
    set simulated [dict get $figures ron]
    set hand [natrim::switch_ron::hand_resistance $figures $size [dict get $measured conditions tt celsius]]
    if {[natrim::figures::within $simulated $hand $natrim::switch_ron::hand_limit switch_ron Ron]} {
        return within
    }
    return [format "simulated %.1f ohm, hand %.1f ohm, difference %+.1f %%" \
        $simulated $hand [natrim::figures::difference $simulated $hand switch_ron Ron]]
}

set limits_text [natrim::figures::read_text [file join $root signoff natrim.limits.toml]]

# ----------------------------------------------------------------------
# Locked corners and conditions
# ----------------------------------------------------------------------
test switch_ron-corners-1 {the seven locked corners are read with process, supply and temperature} -body {
    lmap {name corner} [natrim::figures::locked_corners $limits_text switch_ron] {
        list $name [dict get $corner process] [dict get $corner supply] [dict get $corner celsius]
    }
} -result {{tt tt 3.3 27.0} {ss ss 3.3 27.0} {ff ff 3.3 27.0} {ss_cold ss 3.3 -40.0} {ss_hot ss 3.3 125.0} {ff_cold ff 3.3 -40.0} {ff_hot ff 3.3 125.0}}

test switch_ron-corners-2 {a corner without its temperature fails} -body {
    natrim::figures::locked_corners "\[\[corner\]\]\nname = \"tt\"\nprocess = \"tt\"\nvdd = 3.3\n" switch_ron
} -returnCodes error -result {switch_ron: a locked corner has no temp: name tt process tt vdd 3.3}

test switch_ron-corners-3 {a garbled corner line fails} -body {
    natrim::figures::locked_corners "\[\[corner\]\]\nname = \"tt\"\nvdd 3.3\n" switch_ron
} -returnCodes error -result {switch_ron: unreadable corner line 'vdd 3.3'}

test switch_ron-corners-4 {a supply that is not a number fails} -body {
    natrim::figures::locked_corners "\[\[corner\]\]\nname = \"tt\"\nprocess = \"tt\"\nvdd = \"high\"\ntemp = 27\n" switch_ron
} -returnCodes error -result {switch_ron: corner tt has vdd 'high' and temp '27', expected numbers}

test switch_ron-corners-5 {a file without corners fails} -body {
    natrim::figures::locked_corners "kind = \"analog\"\n\[\[spec\]\]\nname = \"dc_gain\"\n" switch_ron
} -returnCodes error -result {switch_ron: no locked corner found}

test switch_ron-conditions-1 {locked corners come first and the range adds the rest} -body {
    set conditions [natrim::switch_ron::conditions [natrim::figures::locked_corners $limits_text switch_ron]]
    list [dict size $conditions] [lrange [dict keys $conditions] 0 7] \
        [dict get $conditions ss_3v0_m40] [dict get $conditions ff_3v6_125]
} -result {45 {tt ss ff ss_cold ss_hot ff_cold ff_hot tt_3v0_m40} {process ss supply 3.0 celsius -40.0} {process ff supply 3.6 celsius 125.0}}

test switch_ron-conditions-2 {a locked corner off the range is kept under its name} -body {
    dict keys [natrim::switch_ron::conditions {hot {process ss supply 3.3 celsius 150.0}}]
} -match glob -result {hot tt_3v0_m40 *}

# ----------------------------------------------------------------------
# Forms and decks
# ----------------------------------------------------------------------
test switch_ron-forms-1 {a transmission gate has both gates on and its well at VDD} -body {
    natrim::switch_ron::forms_netlist {tg {nfet {fingers 1 w 10 l 0.5 bulk vss} pfet {fingers 2 w 10 l 0.5 bulk vdd}}}
} -result {* switch forms, written by switch_ron.tcl
vtg_pin  tg_pin  cm  0.5m
vtg_far  tg_far  cm -0.5m
xtg_n1  tg_pin vdd tg_far 0  sky130_fd_pr__nfet_g5v0d10v5  w=10 l=0.5 nf=1
xtg_p1  tg_far 0 tg_pin vdd  sky130_fd_pr__pfet_g5v0d10v5  w=10 l=0.5 nf=1
xtg_p2  tg_far 0 tg_pin vdd  sky130_fd_pr__pfet_g5v0d10v5  w=10 l=0.5 nf=1
}

test switch_ron-forms-2 {a pin-tied well sits on the pin} -body {
    lindex [split [natrim::switch_ron::forms_netlist {p {pfet {fingers 1 w 10 l 0.5 bulk pin}}}] \n] 3
} -result {xp_p1  p_far 0 p_pin p_pin  sky130_fd_pr__pfet_g5v0d10v5  w=10 l=0.5 nf=1}

test switch_ron-forms-3 {an unknown bulk fails} -body {
    natrim::switch_ron::forms_netlist {n {nfet {fingers 1 w 10 l 0.5 bulk cm}}}
} -returnCodes error -result {switch_ron: n nfet bulk must be vss, vdd or pin, got 'cm'}

test switch_ron-forms-4 {zero fingers fail} -body {
    natrim::switch_ron::forms_netlist {n {nfet {fingers 0 w 10 l 0.5 bulk vss}}}
} -returnCodes error -result {switch_ron: n nfet fingers must be a positive integer, got '0'}

test switch_ron-forms-5 {an unknown device kind fails} -body {
    natrim::switch_ron::forms_netlist {n {nmos {fingers 1 w 10 l 0.5 bulk vss}}}
} -returnCodes error -result {switch_ron: device kind must be nfet or pfet, got 'nmos'}

test switch_ron-forms-6 {two finger sizes of one kind fail} -body {
    natrim::switch_ron::card_size {a {nfet {fingers 1 w 10 l 0.5}} b {nfet {fingers 1 w 12 l 0.5}}} nfet
} -returnCodes error -result {switch_ron: every nfet finger must have one W/L for the card read, got 10.0 0.5, 12.0 0.5}

test switch_ron-forms-7 {a finger outside the read bin fails} -body {
    natrim::switch_ron::card_size {a {pfet {fingers 1 w 5 l 0.5}}} pfet
} -returnCodes error -result {switch_ron: pfet fingers of W/L 5.0/0.5 um lie outside bin 21 (W 7 to 15 um, L 0.5 to 0.6 um)}

test switch_ron-deck-1 {the ss deck runs its own conditions with negative values bracketed} -body {
    set conditions [natrim::switch_ron::conditions [natrim::figures::locked_corners $limits_text switch_ron]]
    set text [natrim::switch_ron::process_deck [natrim::figures::read_text [file join $root char switch_ron.sp]] \
        ss $conditions $natrim::switch_ron::forms /probe/forms.spice]
    list [regexp -line {^\.lib .*sky130\.lib\.spice" ss$} $text] \
        [regexp -line {^\.include "/probe/forms\.spice"$} $text] \
        [regexp -inline -line {^compose celsius.*$} $text] \
        [regexp -inline -line {^compose supply.*$} $text] \
        [regexp -inline -line {^set pfet_probes.*$} $text]
} -result {1 1 {{compose celsius values 27 (-40) 125 (-40) 0 27 85 125 0 85 (-40) 0 27 85 125}} {{compose supply  values 3.3 3.3 3.3 3 3 3 3 3 3.3 3.3 3.6 3.6 3.6 3.6 3.6}} {{set pfet_probes = ( pmos_p tgate_p )}}}

test switch_ron-deck-2 {deck without a corner line} -body {
    natrim::switch_ron::process_deck "probe\n.end\n" tt {a {process tt supply 3.3 celsius 27} b {process tt supply 3.0 celsius 27}} \
        $natrim::switch_ron::forms /probe/forms.spice
} -returnCodes error -result {switch_ron: deck has 0 corner lines, expected one}

test switch_ron-deck-3 {one condition of a process fails, because ngspice reads a one-value vector as a scalar} -body {
    natrim::switch_ron::process_deck "" tt {a {process tt supply 3.3 celsius 27}} $natrim::switch_ron::forms /probe/forms.spice
} -returnCodes error -result {switch_ron: process tt has 1 conditions, the deck needs two or more}

# ----------------------------------------------------------------------
# Printed figures
# ----------------------------------------------------------------------
set one_form {n {nfet {fingers 1 w 10 l 0.5 bulk vss}}}
set two_conditions {cold {process ss supply 3.0 celsius -40.0} hot {process ss supply 3.6 celsius 125.0}}

proc printed {changes} {
    set lines {
        c0_celsius = -40
        c0_supply = 3
        c0_n_ron = 448.8
        c0_n_n_vgs = 1.5 c0_n_n_vth = 1.25 c0_n_n_vbs = -1.5
        c1_celsius = 125
        c1_supply = 3.6
        c1_n_ron = 402.1
        c1_n_n_vgs = 1.8 c1_n_n_vth = 1.1 c1_n_n_vbs = -1.8
        n_n_weff = 9.9e-06 n_n_leff = 4.2e-07
    }
    set text [regsub -all {(\S+ = \S+)\s+} [string trim $lines] "\\1\n"]
    foreach parameter [concat $natrim::switch_ron::constants] {
        append text "\nn_n_$parameter = 1.0"
    }
    foreach parameter $natrim::switch_ron::binned {
        foreach prefix {{} l w p} {
            append text "\nn_n_$prefix$parameter = 0.0"
        }
    }
    return [string map $changes $text]
}

test switch_ron-figures-1 {printed figures are sorted by condition name} -body {
    set results [natrim::switch_ron::sort_figures [natrim::figures::parse [printed {}] switch_ron] \
        $two_conditions ss $one_form]
    list [dict get $results cold n ron] [dict get $results hot n ron] [dict get $results hot n nfet vth] \
        [dict get $results cold n nfet weff]
} -result {448.8 402.1 1.1 9.9e-6}

test switch_ron-figures-2 {a missing Ron fails} -body {
    natrim::switch_ron::sort_figures [natrim::figures::parse [printed {"c1_n_ron = 402.1" ""}] switch_ron] \
        $two_conditions ss $one_form
} -returnCodes error -result {switch_ron: no figure c1_n_ron}

test switch_ron-figures-3 {a deck that ran another temperature fails} -body {
    natrim::switch_ron::sort_figures [natrim::figures::parse [printed {"c0_celsius = -40" "c0_celsius = -13"}] switch_ron] \
        $two_conditions ss $one_form
} -returnCodes error -result {switch_ron: deck ran cold at temperature -13.0, not -40.0}

test switch_ron-figures-4 {a negative Ron from a reversed source fails} -body {
    natrim::switch_ron::sort_figures [natrim::figures::parse [printed {"c0_n_ron = 448.8" "c0_n_ron = -448.8"}] switch_ron] \
        $two_conditions ss $one_form
} -returnCodes error -result {switch_ron: Ron of n at cold must be positive, got '-448.8'}

# ----------------------------------------------------------------------
# Hand value, one term at a time
# ----------------------------------------------------------------------
test switch_ron-hand-3 {channel and series resistance of the plain finger} -body {
    set parts [natrim::switch_ron::finger_resistance [plain_device] 27]
    list [format %.1f [dict get $parts channel]] [format %.1f [dict get $parts series]] [finger]
} -result {1448.0 50.0 1498.0}

# Eeff = (0.5 + 2 * 1.0) / 10 nm = 2.5e8 V/m
test switch_ron-hand-4 {UA, UB and UC with the body at -1 V degrade the mobility} -body {
    list [finger ua 1e-9] [finger ub 1e-18] [finger uc 1e-10 vbs -1.0] [finger uc 1e-10 vbs 1.0]
} -result {1860.0 1588.5 1461.8 1461.8}

test switch_ron-hand-5 {u0 binning terms over Leff, Weff and their product raise u0 to 0.03} -body {
    list [finger lu0 0.005e-6] [finger wu0 0.1e-6] [finger pu0 5e-14]
} -result {1015.3 1015.3 1015.3}

# at 127 C the ratio is 400.15 / 300.15 = 1.33317
test switch_ron-hand-6 {UTE and UA1 take the mobility to the temperature} -body {
    set hot [plain_device ute -1.5]
    set degraded [plain_device ua1 1e-9]
    list [format %.1f [dict get [natrim::switch_ron::finger_resistance $hot 127] total]] \
         [format %.1f [dict get [natrim::switch_ron::finger_resistance $degraded 127] total]]
} -result {2278.9 1618.6}

# PHIs at TNOM 27 C and NDEP 1.7e17 is 0.82099 V
test switch_ron-hand-7 {PRWG, PRWB, RDSWMIN, WR and PRT shape the series resistance} -body {
    set hot [plain_device prt 100.0]
    list [finger prwg 0.1] [finger prwb 0.05 vbs -1.0] [finger rdswmin 100.0] [finger wr 0.9] \
        [format %.1f [dict get [natrim::switch_ron::finger_resistance $hot 127] series]]
} -result {1495.6 1499.1 1508.0 1510.9 53.3}

# Eg = 1.16 - 7.02e-4 T^2 / (T + 1108) = 1.11428 V at 303.15 K, ni = 1.8512e10,
# 0.4 + 0.026123 ln(1.7e17 / 1.8512e10)
test switch_ron-hand-8 {surface potential of the kit's cards} -body {
    format %.4f [natrim::switch_ron::surface_potential 1.7e17 303.15]
} -result 0.8188

test switch_ron-hand-9 {a switch that is not on fails} -body {
    finger vgs 0.9
} -returnCodes error -result {switch_ron: the switch is not on, VGS 0.900 V against VTH 1.000 V}

test switch_ron-hand-10 {a missing operating point fails} -body {
    natrim::switch_ron::finger_resistance [dict remove [plain_device] vth] 27
} -returnCodes error -result {switch_ron: hand value needs a number for vth}

test switch_ron-hand-11 {fingers and devices of a form add as conductances} -body {
    set figures [dict create nfet [plain_device] pfet [plain_device u0 0.01 rdsw 1000.0]]
    list [format %.1f [natrim::switch_ron::hand_resistance $figures {nfet {fingers 2}} 27]] \
         [format %.1f [natrim::switch_ron::hand_resistance $figures {nfet {fingers 2} pfet {fingers 2}} 27]]
} -result {749.0 499.3}

# ----------------------------------------------------------------------
# Worst condition and checks
# ----------------------------------------------------------------------
test switch_ron-worst-1 {the larger value is the worst, in either order} -body {
    list [natrim::figures::worst {cold 449.0 hot 608.0} max switch_ron] [natrim::figures::worst {hot 608.0 cold 449.0} max switch_ron]
} -result {{hot 608.0} {hot 608.0}}

test switch_ron-worst-2 {of equal values the first is kept} -body {
    natrim::figures::worst {a 500.0 b 500.0} max switch_ron
} -result {a 500.0}

test switch_ron-worst-3 {no values fail} -body {
    natrim::figures::worst {} max switch_ron
} -returnCodes error -result {switch_ron: no values to pick the worst from}

test switch_ron-worst-4 {a value that is not a number fails} -body {
    natrim::figures::worst {a 500.0 b nan} max switch_ron
} -returnCodes error -result {switch_ron: value of b is not a number: 'nan'}

test switch_ron-budget-1 {just below the budget passes and just above fails} -body {
    list [budget_row {tt 999.9}] [budget_row {tt 1000.1}]
} -result {{probe_budget 999.9 1000.0 1 tt} {probe_budget 1000.1 1000.0 0 tt}}

test switch_ron-budget-2 {the worst condition is judged and named in either order} -body {
    list [budget_row {tt 400.0 ss_hot 1000.1}] [budget_row {ss_hot 1000.1 tt 400.0}] \
        [budget_row {tt 1000.1 ss_hot 400.0}]
} -result {{probe_budget 1000.1 1000.0 0 ss_hot} {probe_budget 1000.1 1000.0 0 ss_hot} {probe_budget 1000.1 1000.0 0 tt}}

test switch_ron-budget-3 {a condition without the form's Ron fails} -body {
    set measured [plain_measured {tt 400.0 ss 500.0}]
    dict unset measured results ss probe ron
    natrim::switch_ron::checks $measured
} -returnCodes error -result {switch_ron: no Ron of probe at ss}

test switch_ron-budget-4 {a set without tt fails} -body {
    natrim::switch_ron::checks [plain_measured {ss 500.0}]
} -returnCodes error -result {switch_ron: no figures at tt}

# the plain finger's hand value is 1498.0 ohm
test switch_ron-limit-1 {a simulated Ron just inside 30 % of the hand value on either side passes} -body {
    list [hand_row [expr {1497.96 * 1.299}]] [hand_row [expr {1497.96 / 1.299}]]
} -result {{-29.90 1} {29.90 1}}

test switch_ron-limit-2 {a simulated Ron just past 30 % of the hand value on either side fails} -body {
    list [hand_row [expr {1497.96 * 1.301}]] [hand_row [expr {1497.96 / 1.301}]]
} -result {{-30.10 0} {30.10 0}}

# ----------------------------------------------------------------------
# Deck runs
# ----------------------------------------------------------------------
test switch_ron-run-1 {every condition of every form ran} -body {
    set measured [switch_ron_measured]
    list [dict size [dict get $measured results]] \
        [lsort -unique [lmap {name figures} [dict get $measured results] {lsort [dict keys $figures]}]]
} -result {45 {{nmos pmos tgate}}}

# A second deck drives 10 uA into the NMOS switch, with its far side held
# at VCM, and reads Ron as the pin voltage over the current.
test switch_ron-run-2 {NMOS Ron at tt within 2 % of a current-driven deck} -body {
    set measured [switch_ron_measured]
    set folder [file join $::scratch switch_ron_current]
    set netlist [natrim::switch_ron::forms_netlist {nmos {nfet {fingers 2 w 10 l 0.5 bulk vss}}}]
    set netlist [string map {"vnmos_pin  nmos_pin  cm  0.5m" "inmos_pin  cm nmos_pin  10u"
        "vnmos_far  nmos_far  cm -0.5m" "vnmos_far  nmos_far  cm  0"} $netlist]
    set text [join [list "NATRIM switch Ron by current" \
        ".lib \"$::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice\" tt" \
        "vdd vdd 0 3.3" "vcm cm 0 1.65" $netlist \
        ".control" "set num_threads=1" "op" "let value = (v(nmos_pin) - v(nmos_far)) / 10u" \
        "echo ron = \$&value" ".endc" ".end"] \n]
    set output [natrim::figures::simulate [file join $folder current.sp] $text switch_ron]
    set current [dict get [natrim::figures::parse $output switch_ron] ron]
    set deck [dict get $measured results tt nmos ron]
    if {abs($current / $deck - 1.0) <= 0.02} {
        set verdict within
    } else {
        set verdict [format "deck %.1f ohm, current-driven %.1f ohm" $deck $current]
    }
    set verdict
} -result within

test switch_ron-run-3 {the budget row names the condition of the largest Ron} -body {
    set measured [switch_ron_measured]
    set rows [lrange [natrim::switch_ron::checks $measured] 3 end]
    lmap row $rows form {nmos pmos tgate} {
        set values [natrim::switch_ron::form_values $measured $form]
        set largest [lindex [lsort -real -decreasing [dict values $values]] 0]
        expr {[lindex $row 1] == $largest && [dict get $values [lindex $row 4]] == $largest}
    }
} -result {1 1 1}

test switch_ron-hand-1 {NMOS hand value within the limit at tt} -body {
    hand_verdict [switch_ron_measured] nmos
} -result within

test switch_ron-hand-2 {PMOS hand value within the limit at tt} -body {
    hand_verdict [switch_ron_measured] pmos
} -result within

test switch_ron-hand-12 {transmission-gate hand value within the limit at tt} -body {
    hand_verdict [switch_ron_measured] tgate
} -result within

test switch_ron-budget-5 {every form meets the budget at its worst condition} -body {
    lmap row [lrange [natrim::switch_ron::checks [switch_ron_measured]] 3 end] {
        if {[lindex $row 3]} {
            string cat [lindex $row 0] " pass"
        } else {
            format "%s %.0f ohm at %s" [lindex $row 0] [lindex $row 1] [lindex $row 4]
        }
    }
} -result {{nmos_budget pass} {pmos_budget pass} {tgate_budget pass}}
