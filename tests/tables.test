# ======================================================================
# tables.test    device table runs, reader and interpolation
# ======================================================================

source [file join $root char devices.tcl]

set tables_cases   [file join $root tests cases]
set tables_small   [file join $tables_cases tables_small.tsv]
set tables_noise   [file join $tables_cases tables_small_noise.tsv]
set tables_scratch [file join $scratch tables]
file mkdir $tables_scratch

# message of each script that must fail, with the scratch folder as SCRATCH
proc tables_errors {args} {
    set messages {}
    foreach script $args {
        if {![catch {uplevel 1 $script} message]} {
            error "no error from {$script}, got '$message'"
        }
        lappend messages [string map [list $::tables_scratch SCRATCH $::tables_cases CASES] $message]
    }
    return $messages
}

# A copy of a case table with one edit, in the scratch folder. Lines are
# counted from 1 as in the file. An edit is delete LINE, swap LINE LINE,
# replace LINE TEXT, or field LINE INDEX TEXT with a 0-based field index.
proc tables_garbled {case name args} {
    set lines [split [string trimright [natrim::figures::read_text $case] \n] \n]
    switch -- [lindex $args 0] {
        delete {
            set lines [lreplace $lines [lindex $args 1]-1 [lindex $args end]-1]
        }
        swap {
            lassign $args edit first second
            set line [lindex $lines $first-1]
            lset lines $first-1 [lindex $lines $second-1]
            lset lines $second-1 $line
        }
        replace {
            lset lines [lindex $args 1]-1 [lindex $args 2]
        }
        field {
            lassign $args edit line index text
            set fields [split [lindex $lines $line-1] \t]
            if {$text eq "-"} {
                set fields [lreplace $fields $index $index]
            } else {
                lset fields $index $text
            }
            lset lines $line-1 [join $fields \t]
        }
    }
    set path [file join $::tables_scratch $name.tsv]
    natrim::figures::write_report $path "[join $lines \n]\n"
    return $path
}

proc tables_pick {result names} {
    lmap name $names {format %.6g [dict get $result $name]}
}

set tables_table [natrim::tables::read $tables_small]
set tables_noise_table [natrim::tables::read $tables_noise]

# ----------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------
test tables-read-1 {the small table reads with its header and complete grid} -body {
    list [dict get $tables_table kind] [dict get $tables_table device] [dict get $tables_table celsius] \
        [dict get $tables_table w] [dict get $tables_table lengths] [dict get $tables_table vsb] \
        [dict get $tables_table vds] [dict get $tables_table vgs] [dict size [dict get $tables_table curves]]
} -result {dc sky130_fd_pr__nfet_g5v0d10v5 27.0 10.0 {1.0 2.0} {0.0 0.5} {0.5 1.0} {0.4 0.6 0.8 1.0} 8}

test tables-read-2 {the small noise table reads with its bias and unequal curves} -body {
    list [dict get $tables_noise_table kind] [dict get $tables_noise_table frequency] \
        [dict get $tables_noise_table vds] [dict get $tables_noise_table lengths] \
        [dict get $tables_noise_table curves 2.0 vgs]
} -result {noise 20000.0 1.0 {1.0 2.0} {0.6 0.8 1.0}}

test tables-bad-1 {missing file, missing header row and different header row} -body {
    tables_errors \
        {natrim::tables::read [file join $tables_scratch nofile.tsv]} \
        {natrim::tables::read [tables_garbled $tables_small no_header delete 6]} \
        {natrim::tables::read [tables_garbled $tables_small only_comments delete 6 38]} \
        {natrim::tables::read [tables_garbled $tables_small swapped_header field 6 5 gds_id]}
} -result {{tables: no table file SCRATCH/nofile.tsv} {tables: SCRATCH/no_header.tsv:6: header row '1 0 0.5 0.4 1e-09 20 1 1e-15 1e-17 0.8 0.05' is neither 'l vsb vds vgs id_w gm_id gds_id cgg_w cgd_w vth vdsat' nor 'l vgs id_w gm_id thermal_w flicker_w'} {tables: SCRATCH/only_comments.tsv:5: no header row, expected 'l vsb vds vgs id_w gm_id gds_id cgg_w cgd_w vth vdsat' or 'l vgs id_w gm_id thermal_w flicker_w'} {tables: SCRATCH/swapped_header.tsv:6: header row 'l vsb vds vgs id_w gds_id gds_id cgg_w cgd_w vth vdsat' is neither 'l vsb vds vgs id_w gm_id gds_id cgg_w cgd_w vth vdsat' nor 'l vgs id_w gm_id thermal_w flicker_w'}}

