# ======================================================================
# sizing.test    DDA sizing checks, params file and direct runs
# ======================================================================

source [file join $root blocks dda crosscheck.tcl]

set sizing_corners {tt ss ff ss_cold ss_hot ff_cold ff_hot}

# A prediction that passes every check with room to spare.
proc passing_prediction {} {
    dict create supply 45e-6 dc_gain_db 110.0 ugf 1.6e6 pm 70.0 noise_nv 30.0 \
        least_margin 0.2 least_device pair margins {floating_n 0.2 floating_p 0.2} \
        headroom 0.5 ron {ch1 500.0 ch2 500.0 ch3 400.0 ch4 300.0} iref 0.8e-6
}

proc passing_predictions {} {
    set predictions [dict create]
    foreach corner $::sizing_corners {
        foreach view {ngspice model} {
            foreach vdd {3.3 3.0} {
                dict set predictions $corner/$view/$vdd [passing_prediction]
            }
        }
    }
    foreach condition {tt_cold tt_hot} {
        foreach view {ngspice model} {
            dict set predictions $condition/$view/3.3 [passing_prediction]
        }
    }
    return $predictions
}

proc sizing_limits {} {
    natrim::dda::spec_limits [natrim::figures::read_text [file join $::root signoff natrim.limits.toml]]
}

# verdicts of the checks whose name starts with a prefix
proc verdicts {predictions prefix} {
    set found {}
    foreach check [natrim::dda::checks $predictions [sizing_limits] $::sizing_corners] {
        if {[string match "$prefix*" [lindex $check 0]]} {
            lappend found [lindex $check 4]
        }
    }
    return $found
}

proc with_value {predictions key path value} {
    dict set predictions $key {*}$path $value
    return $predictions
}

# ----------------------------------------------------------------------
# Limits file
# ----------------------------------------------------------------------
test sizing-limits-1 {spec rows of the locked limits} -body {
    set limits [sizing_limits]
    list [dict get $limits supply_current] [dict get $limits dc_gain] [dict get $limits input_noise]
} -result {{max 60.0} {min 90.0} {max 40.0}}

test sizing-limits-2 {a garbled spec line fails} -body {
    natrim::dda::spec_limits "\[\[spec\]\]\nname = \"gain\"\nmin 90\n"
} -returnCodes error -match glob -result {*unreadable spec line*}

test sizing-limits-3 {a row without a limit fails} -body {
    natrim::dda::spec_limits "\[\[spec\]\]\nname = \"gain\"\nfigure = \"a.b\"\n"
} -returnCodes error -match glob -result {*neither min nor max*}

test sizing-limits-4 {a non-numeric limit fails} -body {
    natrim::dda::spec_limits "\[\[spec\]\]\nname = \"gain\"\nmin = ninety\n"
} -returnCodes error -match glob -result {*expected a number*}

test sizing-limits-5 {a file without rows fails} -body {
    natrim::dda::spec_limits "kind = \"analog\"\n"
} -returnCodes error -match glob -result {*no spec row*}

# ----------------------------------------------------------------------
# Worst corner
# ----------------------------------------------------------------------
test sizing-worst-1 {largest against a max, in both orders} -body {
    list [natrim::figures::worst {a 1.0 b 2.0} max sizing] [natrim::figures::worst {b 2.0 a 1.0} max sizing]
} -result {{b 2.0} {b 2.0}}

test sizing-worst-2 {least against a min, in both orders} -body {
    list [natrim::figures::worst {a 1.0 b 2.0} min sizing] [natrim::figures::worst {b 2.0 a 1.0} min sizing]
} -result {{a 1.0} {a 1.0}}

test sizing-worst-3 {a value that is not a number fails} -body {
    natrim::figures::worst {a 1.0 b nan} max sizing
} -returnCodes error -match glob -result {*not a number*}

test sizing-worst-4 {no values fails} -body {
    natrim::figures::worst {} max sizing
} -returnCodes error -match glob -result {*no values*}

test sizing-worst-5 {an unknown sense fails} -body {
    natrim::figures::worst {a 1.0} most sizing
} -returnCodes error -result {sizing: sense must be min or max, got 'most'}

# ----------------------------------------------------------------------
# Checks, a case on each side of every limit
# ----------------------------------------------------------------------
test sizing-checks-1 {every check passes on a passing prediction} -body {
    lsort -unique [lmap check [natrim::dda::checks [passing_predictions] [sizing_limits] $sizing_corners] {lindex $check 4}]
} -result 1

test sizing-checks-2 {supply just under and just over 60 uA at one corner} -body {
    list [verdicts [with_value [passing_predictions] ff_hot/ngspice/3.3 supply 59.99e-6] "supply_current ngspice"] \
         [verdicts [with_value [passing_predictions] ff_hot/ngspice/3.3 supply 60.01e-6] "supply_current ngspice"]
} -result {1 0}

