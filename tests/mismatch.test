# ======================================================================
# mismatch.test    mismatch statistics, hand check and seeded runs
# ======================================================================

source [file join $root char mismatch.tcl]

# The two-seed flow takes seconds, so it runs once and every run test
# reads the cached result or the cached error.
proc mismatch_measured {} {
    global mismatch_run
    if {![info exists mismatch_run]} {
        set code [catch {
            natrim::mismatch::simulate [file join $::scratch mismatch] \
                [natrim::dda::read_params $natrim::dda::params_path] 2
        } result]
        set mismatch_run [list $code $result]
    }
    lassign $mismatch_run code result
    if {$code} {
        error $result
    }
    return $result
}

# one sample's printout, with any figure replaced or left out
proc mismatch_output {args} {
    set figures [dict create mirror_gate 1.91557 sink_a 1.68e-05 sink_b 1.67e-05 sink_delta 1.0e-07 \
        mirror_a 2.57e-06 mirror_b 2.56e-06 mirror_delta 1.0e-08 pair_offset 3.48e-04 pair_gm 1.36e-04]
    foreach {name value} $args {
        if {$value eq "-"} {
            dict unset figures $name
        } else {
            dict set figures $name $value
        }
    }
    set lines {"Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"}
    dict for {name value} $figures {
        lappend lines "$name = $value"
    }
    return [join $lines \n]
}

# rows of seeds 1 to n: offset, gm, sink nA and uV, mirror nA and uV
proc mismatch_rows {offsets sinks mirrors} {
    set rows {}
    set seed 0
    foreach offset $offsets sink $sinks mirror $mirrors {
        incr seed
        lappend rows [list $seed $offset 136.0 [expr {0.136 * $sink}] $sink [expr {0.136 * $mirror}] $mirror]
    }
    return $rows
}

proc mismatch_rounded {statistics} {
    lmap {name value} $statistics {list $name [format %.5f $value]}
}

proc mismatch_hand_verdict {ratio} {
    set hand 424.264e-6
    lindex [natrim::mismatch::hand_check [expr {$hand * $ratio}] $hand] 1
}

proc mismatch_pair {} {
    dict create kind pfet w 10.0 l 2.0 fingers 80
}

# A small set of params, every group drawn from it.
proc mismatch_params {args} {
    dict merge [dict create \
        pair {kind pfet w 10.0 l 2.0 fingers 2} \
        sink {kind nfet w 10.0 l 8.0 fingers 3} \
        sink_bias {kind nfet w 10.0 l 8.0 fingers 1 series 2} \
        mirror {kind pfet w 9.468 l 4.0 fingers 1} \
        sink_degeneration {units {high 1} l 16.785 connection series} \
        bias_degeneration {units {high 24} l 16.785 connection series} \
        mirror_degeneration {units {high 2} l 37.805 connection series} \
        currents {pair 7e-6 sink_bias 6.363636e-7 cascode 2.592e-6}] $args
}

proc mismatch_instances {netlist pattern} {
    llength [regexp -all -inline -line "^$pattern" $netlist]
}

set mismatch_kit_text {
.subckt  sky130_fd_pr__pfet_g5v0d10v5  d g s b  mult=1
Msky130_fd_pr__pfet_g5v0d10v5  d g s b phv_model l = {l} w = {w}
* + deltox = sw_mm_tox_hv * mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)
+ delvto = {sw_vth0_sky130_fd_pr__pfet_g5v0d10v5+sw_mm_vth0_sky130_fd_pr__pfet_g5v0d10v5*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}
.ends sky130_fd_pr__pfet_g5v0d10v5
}
set mismatch_global_text "+ sw_mm_vth0_sky130_fd_pr__pfet_g5v0d10v5 = 1.200e-02 ;  5V Pmos VT\n"

# ----------------------------------------------------------------------
# Statistics
# ----------------------------------------------------------------------
# 2 4 4 4 5 5 7 9: mean 5, squares 32, sigma sqrt(32 / 7) = 2.13809,
# bound 5 + 3 * 2.13809 = 11.41427
test mismatch-statistics-1 {mean, sigma over n - 1 and bound of a positive set} -body {
    mismatch_rounded [natrim::mismatch::statistics {2 4 4 4 5 5 7 9}]
} -result {{mean 5.00000} {sigma 2.13809} {bound 11.41427}}

