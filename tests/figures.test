# ======================================================================
# figures.test    ngspice figure lines and relative comparison
# ======================================================================

source [file join $root char figures.tcl]

# message of each script that must fail, in order
proc figure_errors {args} {
    set messages {}
    foreach script $args {
        if {![catch {uplevel 1 $script} message]} {
            error "no error from {$script}, got '$message'"
        }
        lappend messages $message
    }
    return $messages
}

# ----------------------------------------------------------------------
# Figure lines
# ----------------------------------------------------------------------
test figures-parse-1 {figure lines read as numbers, other lines are skipped} -body {
    list \
        [natrim::figures::parse "Circuit: probe\nNo. of Data Rows : 1\nnmos_ron = 322.931\nnmos_leff = 3.46986E-07\n" switch_ron] \
        [natrim::figures::parse "Circuit: probe\nNo. of Data Rows : 1\nresistance_27 = 68467.7\nresistance_m40 = 6.82151E+04\n" res_array] \
        [natrim::figures::parse "Circuit: natrim mim array\nNo. of Data Rows : 1\nc_a = 2.22183E-13\nmim_dw = 1.5E-07\n" mim_cap]
} -result {{nmos_ron 322.931 nmos_leff 3.46986e-7} {resistance_27 68467.7 resistance_m40 68215.1} {c_a 2.22183e-13 mim_dw 1.5e-7}}

test figures-parse-2 {meas lines with a padded equals sign read as numbers} -body {
    natrim::figures::parse "No. of Data Rows : 3301\ninv_threshold       =  1.516910e+00\nnmos_vth = 0.838431\n" logic_threshold
} -result {inv_threshold 1.51691 nmos_vth 0.838431}

test figures-bad-1 {garbled number} -body {
    figure_errors \
        {natrim::figures::parse "ron_tt = abc" switch_ron} \
        {natrim::figures::parse "resistance_27 = 68k4" res_array} \
        {natrim::figures::parse "c_b = 4.4x7E-13" mim_cap} \
        {natrim::figures::parse "nand_threshold = 1.5x" logic_threshold}
} -result {{switch_ron: figure ron_tt is not a number: 'abc'} {res_array: figure resistance_27 is not a number: '68k4'} {mim_cap: figure c_b is not a number: '4.4x7E-13'} {logic_threshold: figure nand_threshold is not a number: '1.5x'}}

test figures-bad-2 {NaN from ngspice} -body {
    figure_errors \
        {natrim::figures::parse "pmos_ron = nan" switch_ron} \
        {natrim::figures::parse "resistance_125 = nan" res_array} \
        {natrim::figures::parse "c_a = nan" mim_cap} \
        {natrim::figures::parse "pmos_vth = nan" logic_threshold}
} -result {{switch_ron: figure pmos_ron is not a number: 'nan'} {res_array: figure resistance_125 is not a number: 'nan'} {mim_cap: figure c_a is not a number: 'nan'} {logic_threshold: figure pmos_vth is not a number: 'nan'}}

test figures-bad-3 {figure without a value} -body {
    figure_errors \
        {natrim::figures::parse "nmos_u0 =" switch_ron} \
        {natrim::figures::parse "c_a =" mim_cap}
} -result {{switch_ron: figure nmos_u0 is not a number: ''} {mim_cap: figure c_a is not a number: ''}}

test figures-bad-4 {missing figure line} -body {
    figure_errors \
        {natrim::figures::require [natrim::figures::parse "nmos_ron = 322.9" switch_ron] {nmos_ron pmos_ron} switch_ron} \
        {natrim::figures::require [natrim::figures::parse "c_a = 2.2e-13" mim_cap] {c_a c_b} mim_cap}
} -result {{switch_ron: no figure pmos_ron} {mim_cap: no figure c_b}}

test figures-bad-5 {ngspice error line} -body {
    figure_errors \
        {natrim::figures::parse "Error: no such device or model name xn1:nhv_model.20\nnmos_ron = 322.9" switch_ron} \
        {natrim::figures::parse "Error: unknown subckt: xarray na nb 0 natrim_resistor_array_ex\nresistance_27 = 1" res_array} \
        {natrim::figures::parse "Error: &c_b: no such variable.\nc_a = 2.2e-13" mim_cap}
} -result {{switch_ron: ngspice reported: Error: no such device or model name xn1:nhv_model.20} {res_array: ngspice reported: Error: unknown subckt: xarray na nb 0 natrim_resistor_array_ex} {mim_cap: ngspice reported: Error: &c_b: no such variable.}}

test figures-bad-6 {ngspice error after other text on a line} -body {
    natrim::figures::parse " Reference value :  0.00000e+00Error: no such vector\nnmos_ron = 322.9" switch_ron
} -returnCodes error -result {switch_ron: ngspice reported: Reference value :  0.00000e+00Error: no such vector}

test figures-bad-7 {a failed measurement fails the run} -body {
    natrim::figures::parse "inv_threshold = 1.5\n meas dc nor_threshold find v(in) when nor_gap=0 failed!" logic_threshold
} -returnCodes error -result {logic_threshold: ngspice reported: meas dc nor_threshold find v(in) when nor_gap=0 failed!}