test tables-bad-2 {missing and garbled header lines} -body {
    tables_errors \
        {natrim::tables::read [tables_garbled $tables_small no_celsius delete 4]} \
        {natrim::tables::read [tables_garbled $tables_small hot_celsius replace 4 "# celsius hot"]} \
        {natrim::tables::read [tables_garbled $tables_small zero_width replace 5 "# w 0"]} \
        {natrim::tables::read [tables_garbled $tables_noise no_frequency delete 6]}
} -result {{tables: SCRATCH/no_celsius.tsv: no '# celsius' header line} {tables: SCRATCH/hot_celsius.tsv: header celsius 'hot' is not a number} {tables: SCRATCH/zero_width.tsv: header w must be positive, got 0.0} {tables: SCRATCH/no_frequency.tsv: no '# frequency' header line}}

test tables-bad-3 {a row with a field too few or too many} -body {
    tables_errors \
        {natrim::tables::read [tables_garbled $tables_small short_row field 12 10 -]} \
        {natrim::tables::read [tables_garbled $tables_small long_row replace 12 "[lindex [split [natrim::figures::read_text $tables_small] \n] 11]\t0.1"]} \
        {natrim::tables::read [tables_garbled $tables_small blank_row replace 12 ""]}
} -result {{tables: SCRATCH/short_row.tsv:12: row has 10 fields, expected 11} {tables: SCRATCH/long_row.tsv:12: row has 12 fields, expected 11} {tables: SCRATCH/blank_row.tsv:12: row has 0 fields, expected 11}}

test tables-bad-4 {nan, inf, an empty field and a garbled number} -body {
    tables_errors \
        {natrim::tables::read [tables_garbled $tables_small nan_field field 13 5 nan]} \
        {natrim::tables::read [tables_garbled $tables_small inf_field field 13 6 inf]} \
        {natrim::tables::read [tables_garbled $tables_small empty_field field 13 7 ""]} \
        {natrim::tables::read [tables_garbled $tables_noise nan_noise field 11 4 nan]} \
        {natrim::tables::read [tables_garbled $tables_small garbled_field field 13 9 0.8x]}
} -result {{tables: SCRATCH/nan_field.tsv:13: gm_id 'nan' is not a number} {tables: SCRATCH/inf_field.tsv:13: gds_id 'inf' is not a number} {tables: SCRATCH/empty_field.tsv:13: cgg_w '' is not a number} {tables: SCRATCH/nan_noise.tsv:11: thermal_w 'nan' is not a number} {tables: SCRATCH/garbled_field.tsv:13: vth '0.8x' is not a number}}

test tables-bad-5 {a negative magnitude and a zero current} -body {
    tables_errors \
        {natrim::tables::read [tables_garbled $tables_small negative_gds field 9 6 -0.2]} \
        {natrim::tables::read [tables_garbled $tables_small negative_cgd field 9 8 -1e-16]} \
        {natrim::tables::read [tables_garbled $tables_small zero_current field 7 4 0]} \
        {natrim::tables::read [tables_garbled $tables_noise zero_flicker field 10 5 0]}
} -result {{tables: SCRATCH/negative_gds.tsv:9: gds_id -0.2 is negative, the table holds magnitudes} {tables: SCRATCH/negative_cgd.tsv:9: cgd_w -1e-16 is negative, the table holds magnitudes} {tables: SCRATCH/zero_current.tsv:7: id_w is zero, it must be positive} {tables: SCRATCH/zero_flicker.tsv:10: flicker_w is zero, it must be positive}}

test tables-bad-6 {an incomplete grid and a curve with other gate voltages} -body {
    tables_errors \
        {natrim::tables::read [tables_garbled $tables_small no_curve delete 35 38]} \
        {natrim::tables::read [tables_garbled $tables_small short_curve delete 38]} \
        {natrim::tables::read [tables_garbled $tables_small other_vgs field 17 3 0.85]}
} -result {{tables: SCRATCH/no_curve.tsv: the grid is not complete, it has no curve l 2.0 vsb 0.5 vds 1.0} {tables: SCRATCH/short_curve.tsv:35: curve l 2.0 vsb 0.5 vds 1.0 has vgs 0.4 0.6 0.8, not the vgs of the first curve} {tables: SCRATCH/other_vgs.tsv:15: curve l 1.0 vsb 0.5 vds 0.5 has vgs 0.4 0.6 0.85 1.0, not the vgs of the first curve}}

test tables-bad-7 {gate voltage and current density must rise strictly along a curve} -body {
    tables_errors \
        {natrim::tables::read [tables_garbled $tables_small falling_vgs swap 8 9]} \
        {natrim::tables::read [tables_garbled $tables_small flat_current field 10 4 1e-07]} \
        {natrim::tables::read [tables_garbled $tables_small falling_current field 10 4 9e-08]} \
        {natrim::tables::read [tables_garbled $tables_noise flat_noise_current field 15 2 5e-09]} \
        {natrim::tables::read [tables_garbled $tables_noise one_point delete 15 16]}
} -result {{tables: SCRATCH/falling_vgs.tsv:9: vgs 0.6 does not rise above 0.8 along its curve (l 1.0 vsb 0.0 vds 0.5)} {tables: SCRATCH/flat_current.tsv:10: id_w 1e-07 does not rise above 1e-07 along its curve (l 1.0 vsb 0.0 vds 0.5)} {tables: SCRATCH/falling_current.tsv:10: id_w 9e-08 does not rise above 1e-07 along its curve (l 1.0 vsb 0.0 vds 0.5)} {tables: SCRATCH/flat_noise_current.tsv:15: id_w 5e-09 does not rise above 5e-09 along its curve (l 2.0)} {tables: SCRATCH/one_point.tsv:14: curve l 2.0 has one point, it needs two or more}}