# -3 -1 -5: mean -3, squares 8, sigma sqrt(8 / 2) = 2, bound 3 + 6 = 9
test mismatch-statistics-2 {the bound takes the size of a negative mean} -body {
    mismatch_rounded [natrim::mismatch::statistics {-3 -1 -5}]
} -result {{mean -3.00000} {sigma 2.00000} {bound 9.00000}}

test mismatch-statistics-3 {one value fails} -body {
    natrim::mismatch::statistics {4.0}
} -returnCodes error -result {mismatch: statistics need two values or more, got 1}

test mismatch-statistics-4 {a value that is not a number fails} -body {
    natrim::mismatch::statistics {1.0 nan 2.0}
} -returnCodes error -result {mismatch: sample value 'nan' is not a number}

test mismatch-stage-1 {two pairs and one sink and mirror group: sqrt(2 * 4 + 1 + 16) = 5} -body {
    natrim::mismatch::stage_sigma 2.0 1.0 4.0
} -result 5.0

test mismatch-rows-1 {current differences are referred through the pair gm} -body {
    set figures [dict create pair_offset 4e-4 pair_gm 1.25e-4 sink_delta -1e-7 mirror_delta 2.5e-8]
    lmap value [lindex [natrim::mismatch::rows [list 1 $figures]] 0] {format %.6g $value}
} -result {1 400 125 -100 -800 25 200}

# offsets -3 -1 -5 (sigma 2), sinks 1 2 3 (sigma 1), mirrors 0 4 8 (sigma 4)
test mismatch-summary-1 {every column and the first stage} -body {
    set summary [natrim::mismatch::summary [mismatch_rows {-3 -1 -5} {1 2 3} {0 4 8}] 3]
    list [mismatch_rounded [dict get $summary pair_offset_uV]] [mismatch_rounded [dict get $summary sink_input_uV]] \
        [mismatch_rounded [dict get $summary mirror_input_uV]] [format %.5f [dict get $summary stage_uV]]
} -result {{{mean -3.00000} {sigma 2.00000} {bound 9.00000}} {{mean 2.00000} {sigma 1.00000} {bound 5.00000}} {{mean 4.00000} {sigma 4.00000} {bound 16.00000}} 5.00000}

test mismatch-summary-2 {29 samples of a 30-sample run fail} -body {
    set values [lrepeat 29 1.0]
    lset values 0 2.0
    natrim::mismatch::summary [mismatch_rows $values $values $values] $natrim::mismatch::count
} -returnCodes error -match glob -result {mismatch: 29 samples of seeds 1, 2, *, 29, the run needs seeds 1 to 30}

test mismatch-summary-3 {a repeated seed fails} -body {
    set rows [mismatch_rows {1 2 3} {1 2 3} {1 2 3}]
    lset rows 2 0 2
    natrim::mismatch::summary $rows 3
} -returnCodes error -result {mismatch: 3 samples of seeds 1, 2, 2, the run needs seeds 1 to 3}

test mismatch-table-1 {tsv holds the seeds, the summary rows and the first stage} -body {
    set rows [mismatch_rows {-3 -1 -5} {1 2 3} {0 4 8}]
    set lines [split [string trim [natrim::mismatch::table_text $rows [natrim::mismatch::summary $rows 3] 3]] \n]
    list [lindex $lines 3] [lindex $lines 6] [lmap line [lrange $lines 7 end] {lindex [split $line \t] 0}] [lindex $lines end]
} -result [list "# tt_mm at 27 C, seeds 1 to 3, one ngspice run a seed" \
    "seed\tpair_offset_uV\tpair_gm_uS\tsink_delta_nA\tsink_input_uV\tmirror_delta_nA\tmirror_input_uV" \
    {1 2 3 mean sigma bound stage_sigma_uV} "stage_sigma_uV\t5\t-\t-\t-\t-\t-"]