test figures-bad-8 {figure printed twice} -body {
    figure_errors \
        {natrim::figures::parse "nmos_ron = 322.9\nnmos_ron = 322.9" switch_ron} \
        {natrim::figures::parse "resistance_27 = 1\nresistance_27 = 1" res_array} \
        {natrim::figures::parse "c_a = 2.2e-13\nc_a = 2.2e-13" mim_cap} \
        {natrim::figures::parse "inv_threshold = 1.5\ninv_threshold = 1.5" logic_threshold}
} -result {{switch_ron: figure nmos_ron is printed twice} {res_array: figure resistance_27 is printed twice} {mim_cap: figure c_a is printed twice} {logic_threshold: figure inv_threshold is printed twice}}

# ----------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------
test figures-compare-1 {a zero value is not compared} -body {
    figure_errors \
        {natrim::figures::difference 0 328.2 switch_ron Ron} \
        {natrim::figures::difference 0 68181.2 res_array resistance} \
        {natrim::figures::difference 0 2.1218e-13 mim_cap capacitance simulated}
} -result {{switch_ron: simulated Ron must be a positive number, got '0'} {res_array: simulated resistance must be a positive number, got '0'} {mim_cap: simulated capacitance must be a positive number, got '0'}}

test figures-limit-1 {hand just over the limit above simulated fails} -body {
    list \
        [natrim::figures::within 100.0 130.1 30.0 switch_ron Ron] \
        [natrim::figures::within 1000.0 1100.1 10.0 res_array resistance] \
        [natrim::figures::within 100e-15 110.1e-15 10.0 mim_cap capacitance]
} -result {0 0 0}

test figures-limit-2 {hand just under the limit above simulated passes} -body {
    list \
        [natrim::figures::within 100.0 129.9 30.0 switch_ron Ron] \
        [natrim::figures::within 1000.0 1099.9 10.0 res_array resistance] \
        [natrim::figures::within 100e-15 109.9e-15 10.0 mim_cap capacitance]
} -result {1 1 1}

test figures-limit-3 {simulated just over the limit above hand fails} -body {
    list \
        [natrim::figures::within 130.1 100.0 30.0 switch_ron Ron] \
        [natrim::figures::within 1100.1 1000.0 10.0 res_array resistance] \
        [natrim::figures::within 110.1e-15 100e-15 10.0 mim_cap capacitance]
} -result {0 0 0}

test figures-limit-4 {simulated just under the limit above hand passes} -body {
    list \
        [natrim::figures::within 129.9 100.0 30.0 switch_ron Ron] \
        [natrim::figures::within 1099.9 1000.0 10.0 res_array resistance] \
        [natrim::figures::within 109.9e-15 100e-15 10.0 mim_cap capacitance]
} -result {1 1 1}

test figures-limit-5 {both orders give the same size, positive when the hand value is higher} -body {
    list \
        [natrim::figures::difference 100.0 125.0 switch_ron Ron] \
        [natrim::figures::difference 125.0 100.0 switch_ron Ron] \
        [natrim::figures::difference 1000.0 1250.0 res_array resistance] \
        [natrim::figures::difference 1250.0 1000.0 res_array resistance]
} -result {25.0 -25.0 25.0 -25.0}

test figures-limit-6 {both orders give the same size, positive when the simulated value is higher} -body {
    list \
        [natrim::figures::difference 125e-15 100e-15 mim_cap capacitance simulated] \
        [natrim::figures::difference 100e-15 125e-15 mim_cap capacitance simulated]
} -result {25.0 -25.0}

test figures-extract-1 {a cell that signoff does not list fails the extraction} -body {
    natrim::figures::extract $root signoff/natrim.toml natrim_no_such_cell probe
} -returnCodes error -match glob -result {probe: signoff extract failed on natrim_no_such_cell*}

# ----------------------------------------------------------------------
# Deck runs side by side
# ----------------------------------------------------------------------
proc echo_deck {value} {
    return "probe\nv1 1 0 1\nr1 1 0 1k\n.control\nop\necho value = $value\n.endc\n.end\n"
}

test figures-simulate-1 {every run's output comes back in the order of the runs} -body {
    set folder [file join $scratch figures_simulate]
    set outputs [natrim::figures::simulate_all [list \
        [list [file join $folder a a.sp] [echo_deck 2] -condition a] \
        [list [file join $folder b b.sp] [echo_deck 1] -condition b]] probe]
    lmap output $outputs {dict get [natrim::figures::parse $output probe] value}
} -result {2.0 1.0}

test figures-simulate-2 {a failed run is named by its condition} -body {
    set folder [file join $scratch figures_simulate]
    natrim::figures::simulate_all [list \
        [list [file join $folder good good.sp] [echo_deck 1] -condition good] \
        [list [file join $folder bad bad.sp] "probe\n.include \"/no/such/file.spice\"\n.end\n" -condition bad]] probe
} -returnCodes error -match glob -result "probe: ngspice failed on bad\n*"

test figures-simulate-3 {an unknown option fails} -body {
    natrim::figures::simulate [file join $scratch figures_simulate c.sp] [echo_deck 1] probe -corner tt
} -returnCodes error -result {probe: unknown simulate option '-corner'}

test figures-simulate-4 {a run starts in its given folder} -body {
    set folder [file join $scratch figures_simulate here]
    file mkdir $folder
    natrim::figures::simulate [file join $folder d.sp] \
        "probe\nv1 1 0 1\nr1 1 0 1k\n.control\nop\nshell pwd > where.txt\n.endc\n.end\n" probe -directory $folder
    file exists [file join $folder where.txt]
} -result 1