# ----------------------------------------------------------------------
# Interpolation
# ----------------------------------------------------------------------
# At 2e-8 A/um on the curve l 1, vsb 0, vds 0.5 the point lies log10(2)
# = 0.30103 of the way from 1e-8 to 1e-7, so gm/Id is 16 - 6 * 0.30103
# = 14.1938 and vgs 0.6 + 0.2 * 0.30103 = 0.660206. A linear weight in
# Id/W (1/9) would give 15.3333 and swapped neighbours 11.8062.
test tables-point-1 {one curve, linear in log(Id/W)} -body {
    tables_pick [natrim::tables::point $tables_table 1 0 0.5 2e-8] {l vsb vds vgs id_w gm_id gds_id cgg_w vth}
} -result {1 0 0.5 0.660206 2e-08 14.1938 0.409691 2.30103e-15 0.8}

# At vsb 0.1 and vds 0.6 the vds weights are 0.8 and 0.2. The vsb axis
# is weighted on sqrt(0.8 + vsb), so vsb 0.1 lies (sqrt(0.9) - sqrt(0.8))
# / (sqrt(1.3) - sqrt(0.8)) = 0.220765 of the way to 0.5. The vsb 0.5
# curves run at half the current, so 2e-8 lies log10(4) = 0.60206 along
# their segment, gm/Id 16 - 6 * 0.60206 - 2 = 10.3876 and vgs 0.720412.
# The vds 1.0 curves add 1 to gm/Id. So gm/Id is 0.779235 * 14.3938 +
# 0.220765 * 10.5876 = 13.5535 and vgs 0.779235 * 0.660206 + 0.220765 *
# 0.720412 = 0.673498. A linear vsb weight gives gm/Id 13.6326 and vgs
# 0.672247, and swapped vsb weights give gm/Id 11.4279.
test tables-point-2 {four curves, vsb on the body-effect scale, vds linear} -body {
    tables_pick [natrim::tables::point $tables_table 1 0.1 0.6 2e-8] {vsb vds vgs id_w gm_id vth}
} -result {0.1 0.6 0.673498 2e-08 13.5535 0.818078}

# At one VGS the current of the neighbouring vsb curves is averaged in
# its logarithm, so the result is their weighted geometric mean. The
# vsb 0.5 curve carries half the current of the vsb 0 curve, so a linear
# average would read 1.2 % above it at vsb 0.25.
test tables-point-7 {current at one VGS is averaged across curves in its logarithm} -body {
    set low  [dict get [natrim::tables::at_vgs $tables_table 1 0 0.5 0.66] id_w]
    set high [dict get [natrim::tables::at_vgs $tables_table 1 0.5 0.5 0.66] id_w]
    set mixed [dict get [natrim::tables::at_vgs $tables_table 1 0.25 0.5 0.66] id_w]
    set weight [expr {(sqrt(1.05) - sqrt(0.8)) / (sqrt(1.3) - sqrt(0.8))}]
    format %.6g [expr {$mixed / exp((1.0 - $weight) * log($low) + $weight * log($high))}]
} -result 1

test tables-point-3 {a grid length may be given as an integer or a real} -body {
    list [tables_pick [natrim::tables::point $tables_table 2.0 0 0.5 2e-8] {l gm_id}] \
        [tables_pick [natrim::tables::point $tables_table 2 0 0.5 2e-8] {l gm_id}]
} -result {{2 15.8062} {2 15.8062}}

test tables-point-4 {just inside every edge of the grid} -body {
    list \
        [tables_pick [natrim::tables::point $tables_table 1 0 0.5 1.001e-9] vgs] \
        [tables_pick [natrim::tables::point $tables_table 1 0 0.5 0.999e-6] vgs] \
        [tables_pick [natrim::tables::point $tables_table 1 0.0001 0.5 1e-8] vsb] \
        [tables_pick [natrim::tables::point $tables_table 1 0.4999 0.5 1e-8] vsb] \
        [tables_pick [natrim::tables::point $tables_table 1 0 0.5001 1e-8] vds] \
        [tables_pick [natrim::tables::point $tables_table 1 0 0.9999 1e-8] vds]
} -result {0.400087 0.999913 0.0001 0.4999 0.5001 0.9999}