# ----------------------------------------------------------------------
# Hand check
# ----------------------------------------------------------------------
# sqrt(2) * 12 mV um / sqrt(80 * 10 um * 2 um) = 0.42426 mV
test mismatch-hand-1 {Pelgrom sigma of the pair} -body {
    format %.5e [natrim::mismatch::hand_sigma 0.012 1.0 [mismatch_pair]]
} -result 4.24264e-04

test mismatch-hand-2 {just inside and just outside 35 %, simulated above the hand value} -body {
    list [mismatch_hand_verdict 1.349] [mismatch_hand_verdict 1.351]
} -result {1 0}

test mismatch-hand-3 {just inside and just outside 35 %, simulated below the hand value} -body {
    list [mismatch_hand_verdict [expr {1.0 / 1.349}]] [mismatch_hand_verdict [expr {1.0 / 1.351}]]
} -result {1 0}

test mismatch-hand-4 {a factor of 2 fails either way} -body {
    list [mismatch_hand_verdict 2.0] [mismatch_hand_verdict 0.5]
} -result {0 0}

test mismatch-hand-5 {the difference is signed by the simulated value} -body {
    set hand 424.264e-6
    lmap ratio {1.2 0.8} {format %.1f [lindex [natrim::mismatch::hand_check [expr {$hand * $ratio}] $hand] 0]}
} -result {20.0 -25.0}

test mismatch-hand-6 {a zero sigma fails} -body {
    natrim::mismatch::hand_check 0.0 424.264e-6
} -returnCodes error -result {mismatch: simulated offset sigma must be a positive number, got '0.0'}

test mismatch-kit-1 {the threshold constant of a device that draws nothing else} -body {
    natrim::mismatch::threshold_constant $mismatch_kit_text $mismatch_global_text pfet
} -result 0.012

test mismatch-kit-2 {a second live draw fails} -body {
    natrim::mismatch::threshold_constant [string map {"* + deltox" "+ deltox"} $mismatch_kit_text] $mismatch_global_text pfet
} -returnCodes error -match glob -result {mismatch: sky130_fd_pr__pfet_g5v0d10v5 draws 2 mismatch terms, expected the threshold term alone: *}