test sizing-checks-3 {gain just over and just under 90 dB} -body {
    list [verdicts [with_value [passing_predictions] ss_hot/model/3.3 dc_gain_db 90.01] "dc_gain model"] \
         [verdicts [with_value [passing_predictions] ss_hot/model/3.3 dc_gain_db 89.99] "dc_gain model"]
} -result {1 0}

test sizing-checks-4 {UGF just over and just under 1 MHz} -body {
    list [verdicts [with_value [passing_predictions] ss_hot/ngspice/3.3 ugf 1.001e6] "unity_gain_frequency ngspice"] \
         [verdicts [with_value [passing_predictions] ss_hot/ngspice/3.3 ugf 0.999e6] "unity_gain_frequency ngspice"]
} -result {1 0}

test sizing-checks-5 {phase margin just over and just under 55 degrees} -body {
    list [verdicts [with_value [passing_predictions] ff_cold/ngspice/3.3 pm 55.01] "phase_margin ngspice"] \
         [verdicts [with_value [passing_predictions] ff_cold/ngspice/3.3 pm 54.99] "phase_margin ngspice"]
} -result {1 0}

test sizing-checks-6 {noise just under and just over 40 nV/rtHz} -body {
    list [verdicts [with_value [passing_predictions] ss_hot/model/3.3 noise_nv 39.99] "input_noise model"] \
         [verdicts [with_value [passing_predictions] ss_hot/model/3.3 noise_nv 40.01] "input_noise model"]
} -result {1 0}

test sizing-checks-7 {saturation margin of 1 mV passes, of -1 mV fails at 3.0 V} -body {
    list [verdicts [with_value [passing_predictions] ss_cold/ngspice/3.0 least_margin 0.001] "saturation ngspice"] \
         [verdicts [with_value [passing_predictions] ss_cold/ngspice/3.0 least_margin -0.001] "saturation ngspice"]
} -result {1 0}

test sizing-checks-8 {floating pair at 51 and 49 mV, each device} -body {
    set base [passing_predictions]
    list [verdicts [with_value $base ss_cold/model/3.0 {margins floating_n} 0.051] "floating pair model"] \
         [verdicts [with_value $base ss_cold/model/3.0 {margins floating_n} 0.049] "floating pair model"] \
         [verdicts [with_value $base ss_cold/model/3.0 {margins floating_p} 0.049] "floating pair model"]
} -result {1 0 0}

test sizing-checks-9 {switch at 999 and 1001 ohm} -body {
    list [verdicts [with_value [passing_predictions] ss_hot/ngspice/3.0 {ron ch3} 999.0] "ch3 on-resistance ngspice"] \
         [verdicts [with_value [passing_predictions] ss_hot/ngspice/3.0 {ron ch3} 1001.0] "ch3 on-resistance ngspice"]
} -result {1 0}

test sizing-checks-10 {input headroom at 0.301 and 0.299 V} -body {
    list [verdicts [with_value [passing_predictions] ss_cold/ngspice/3.3 headroom 0.301] "input headroom ngspice"] \
         [verdicts [with_value [passing_predictions] ss_cold/ngspice/3.3 headroom 0.299] "input headroom ngspice"]
} -result {1 0}

test sizing-checks-11 {reference 4.9 % and 5.1 % off at each end} -body {
    set base [passing_predictions]
    list [verdicts [with_value $base tt_hot/model/3.3 iref [expr {0.8e-6 * 1.049}]] "reference flatness"] \
         [verdicts [with_value $base tt_hot/model/3.3 iref [expr {0.8e-6 * 1.051}]] "reference flatness"] \
         [verdicts [with_value $base tt_cold/model/3.3 iref [expr {0.8e-6 * 0.949}]] "reference flatness"]
} -result {1 0 0}

test sizing-checks-12 {the worst corner is named, whichever corner it is} -body {
    set first [with_value [passing_predictions] tt/ngspice/3.3 supply 61e-6]
    set first [with_value $first ff_hot/ngspice/3.3 supply 62e-6]
    set second [with_value [passing_predictions] tt/ngspice/3.3 supply 62e-6]
    set second [with_value $second ff_hot/ngspice/3.3 supply 61e-6]
    lmap predictions [list $first $second] {
        lindex [lsearch -inline -index 0 [natrim::dda::checks $predictions [sizing_limits] $sizing_corners] "supply_current ngspice"] 1
    }
} -result {ff_hot tt}

test sizing-checks-13 {a missing figure fails} -body {
    set predictions [passing_predictions]
    dict unset predictions ss/ngspice/3.3 pm
    natrim::dda::checks $predictions [sizing_limits] $sizing_corners
} -returnCodes error -match glob -result {*pm*}