test tables-point-5 {just outside every edge of the grid} -body {
    tables_errors \
        {natrim::tables::point $tables_table 1 0 0.5 0.999e-9} \
        {natrim::tables::point $tables_table 1 0 0.5 1.001e-6} \
        {natrim::tables::point $tables_table 1 -0.0001 0.5 1e-8} \
        {natrim::tables::point $tables_table 1 0.5001 0.5 1e-8} \
        {natrim::tables::point $tables_table 1 0 0.4999 1e-8} \
        {natrim::tables::point $tables_table 1 0 1.0001 1e-8}
} -result {{tables: id_w 9.99e-10 lies outside the curve l 1.0 vsb 0.0 vds 0.5 of CASES/tables_small.tsv (1e-09 to 1e-06)} {tables: id_w 1.001e-06 lies outside the curve l 1.0 vsb 0.0 vds 0.5 of CASES/tables_small.tsv (1e-09 to 1e-06)} {tables: VSB -0.0001 V lies outside the grid of CASES/tables_small.tsv (0 to 0.5 V)} {tables: VSB 0.5001 V lies outside the grid of CASES/tables_small.tsv (0 to 0.5 V)} {tables: VDS 0.4999 V lies outside the grid of CASES/tables_small.tsv (0.5 to 1 V)} {tables: VDS 1.0001 V lies outside the grid of CASES/tables_small.tsv (0.5 to 1 V)}}

test tables-point-6 {a current inside one neighbouring curve but outside the other fails} -body {
    tables_errors {natrim::tables::point $tables_table 1 0.25 0.5 0.8e-9}
} -result {{tables: id_w 8e-10 lies outside the curve l 1.0 vsb 0.0 vds 0.5 of CASES/tables_small.tsv (1e-09 to 1e-06)}}

test tables-point-7 {a length off the grid, a garbled value and the wrong kind of table fail} -body {
    tables_errors \
        {natrim::tables::point $tables_table 1.5 0 0.5 1e-8} \
        {natrim::tables::point $tables_table 1 0 0.5 nan} \
        {natrim::tables::point $tables_table 1 0 0.5 -1e-8} \
        {natrim::tables::point $tables_noise_table 1 0 1.0 1e-8}
} -result {{tables: L 1.5 um is not a length of CASES/tables_small.tsv (1 2)} {tables: Id/W 'nan' is not a number} {tables: Id/W must be positive, got -1e-08} {tables: CASES/tables_small_noise.tsv is a noise table, not a dc table}}

# At vgs 0.65 the point lies 0.25 of the way from 0.6 to 0.8, so Id/W is
# 1e-8 * 10^0.25 = 1.77828e-8 in its logarithm (3.25e-8 if linear) and
# gm/Id 16 - 6 * 0.25 = 14.5 (11.5 with swapped neighbours).
test tables-vgs-1 {at a gate voltage, Id/W in its logarithm} -body {
    tables_pick [natrim::tables::at_vgs $tables_table 1 0 0.5 0.65] {vgs id_w gm_id cgg_w}
} -result {0.65 1.77828e-08 14.5 2.25e-15}

test tables-vgs-2 {gate voltages just inside and just outside the curve} -body {
    list [tables_pick [natrim::tables::at_vgs $tables_table 1 0 0.5 0.4001] vgs] \
        [tables_pick [natrim::tables::at_vgs $tables_table 1 0 0.5 0.9999] vgs] \
        {*}[tables_errors \
            {natrim::tables::at_vgs $tables_table 1 0 0.5 0.3999} \
            {natrim::tables::at_vgs $tables_table 1 0 0.5 1.0001}]
} -result {0.4001 0.9999 {tables: vgs 0.3999 lies outside the curve l 1.0 vsb 0.0 vds 0.5 of CASES/tables_small.tsv (0.4 to 1)} {tables: vgs 1.0001 lies outside the curve l 1.0 vsb 0.0 vds 0.5 of CASES/tables_small.tsv (0.4 to 1)}}

# At 2e-8 A/um the weight is again 0.30103, so the thermal PSD is
# 4e-13 * (1e-13 / 4e-13)^0.30103 = 2.63525e-13 (3.09691e-13 if linear)
# and the flicker PSD 2.5e-14 * 1.6^0.30103 = 2.87996e-14.
test tables-noise-1 {noise PSDs in log-log, gm/Id linear in log(Id/W)} -body {
    tables_pick [natrim::tables::noise $tables_noise_table 1 2e-8] {l vgs id_w gm_id thermal_w flicker_w}
} -result {1 0.660206 2e-08 14.1938 2.63525e-13 2.87996e-14}