test mismatch-kit-3 {a missing or garbled constant fails} -body {
    list [catch {natrim::mismatch::threshold_constant $mismatch_kit_text "+ sw_mm_vth0_other = 1e-2\n" pfet} message] $message \
        [catch {natrim::mismatch::threshold_constant $mismatch_kit_text [string map {1.200e-02 1.2x} $mismatch_global_text] pfet} message] $message
} -result {1 {mismatch: no sw_mm_vth0_sky130_fd_pr__pfet_g5v0d10v5 in the kit's global models} 1 {mismatch: sw_mm_vth0_sky130_fd_pr__pfet_g5v0d10v5 is '1.2x', expected a positive number}}

test mismatch-kit-4 {a missing subcircuit fails} -body {
    natrim::mismatch::threshold_constant $mismatch_kit_text $mismatch_global_text nfet
} -returnCodes error -result {mismatch: no subcircuit sky130_fd_pr__nfet_g5v0d10v5 in the kit's fet models}

test mismatch-kit-5 {the kit's pair draws its threshold alone, 12 mV um, factor 1} -body {
    format %.4e [natrim::mismatch::kit_hand_sigma [dict create pair [mismatch_pair]]]
} -result 4.2426e-04

test mismatch-kit-6 {the tt_mm section switches mismatch on and includes by whole path} -body {
    set lines [natrim::mismatch::section_lines [file join [natrim::mismatch::kit_folder] sky130.lib.spice] tt_mm]
    list [lindex $lines 0] [llength [lsearch -all -regexp $lines {^\.include "/\S+/continuous/models_fet\.spice"$}]]
} -result {{.param MC_MM_SWITCH=1} 1}

test mismatch-kit-7 {a section the library lacks fails} -body {
    natrim::mismatch::section_lines [file join [natrim::mismatch::kit_folder] sky130.lib.spice] nokit_mm
} -returnCodes error -match glob -result {mismatch: */sky130.lib.spice has no section nokit_mm}

# ----------------------------------------------------------------------
# Netlist and deck
# ----------------------------------------------------------------------
test mismatch-netlist-1 {every finger and unit is an instance of its own} -body {
    set netlist [natrim::mismatch::netlist [mismatch_params] 1.9]
    list [mismatch_instances $netlist xpair_a_] [mismatch_instances $netlist xpair_b_] [mismatch_instances $netlist xsink_a_] \
        [mismatch_instances $netlist xsink_bias_] [mismatch_instances $netlist xbias_degeneration_] \
        [mismatch_instances $netlist xmirror_degeneration_b_] [mismatch_instances $netlist xmirror_diode] \
        [lsearch -inline [split $netlist \n] vmirror_gate*]
} -result {2 2 3 2 24 2 0 {vmirror_gate  mirror_gate 0 1.9}}

test mismatch-netlist-2 {the pair sits on an ideal tail of two pair currents, bulk on the common source} -body {
    set lines [split [natrim::mismatch::netlist [mismatch_params] diode] \n]
    list [lsearch -inline $lines itail*] [lsearch -inline $lines xpair_b_2_1*] [lsearch -inline $lines imirror*]
} -result {{itail  vdd pair_source 1.4e-05} {xpair_b_2_1  pair_drain_b gate_b pair_source pair_source  sky130_fd_pr__pfet_g5v0d10v5  w=10 l=2 nf=1} {imirror  mirror_gate 0 2.592e-06}}

test mismatch-netlist-3 {a parallel degeneration array puts every unit across the same two nodes} -body {
    set netlist [natrim::mismatch::netlist [mismatch_params sink_degeneration {units {high 2} l 10 connection parallel}] 1.9]
    set units [lsearch -all -inline [split $netlist \n] xsink_degeneration_a_*]
    lsort -unique [lmap line $units {lrange $line 1 2}]
} -result {{sink_source_a 0}}

test mismatch-netlist-5 {an array of an unknown connection fails} -body {
    natrim::mismatch::netlist [mismatch_params sink_degeneration {units {high 2} l 10 connection ladder}] 1.9
} -returnCodes error -result {mismatch: sink_degeneration must be a series or a parallel array}

test mismatch-netlist-4 {a mirror of the wrong kind fails} -body {
    natrim::mismatch::netlist [mismatch_params mirror {kind nfet w 10 l 4 fingers 1}] 1.9
} -returnCodes error -result {mismatch: mirror is nfet, expected pfet}

test mismatch-netlist-5 {a mirror gate outside the supply fails} -body {
    natrim::mismatch::netlist [mismatch_params] 3.4
} -returnCodes error -result {mismatch: mirror drive must be diode or a gate voltage inside the supply, got '3.4'}

test mismatch-deck-1 {the models line becomes the section and the seed is set} -body {
    set text [natrim::mismatch::deck_text [natrim::figures::read_text $natrim::mismatch::deck] \
        {{.param MC_MM_SWITCH=1} {.include "/kit/models_fet.spice"}} 17 /run/circuit.spice]
    list [llength [regexp -all -inline -line {^\.lib} $text]] \
        [regexp -all -inline -line {^(?:\.param MC|\.include|\.option).*$} $text]
} -result {0 {{.param MC_MM_SWITCH=1} {.include "/kit/models_fet.spice"} {.option seed=17} {.include "/run/circuit.spice"}}}

test mismatch-deck-2 {a seed of zero fails} -body {
    natrim::mismatch::deck_text [natrim::figures::read_text $natrim::mismatch::deck] {} 0 /run/circuit.spice
} -returnCodes error -result {mismatch: seed must be a positive integer, got '0'}

# ----------------------------------------------------------------------
# Sample figures
# ----------------------------------------------------------------------
test mismatch-samples-1 {every output reads as a sample, seeds from 1} -body {
    set samples [natrim::mismatch::read_samples [list [mismatch_output] [mismatch_output pair_offset -2.5e-04]]]
    list [lindex $samples 0] [lindex $samples 2] [dict get [lindex $samples 3] pair_offset]
} -result {1 2 -0.00025}

test mismatch-samples-2 {a garbled figure in one sample fails the whole run} -body {
    natrim::mismatch::read_samples [list [mismatch_output] [mismatch_output sink_delta nan] [mismatch_output]]
} -returnCodes error -result {mismatch seed 2: figure sink_delta is not a number: 'nan'}

test mismatch-samples-3 {a missing figure in one sample fails the whole run} -body {
    natrim::mismatch::read_samples [list [mismatch_output] [mismatch_output] [mismatch_output pair_offset -]]
} -returnCodes error -result {mismatch seed 3: no figure pair_offset}

test mismatch-samples-4 {a failed measure in one sample fails the whole run} -body {
    natrim::mismatch::read_samples [list "[mismatch_output]\nError: measure  pair_offset  find(AT) : out of interval" [mismatch_output]]
} -returnCodes error -result {mismatch seed 1: ngspice reported: Error: measure  pair_offset  find(AT) : out of interval}

test mismatch-samples-5 {a pair gm of zero fails} -body {
    natrim::mismatch::read_samples [list [mismatch_output pair_gm 0]]
} -returnCodes error -result {mismatch seed 1: pair gm is 0.0 S, expected a positive value}

test mismatch-balance-1 {nominal offset just inside and just outside 1 uV, both signs} -body {
    lmap offset {0.99e-6 -0.99e-6 1.01e-6 -1.01e-6} {
        catch {natrim::mismatch::check_balance [dict create pair_offset $offset sink_delta 0.0 mirror_delta 0.0]}
    }
} -result {0 0 1 1}

test mismatch-balance-2 {nominal current differences just inside and just outside 10 pA} -body {
    lmap {name value} {sink_delta 9.9e-12 mirror_delta -9.9e-12 sink_delta -10.1e-12 mirror_delta 10.1e-12} {
        set figures [dict create pair_offset 0.0 sink_delta 0.0 mirror_delta 0.0]
        catch {natrim::mismatch::check_balance [dict set figures $name $value]}
    }
} -result {0 0 1 1}

test mismatch-params-1 {a missing params file fails and names make sizing} -body {
    set saved $natrim::dda::params_path
    set natrim::dda::params_path [file join $scratch no_params.tcl]
    try {
        natrim::mismatch::main
    } finally {
        set natrim::dda::params_path $saved
    }
} -returnCodes error -match glob -result {*no params file*make sizing*}

# ----------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------
test mismatch-run-1 {two seeds draw two samples at the pair's gm} -body {
    set measured [mismatch_measured]
    set samples [dict get $measured samples]
    set first [lindex $samples 1]
    set second [lindex $samples 3]
    list [llength $samples] [lindex $samples 0] [lindex $samples 2] \
        [expr {[dict get $first pair_offset] != [dict get $second pair_offset]}] \
        [expr {[dict get $first sink_delta] != [dict get $second sink_delta]}] \
        [expr {[dict get $first pair_gm] > 100e-6 && [dict get $first pair_gm] < 200e-6}] \
        [expr {abs([dict get $first pair_offset]) < 5e-3}]
} -result {4 1 2 1 1 1 1}

test mismatch-run-2 {the nominal run is balanced and drives the mirror from its diode} -body {
    set nominal [dict get [mismatch_measured] nominal]
    list [expr {abs([dict get $nominal pair_offset]) < 1e-9}] \
        [expr {[dict get $nominal mirror_gate] > 1.0 && [dict get $nominal mirror_gate] < 3.3}]
} -result {1 1}

test mismatch-run-3 {seed 1 run again draws the same sample} -body {
    set samples [dict get [mismatch_measured] samples]
    set run [file join $scratch mismatch seed1]
    set deck [file join $run mismatch.sp]
    set output [lindex [natrim::figures::simulate_all [list [list $deck [natrim::figures::read_text $deck] \
        -condition again -directory $run]] mismatch] 0]
    set again [natrim::mismatch::sample_figures $output again]
    set first [lindex $samples 1]
    lmap name {pair_offset sink_delta mirror_delta} {expr {[dict get $again $name] == [dict get $first $name]}}
} -result {1 1 1}