# ----------------------------------------------------------------------
# Noise floor
# ----------------------------------------------------------------------
test sizing-noise-1 {inversion coefficient from gm/Id} -body {
    set ut [natrim::dda::thermal_voltage 27]
    list [natrim::dda::inversion [expr {1.0 / (1.3 * $ut)}] 1.3 27] \
         [format %.6f [natrim::dda::inversion [expr {0.5 / (1.3 * $ut)}] 1.3 27]]
} -result {0.0 2.000000}

test sizing-noise-2 {gamma runs from 1/2 to 2/3} -body {
    list [natrim::dda::gamma 0.0] [format %.4f [natrim::dda::gamma 1.0]] [format %.4f [natrim::dda::gamma 1e9]]
} -result {0.5 0.5833 0.6667}

test sizing-noise-3 {a degenerated device with gm R = 1 keeps a quarter of its noise and adds a quarter of 4kT/R} -body {
    set kt4 [expr {4.0 * 1.380649e-23 * 300.15}]
    set noise [dict create thermal 4e-24 flicker 0.0]
    expr {abs([natrim::dda::degenerated_noise $noise 1e-4 1e4 27] - 1e-24 - $kt4 / 1e4 / 4.0) < 1e-36}
} -result 1

# ----------------------------------------------------------------------
# Tables and params file
# ----------------------------------------------------------------------
test sizing-table-1 {a missing device table fails} -body {
    set saved $natrim::dda::tables_folder
    set natrim::dda::tables_folder [file join $scratch no_tables]
    array unset natrim::dda::loaded
    try {
        natrim::dda::table nfet tt
    } finally {
        set natrim::dda::tables_folder $saved
    }
} -returnCodes error -match glob -result {*no device table*make char*}

test sizing-params-1 {a missing params file fails} -body {
    natrim::dda::read_params [file join $scratch no_params.tcl]
} -returnCodes error -match glob -result {*no params file*}

test sizing-params-2 {a params file that runs code fails} -body {
    set path [file join $scratch code_params.tcl]
    natrim::figures::write_report $path "exec date\nset natrim_dda_params {pair {w 1}}\n"
    natrim::dda::read_params $path
} -returnCodes error -match glob -result {*does not read*}

test sizing-params-3 {a params file without the dict fails} -body {
    set path [file join $scratch empty_params.tcl]
    natrim::figures::write_report $path "set other 1\n"
    natrim::dda::read_params $path
} -returnCodes error -match glob -result {*sets no natrim_dda_params*}

test sizing-params-4 {the written params file reads back} -body {
    set params [natrim::dda::read_params $natrim::dda::params_path]
    list [dict get $params pair kind] [dict get $params pair l] [dict get $params ch4 bulk]
} -result {pfet 2.0 vdd}

# ----------------------------------------------------------------------
# Predictions against direct ngspice runs
# ----------------------------------------------------------------------
# The decks take seconds, so they run once for every test below.
proc crosscheck_rows {} {
    global crosscheck_run
    if {![info exists crosscheck_run]} {
        set params [natrim::dda::read_params $natrim::dda::params_path]
        set folder [file join $::scratch crosscheck]
        set code [catch {natrim::dda::crosscheck::compare $params \
            [natrim::dda::crosscheck::simulate $folder $params]} result]
        set crosscheck_run [list $code $result]
    }
    lassign $crosscheck_run code result
    if {$code} {
        error $result
    }
    return $result
}

test sizing-cross-1 {reference current at -40, 27 and 125 C within 10 % of the deck of the bias alone} -body {
    lmap row [lrange [crosscheck_rows] 0 2] {lindex $row 5}
} -result {1 1 1}

test sizing-cross-2 {gm/Id and noise of the input device at ss 125 C against a direct run} -body {
    lmap row [lrange [crosscheck_rows] 3 4] {lindex $row 5}
} -result {1 1}

test sizing-cross-3 {a reference twice or half the prediction fails the comparison} -body {
    set low [natrim::dda::crosscheck::row iref 0.5e-6 1.0e-6 10.0]
    set high [natrim::dda::crosscheck::row iref 1.0e-6 0.5e-6 10.0]
    list [format %.1f [lindex $low 3]] [lindex $low 5] [format %.1f [lindex $high 3]] [lindex $high 5]
} -result {-100.0 0 100.0 0}

test sizing-cross-4 {a missing figure of the tt run fails} -body {
    set params [natrim::dda::read_params $natrim::dda::params_path]
    natrim::dda::crosscheck::compare $params [dict create tt {c0_iref 1e-6} ss_hot {}]
} -returnCodes error -match glob -result {*no figure c1_iref*}

# ----------------------------------------------------------------------
# Committed report
# ----------------------------------------------------------------------
test sizing-report-1 {the committed sizing report equals the one that make sizing wrote} -body {
    set fresh [file join $root build dda sizing.rst]
    set committed [file join $root blocks dda sizing.rst]
    if {[natrim::figures::read_text $fresh] ne [natrim::figures::read_text $committed]} {
        error "blocks/dda/sizing.rst differs from $fresh, run make sizing-report and commit it"
    }
    return same
} -result same