test tables-noise-2 {noise currents just inside and just outside a curve, and wrong calls} -body {
    list [tables_pick [natrim::tables::noise $tables_noise_table 2 5.01e-9] vgs] \
        {*}[tables_errors \
            {natrim::tables::noise $tables_noise_table 2 4.99e-9} \
            {natrim::tables::noise $tables_noise_table 2 5.01e-7} \
            {natrim::tables::noise $tables_noise_table 4 1e-8} \
            {natrim::tables::noise $tables_table 1 1e-8}]
} -result {0.600174 {tables: id_w 4.99e-09 lies outside the noise curve l 2 of CASES/tables_small_noise.tsv (5e-09 to 5e-07)} {tables: id_w 5.01e-07 lies outside the noise curve l 2 of CASES/tables_small_noise.tsv (5e-09 to 5e-07)} {tables: L 4 um is not a length of CASES/tables_small_noise.tsv (1 2)} {tables: CASES/tables_small.tsv is a dc table, not a noise table}}

# Ut at 27 C is 8.617333e-5 * 300.15 = 25.8649 mV. gm/Id at vsb 0 and
# vds 1.0 falls from 21 at l 1 and rises to 25 at l 2, so n is
# 1 / (0.0258649 * 21) = 1.84107 and 1 / (0.0258649 * 25) = 1.54650.
test tables-slope-1 {the slope factor takes the largest gm/Id, first or last on the curve} -body {
    list [format %.5f [natrim::tables::slope_factor $tables_table 1]] \
        [format %.5f [natrim::tables::slope_factor $tables_table 2]]
} -result {1.84107 1.54650}

test tables-slope-2 {the slope factor follows the table's temperature} -body {
    set table [natrim::tables::read [tables_garbled $tables_small hot_table replace 4 "# celsius 125"]]
    format %.5f [natrim::tables::slope_factor $table 1]
} -result 1.38791

test tables-slope-3 {a length off the grid and a noise table fail} -body {
    tables_errors \
        {natrim::tables::slope_factor $tables_table 0.5} \
        {natrim::tables::slope_factor $tables_noise_table 1}
} -result {{tables: L 0.5 um is not a length of CASES/tables_small.tsv (1 2)} {tables: CASES/tables_small_noise.tsv is a noise table, not a dc table}}

# ----------------------------------------------------------------------
# Conditions
# ----------------------------------------------------------------------
set tables_limits [natrim::figures::read_text [file join $root signoff natrim.limits.toml]]

test tables-conditions-1 {the locked corners with their passive corners, typical when absent} -body {
    lmap {name corner} [natrim::figures::locked_corners $tables_limits devices] {
        list $name [dict get $corner res] [dict get $corner cap]
    }
} -result {{tt typ typ} {ss high high} {ff low low} {ss_cold high high} {ss_hot high high} {ff_cold low low} {ff_hot low low}}

test tables-conditions-2 {a passive corner that is not typ, high or low fails} -body {
    natrim::figures::locked_corners "\[\[corner\]\]\nname = \"tt\"\nprocess = \"tt\"\nvdd = 3.3\ntemp = 27\nres = \"mid\"\n" devices
} -returnCodes error -result {devices: corner tt has res 'mid', expected typ, high or low}

test tables-conditions-3 {the seven locked corners, then tt cold and hot} -body {
    set conditions [natrim::devices::conditions [natrim::figures::locked_corners $tables_limits devices]]
    list [dict keys $conditions] [dict get $conditions ss_cold] [dict get $conditions tt_cold] [dict get $conditions tt_hot]
} -result {{tt ss ff ss_cold ss_hot ff_cold ff_hot tt_cold tt_hot} {process ss celsius -40.0 res high cap high} {process tt celsius -40.0 res typ cap typ} {process tt celsius 125.0 res typ cap typ}}

test tables-conditions-4 {a locked tt_cold is kept as locked} -body {
    dict get [natrim::devices::conditions {tt_cold {process tt supply 3.3 celsius -30.0 res typ cap typ}}] tt_cold
} -result {process tt celsius -30.0 res typ cap typ}

# ----------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------
set tables_deck [natrim::figures::read_text [file join $root char devices.sp]]
set tables_grid {lengths {1 2} vsb {0 0.5} vds {0.5 1.0} gate {0.2 3.3 0.02} noise_gate {0.2 3.3 0.04}}

test tables-deck-1 {a PFET deck at ss_cold with its own grid} -body {
    set text [natrim::devices::run_deck $tables_deck pfet ss -40 $tables_grid /probe/lengths.spice]
    list [regexp -line {^\.lib .*sky130\.lib\.spice" ss$} $text] \
        [regexp -inline -line {^\.temp.*$} $text] \
        [regexp -line {^\.include "/probe/lengths\.spice"$} $text] \
        [regexp -inline -line {^set kind.*$} $text] \
        [regexp -inline -line {^let polarity.*$} $text] \
        [regexp -inline -line {^compose lengths.*$} $text] \
        [regexp -inline -line {^compose noise_gate.*$} $text]
} -result {1 {{.temp -40}} 1 {{set kind     = pfet}} {{let polarity = -1}} {{compose lengths    values 1 2}} {{compose noise_gate values 0.2 3.3 0.04}}}

test tables-deck-2 {negative compose values are bracketed} -body {
    natrim::figures::list_line {27 -40 0.5}
} -result {27 (-40) 0.5}

test tables-deck-3 {one finger per length with its drain sense} -body {
    natrim::devices::lengths_netlist nfet {0.5 8}
} -result {* one finger per length, written by devices.tcl
xm1      d1  g  s  b  sky130_fd_pr__nfet_g5v0d10v5  w=10 l=0.5 nf=1
vsense1  d   d1  0
hsense1  out1  0  vsense1  1
xm2      d2  g  s  b  sky130_fd_pr__nfet_g5v0d10v5  w=10 l=8 nf=1
vsense2  d   d2  0
hsense2  out2  0  vsense2  1
}

test tables-deck-4 {a deck without its temperature line, a one-value list and a bad kind fail} -body {
    tables_errors \
        {natrim::devices::run_deck [regsub -line {^\.temp.*$} $tables_deck {}] nfet tt 27 $tables_grid /probe/lengths.spice} \
        {natrim::devices::run_deck $tables_deck nfet tt 27 [dict replace $tables_grid lengths 2] /probe/lengths.spice} \
        {natrim::devices::run_deck $tables_deck nmos tt 27 $tables_grid /probe/lengths.spice} \
        {natrim::devices::run_deck $tables_deck nfet tt 27 [dict replace $tables_grid lengths {0.4 1}] /probe/lengths.spice} \
        {natrim::devices::run_deck $tables_deck nfet tt 27 [dict replace $tables_grid gate {3.3 0.2 0.02}] /probe/lengths.spice}
} -result {{devices: deck has 0 temperature lines, expected one} {devices: grid lengths has 1 values, the deck needs two or more} {devices: device kind must be nfet or pfet, got 'nmos'} {devices: L 0.4 um lies outside the thick-oxide bins (0.5 to 20 um)} {devices: grid gate must rise from start to stop by a positive step, got '3.3 0.2 0.02'}}

test tables-deck-5 {gate voltages as the deck counts them} -body {
    set dc [natrim::devices::gate_values {0.2 3.3 0.02}]
    set noise [natrim::devices::gate_values {0.2 3.3 0.04}]
    list [llength $dc] [format %.4f [lindex $dc end]] [llength $noise] [format %.4f [lindex $noise end]]
} -result {156 3.3000 78 3.2800}

# ----------------------------------------------------------------------
# Raw data and table rows
# ----------------------------------------------------------------------
proc tables_data {name text} {
    set path [file join $::tables_scratch $name.txt]
    natrim::figures::write_report $path $text
    return $path
}

set tables_pfet m.xm1.msky130_fd_pr__pfet_g5v0d10v5
set tables_dc_text " v-sweep @$tables_pfet\[id\] @$tables_pfet\[gm\] @$tables_pfet\[gds\] @$tables_pfet\[cgg\] @$tables_pfet\[cgd\] @$tables_pfet\[vth\] @$tables_pfet\[vdsat\]
-2.00000000e-01  1.0e-10  2.5e-09  1.0e-10  2.0e-14 -3.0e-17  1.0e+00  4.0e-02
-2.20000000e-01  2.0e-10  5.0e-09  2.0e-10  2.1e-14 -4.0e-17  1.0e+00  4.1e-02
"
set tables_dc_grid {lengths {2} vsb {0 0.5} vds {0.5 1} gate {0.2 0.22 0.02} noise_gate {0.2 0.24 0.02}}

test tables-rows-1 {dc rows per W, gm/Id and gds/Id per current, cgd as its magnitude} -body {
    set path [tables_data dc $tables_dc_text]
    natrim::devices::dc_rows [natrim::devices::read_data $path] $path pfet $tables_dc_grid 0.5 1
} -result {{2 0.5 1 0.2 1e-11 25 1 2e-15 3e-18 1 0.04} {2 0.5 1 0.22 2e-11 25 1 2.1e-15 4e-18 1 0.041}}

test tables-rows-2 {garbled raw data fails} -body {
    tables_errors \
        {natrim::devices::read_data [file join $tables_scratch nofile.txt]} \
        {natrim::devices::read_data [tables_data nan [string map {2.5e-09 nan} $tables_dc_text]]} \
        {natrim::devices::read_data [tables_data short [string map {" 4.1e-02" ""} $tables_dc_text]]} \
        {natrim::devices::read_data [tables_data nameless [join [lrange [split $tables_dc_text \n] 1 end] \n]]} \
        {natrim::devices::read_data [tables_data empty [lindex [split $tables_dc_text \n] 0]]}
} -result {{devices: ngspice wrote no SCRATCH/nofile.txt} {devices: SCRATCH/nan.txt:2: @m.xm1.msky130_fd_pr__pfet_g5v0d10v5[gm] 'nan' is not a number} {devices: SCRATCH/short.txt:3: 7 values, expected 8} {devices: SCRATCH/nameless.txt has no row of vector names} {devices: SCRATCH/empty.txt holds no data}}

test tables-rows-3 {a negative current, a missing vector and a wrong sweep fail} -body {
    tables_errors \
        {natrim::devices::dc_rows [natrim::devices::read_data [set path [tables_data negative [string map {" 2.0e-10 " " -2.0e-10 "} $tables_dc_text]]]] $path pfet $tables_dc_grid 0.5 1} \
        {natrim::devices::dc_rows [natrim::devices::read_data [set path [tables_data nfet_data $tables_dc_text]]] $path nfet $tables_dc_grid 0.5 1} \
        {natrim::devices::dc_rows [natrim::devices::read_data [set path [tables_data no_vth [string map {vth vt} $tables_dc_text]]]] $path pfet $tables_dc_grid 0.5 1}
} -result {{devices: SCRATCH/negative.txt has id -2e-10 A at L 2 um, VSB 0.5 V, VDS 1 V, VGS 0.22 V, expected a positive current} {devices: SCRATCH/nfet_data.txt swept the gate to -0.2 V where 0.2 V was due} {devices: SCRATCH/no_vth.txt has no vector @m.xm1.msky130_fd_pr__pfet_g5v0d10v5[vth]}}

# The first two points lie on either side of the 1e-12 A/um floor at
# W 10 um. The third has Id 20 nA, gm 0.4 uS, total noise 5e-13 and 1/f noise 3e-13
# A/rtHz, so the thermal PSD is 1.6e-25 / 1.6e-13 * 10 = 1e-11 V^2 um/Hz
# and the flicker PSD 9e-26 / 1.6e-13 * 10 = 5.625e-12.
set tables_noise_text " frequency noise_vgs noise_id noise_gm onoise.$tables_pfet.1overf onoise.$tables_pfet onoise_spectrum
 2.0e+04  2.0e-01  0.99e-11  2.0e-10  1.0e-18  2.0e-18  2.0e-18
 2.0e+04  2.2e-01  1.01e-11  2.0e-10  1.0e-18  2.0e-18  2.0e-18
 2.0e+04  2.4e-01  2.0e-08   4.0e-07  3.0e-13  5.0e-13  5.0e-13
"

test tables-rows-4 {noise rows start at the current floor, thermal from the difference of squares} -body {
    set path [tables_data noise $tables_noise_text]
    natrim::devices::noise_rows [natrim::devices::read_data $path] $path pfet $tables_dc_grid 2 1
} -result {{2 0.22 1.01e-12 19.802 7.5e-16 2.5e-16} {2 0.24 2e-09 20 1e-11 5.625e-12}}

test tables-rows-5 {noise of another device, 1/f above the total and a wrong frequency fail} -body {
    tables_errors \
        {natrim::devices::noise_rows [natrim::devices::read_data [set path [tables_data heard [string map {"5.0e-13  5.0e-13" "5.0e-13  5.1e-13"} $tables_noise_text]]]] $path pfet $tables_dc_grid 2 1} \
        {natrim::devices::noise_rows [natrim::devices::read_data [set path [tables_data above [string map {"3.0e-13  5.0e-13  5.0e-13" "6.0e-13  5.0e-13  5.0e-13"} $tables_noise_text]]]] $path pfet $tables_dc_grid 2 1} \
        {natrim::devices::noise_rows [natrim::devices::read_data [set path [tables_data hertz [string map {" 2.0e+04  2.4e-01" " 1.0e+04  2.4e-01"} $tables_noise_text]]]] $path pfet $tables_dc_grid 2 1}
} -result {{devices: SCRATCH/heard.txt has output noise 5.1e-13 against the device's own 5e-13 at L 2 um, VGS 0.24 V} {devices: SCRATCH/above.txt has total noise 5e-13 and 1/f noise 6e-13 at L 2 um, VGS 0.24 V} {devices: SCRATCH/hertz.txt has a point at 10000 Hz, VGS 0.24 V where 20000 Hz, VGS 0.24 V was due}}

# ----------------------------------------------------------------------
# Run checks
# ----------------------------------------------------------------------
proc tables_printed {grid changes} {
    set lines {"noise_vsb = 0" "noise_vds = 1" "Doing analysis at TEMP = -40.000000 and TNOM = 27.000000"}
    set number 0
    foreach length [dict get $grid lengths] {
        incr number
        lappend lines "length$number = $length" "noise${number}_points = 3"
    }
    foreach row {0 1} vsb [dict get $grid vsb] {
        foreach column {0 1} vds [dict get $grid vds] {
            lappend lines "dc${row}_${column}_vsb = $vsb" "dc${row}_${column}_vds = $vds"
        }
    }
    return [string map $changes [join $lines \n]]
}

test tables-run-1 {the printed grid and temperature match the run} -body {
    natrim::devices::check_run [tables_printed $tables_dc_grid {}] $tables_dc_grid -40 devices
} -result {}

test tables-run-2 {another length, bias or temperature, or none, fails} -body {
    tables_errors \
        {natrim::devices::check_run [tables_printed $tables_dc_grid {"length1 = 2" "length1 = 4"}] $tables_dc_grid -40 devices} \
        {natrim::devices::check_run [tables_printed $tables_dc_grid {"dc1_1_vds = 1" "dc1_1_vds = 0.5"}] $tables_dc_grid -40 devices} \
        {natrim::devices::check_run [tables_printed $tables_dc_grid {"noise_vds = 1" ""}] $tables_dc_grid -40 devices} \
        {natrim::devices::check_run [tables_printed $tables_dc_grid {}] $tables_dc_grid 27 devices} \
        {natrim::devices::check_run [tables_printed $tables_dc_grid {"Doing analysis" "Done"}] $tables_dc_grid -40 devices} \
        {natrim::devices::check_run "Error: no such vector noise_id\n[tables_printed $tables_dc_grid {}]" $tables_dc_grid -40 devices}
} -result {{devices: deck ran length1 = 4.0, not 2} {devices: deck ran dc1_1_vds = 0.5, not 1} {devices: no figure noise_vds} {devices: an analysis ran at -40.000000 C, not 27 C} {devices: ngspice printed no analysis temperature} {devices: ngspice reported: Error: no such vector noise_id}}

# ----------------------------------------------------------------------
# Real deck against direct simulation
# ----------------------------------------------------------------------
# The cut-down run and the direct deck take a few seconds, so they run
# once and every test reads the cached result or the cached error.
proc tables_measured {} {
    global tables_run tables_grid tables_scratch tables_cases
    if {![info exists tables_run]} {
        set code [catch {
            set folder [file join $tables_scratch run]
            set written [natrim::devices::characterise [file join $folder runs] $folder \
                {tt {process tt celsius 27.0}} pfet $tables_grid]
            set output [natrim::figures::simulate [file join $folder direct direct.sp] \
                [natrim::figures::read_text [file join $tables_cases tables_direct.sp]] tables]
            set figures [natrim::figures::require [natrim::figures::parse $output tables] \
                {small_id small_gm_id large_id large_gm_id copy_id gate_noise} tables]
            dict create written $written figures $figures \
                table [natrim::tables::read [file join $folder pfet_tt.tsv]] \
                noise [natrim::tables::read [file join $folder pfet_tt_noise.tsv]]
        } result]
        set tables_run [list $code $result]
    }
    lassign $tables_run code result
    if {$code} {
        error $result
    }
    return $result
}

test tables-direct-1 {the cut-down run writes both PFET tables at tt} -body {
    lmap path [dict get [tables_measured] written] {file tail $path}
} -result {pfet_tt.tsv pfet_tt_noise.tsv}

test tables-direct-2 {the direct devices run at their set currents} -body {
    set figures [dict get [tables_measured] figures]
    lmap name {small_id large_id copy_id} current {0.7e-6 7e-6 7e-6} {
        expr {abs([dict get $figures $name] / $current - 1.0) < 1e-3}
    }
} -result {1 1 1}

test tables-direct-3 {gm/Id of a 10/2 PFET at 0.7 uA within 3 % of a direct operating point} -body {
    set measured [tables_measured]
    set table [dict get [natrim::tables::point [dict get $measured table] 2 0 1.0 0.07e-6] gm_id]
    set direct [dict get $measured figures small_gm_id]
    if {[natrim::figures::within $table $direct 3.0 tables gm/Id]} {
        set verdict within
    } else {
        set verdict [format "table %.3f, direct %.3f S/A" $table $direct]
    }
} -result within

# The direct run puts one 800/2 device at 7 uA. Earlier hand figures were
# 19.4 S/A and 11.6 nV/rtHz, and they are printed beside the simulated
# ones without being a limit.
test tables-direct-4 {gate-referred noise of an 800/2 PFET at 7 uA within 10 % of a direct noise run} -body {
    set measured [tables_measured]
    set density [expr {7e-6 / 800}]
    set noise [natrim::tables::noise [dict get $measured noise] 2 $density]
    set table [expr {([dict get $noise thermal_w] + [dict get $noise flicker_w]) / 800}]
    set direct [expr {[dict get $measured figures gate_noise] ** 2}]
    set gm_id [dict get [natrim::tables::point [dict get $measured table] 2 0 1.0 $density] gm_id]
    puts [format "tables: PFET 800/2 at 7 uA, gm/Id %.2f S/A in the table, %.2f direct (19.4 earlier),\
        %.2f nV/rtHz in the table, %.2f direct (11.6 earlier)" $gm_id \
        [dict get $measured figures large_gm_id] [expr {1e9 * sqrt($table)}] [expr {1e9 * sqrt($direct)}]]
    if {[natrim::figures::within $table $direct 10.0 tables "noise PSD"]} {
        set verdict within
    } else {
        set verdict [format "table %.3g, direct %.3g V^2/Hz" $table $direct]
    }
} -result within
