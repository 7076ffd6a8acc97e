# ======================================================================
# sizing.tcl    DDA sizes, bias and corner predictions
# ======================================================================

namespace eval natrim::dda {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable tables_folder [file join $root build char]
    variable params_path   [file join $root build dda params.tcl]
    variable report_path   [file join $root build dda sizing.rst]
    variable committed_report [file join $root blocks dda sizing.rst]
    variable limits_path   [file join $root signoff natrim.limits.toml]
    variable script        blocks/dda/sizing.tcl

    # physical constants
    variable boltzmann 1.380649e-23
    variable charge    1.602176634e-19

    # load of the loop bench; inputs and output rest at half the supply,
    # as a bridge from the same supply holds them
    variable load 20e-12

    # budgets at tt and 27 C, currents in A
    variable budget {
        pair_current     7e-6
        cascode_current  2.5e-6
        quiescent        9e-6
        follower_current 1e-6
        reference_leg    0.2e-6
        ugf              1.8e6
        sink_gm_id       8.0
        sink_drop        0.3
        sink_strings     4
        mirror_drop      0.10
        mirror_margin    0.05
        fold_margin      0.30
        tail_gm_id       16.0
        floating_margin  0.05
        rz_zero          0.8
        flatness         5.0
        input_headroom   0.3
        switch_limit     1000.0
        total_tt         47.5e-6
    }

    # finger width of the device tables; every finger lies in the kit's
    # W bin of 7 to 15 um, so that the tables hold for it
    variable table_width 10.0
    variable finger_range {7.0 14.9}

    # drain diffusion: 0.44 um strips shared by two fingers, junction
    # capacitance per um2 at tt and an average reverse-bias factor
    variable junction {nfet 1.35e-15 pfet 0.7408e-15 strip 0.44 bias_factor 0.7}

    # MIM unit, um, and the kit's area capacitance and growth by passive corner
    variable mim_unit {20 20}
    variable mim {typ {ca 2.0e-15 dw 0.15} high {ca 2.23e-15 dw 0.245} low {ca 1.78e-15 dw 0.055}}
}

source [file join $natrim::dda::root char figures.tcl]
source [file join $natrim::dda::root char tables.tcl]
source [file join $natrim::dda::root char devices.tcl]
source [file join $natrim::dda::root char res_array.tcl]
source [file join $natrim::dda::root char switch_ron.tcl]

# ----------------------------------------------------------------------
# Conditions and limits
# ----------------------------------------------------------------------
# The seven locked corners by name, each with process, celsius, res and
# cap, as the device tables were made for them.
proc natrim::dda::conditions {} {
    variable limits_path
    variable corner_cache
    if {![info exists corner_cache]} {
        set corner_cache [natrim::figures::locked_corners [natrim::figures::read_text $limits_path "limits file" sizing] sizing]
    }
    return [dict map {name corner} $corner_cache {dict remove $corner supply}]
}

# the locked corners, then tt at -40 and 125 C for the bias check
proc natrim::dda::all_conditions {} {
    return [natrim::devices::conditions [conditions]]
}

# min and max of every [[spec]] row of the limits file, by row name
proc natrim::dda::spec_limits {text} {
    set rows [dict create]
    foreach row [natrim::figures::array_tables $text spec spec sizing] {
        set rows [spec_row $rows $row]
    }
    if {[dict size $rows] == 0} {
        error "sizing: no spec row in the limits file"
    }
    return $rows
}

proc natrim::dda::spec_row {rows row} {
    if {![dict exists $row name]} {
        error "sizing: a spec row has no name: $row"
    }
    set name [dict get $row name]
    set limits [dict create]
    foreach key {min max} {
        if {[dict exists $row $key]} {
            set value [dict get $row $key]
            if {![natrim::figures::is_number $value]} {
                error "sizing: spec row $name has $key '$value', expected a number"
            }
            dict set limits $key [expr {double($value)}]
        }
    }
    if {[dict size $limits] == 0} {
        error "sizing: spec row $name has neither min nor max"
    }
    dict set rows $name $limits
    return $rows
}

# ----------------------------------------------------------------------
# Device tables
# ----------------------------------------------------------------------
# The dc table of a kind at a condition, or with suffix _noise its noise
# table, each read once
proc natrim::dda::table {kind condition {suffix {}}} {
    variable tables_folder
    variable loaded
    set name ${kind}_$condition$suffix
    if {![info exists loaded($name)]} {
        set path [file join $tables_folder $name.tsv]
        if {![file exists $path]} {
            error "sizing: no device table $path, run make char"
        }
        set loaded($name) [natrim::tables::read $path]
    }
    return $loaded($name)
}

proc natrim::dda::noise_table {kind condition} {
    return [table $kind $condition _noise]
}

# Fingers drawn in series under one gate read as one longer device.
proc natrim::dda::table_length {device} {
    set series [expr {[dict exists $device series] ? [dict get $device series] : 1}]
    return [expr {[dict get $device l] * $series}]
}

proc natrim::dda::width {device} {
    return [expr {[dict get $device w] * [dict get $device fingers]}]
}

# Operating point of a device at a current, from the table of its kind.
# A device squeezed below the table's least VDS of 50 mV is read there, so
# that a corner in trouble still prints; its saturation margin is taken
# from the true VDS and shows the fault.
proc natrim::dda::op {condition device current vsb vds} {
    set vds [expr {max($vds, 0.05)}]
    set kind [dict get $device kind]
    if {!($current > 0.0)} {
        error "sizing: [dict get $device kind] of L [dict get $device l] um asked at a current of $current A"
    }
    set total [width $device]
    set point [natrim::tables::point [table $kind $condition] [table_length $device] $vsb $vds \
        [expr {$current / $total}]]
    return [dict merge $point [dict create current $current \
        gm   [expr {[dict get $point gm_id] * $current}] \
        gds  [expr {[dict get $point gds_id] * $current}] \
        cgg  [expr {[dict get $point cgg_w] * $total}] \
        cgd  [expr {[dict get $point cgd_w] * $total}]]]
}

# current of a device at a gate voltage
proc natrim::dda::current_at {condition device vgs vsb vds} {
    set vds [expr {max($vds, 0.05)}]
    set point [natrim::tables::at_vgs [table [dict get $device kind] $condition] \
        [table_length $device] $vsb $vds $vgs]
    return [expr {[dict get $point id_w] * [width $device]}]
}

# current density at which a device reaches a gm/Id, by bisection in log(Id/W)
proc natrim::dda::density_for_gm_id {condition kind l target} {
    set curve [dict get [table $kind $condition] curves [list [natrim::tables::grid_length [table $kind $condition] $l] 0.0 1.0]]
    set low [expr {max([lindex [dict get $curve id_w] 0] * 1.001, 1e-12)}]
    set high [expr {[lindex [dict get $curve id_w] end] * 0.999}]
    set at_low [dict get [natrim::tables::point [table $kind $condition] $l 0.0 1.0 $low] gm_id]
    set at_high [dict get [natrim::tables::point [table $kind $condition] $l 0.0 1.0 $high] gm_id]
    if {!($target <= $at_low && $target >= $at_high)} {
        error "sizing: gm/Id $target is outside the $kind table at L $l um ($at_high to $at_low)"
    }
    for {set step 0} {$step < 60} {incr step} {
        set middle [expr {sqrt($low * $high)}]
        set value [dict get [natrim::tables::point [table $kind $condition] $l 0.0 1.0 $middle] gm_id]
        if {$value > $target} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {sqrt($low * $high)}]
}

# fingers of a width, each inside the tables' W bin
proc natrim::dda::fingers_for {name kind l total} {
    variable finger_range
    lassign $finger_range least most
    set count [expr {max(1, int(ceil($total / $most - 1e-9)))}]
    set w [expr {$total / $count}]
    if {$w < $least - 1e-9} {
        error "sizing: $name needs W $total um, below one finger of $least um"
    }
    return [device $kind [format %.3f $w] $l $count]
}

proc natrim::dda::device {kind w l fingers} {
    return [dict create kind $kind w [expr {double($w)}] l [expr {double($l)}] fingers $fingers]
}

proc natrim::dda::thermal_voltage {celsius} {
    variable boltzmann
    variable charge
    return [expr {$boltzmann * ($celsius + 273.15) / $charge}]
}

# ----------------------------------------------------------------------
# Resistors
# ----------------------------------------------------------------------
# A resistor is a resistor_array: unit counts by material, one unit
# length, in series or in parallel. Its value follows the passive corner, and the view
# picks the temperature law: model (silicon) or ngspice, which keeps the
# xhigh_po body flat.
proc natrim::dda::resistance {resistor celsius view res} {
    set parallel [expr {[dict exists $resistor connection] && [dict get $resistor connection] eq "parallel"}]
    set total 0.0
    dict for {material count} [dict get $resistor units] {
        set unit [natrim::res_array::unit_resistance $material [dict get $resistor l] $celsius $view $res]
        if {$parallel} {
            set total [expr {$total + $count / $unit}]
        } else {
            set total [expr {$total + $count * $unit}]
        }
    }
    return [expr {$parallel ? 1.0 / $total : $total}]
}

proc natrim::dda::resistor_tc {resistor view} {
    set cold [resistance $resistor -40 $view typ]
    set room [resistance $resistor 27 $view typ]
    set hot  [resistance $resistor 125 $view typ]
    return [expr {($hot - $cold) / ($room * 165.0)}]
}

# unit length that gives a target at tt and 27 C, by bisection
proc natrim::dda::unit_length {units target {connection series}} {
    set low 0.6
    set high 400.0
    foreach {bound name} [list $low least $high most] {
        set value [resistance [dict create units $units l $bound connection $connection] 27 model typ]
        if {($name eq "least" && $value > $target) || ($name eq "most" && $value < $target)} {
            error "sizing: units $units cannot reach [format %.4g $target] ohm with a unit of 0.6 to 400 um"
        }
    }
    for {set step 0} {$step < 60} {incr step} {
        set middle [expr {0.5 * ($low + $high)}]
        if {[resistance [dict create units $units l $middle connection $connection] 27 model typ] < $target} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {round(200.0 * $high) / 200.0}]
}

# A zero-temperature-coefficient series of xhigh_po and high_po, about
# one sixth of it in xhigh_po. The counts with the least silicon tc and
# a unit of 1 to 60 um win.
proc natrim::dda::zero_tc_resistor {target} {
    set series {}
    foreach xhigh {1 2 3 4} {
        for {set high [expr {15 * $xhigh}]} {$high <= 40 * $xhigh} {incr high} {
            lappend series [dict create xhigh $xhigh high $high]
        }
    }
    set best [least_tc $series series 1.0 $target]

    # a small resistor is drawn as parallel units, xhigh_po taking about
    # one sixth of the current
    if {$best eq ""} {
        set parallel {}
        foreach xhigh {1 2 3 4 5 6 7 8} {
            foreach high {1 2 3 4 5 6 7 8} {
                lappend parallel [dict create xhigh $xhigh high $high]
            }
        }
        set best [least_tc $parallel parallel 2.0 $target]
    }
    if {$best eq ""} {
        error "sizing: no zero-tc series or parallel array reaches [format %.4g $target] ohm"
    }
    return $best
}

# the array of least silicon tc among unit counts, with a unit of the
# shortest length to 60 um; empty when none reaches the target
proc natrim::dda::least_tc {choices connection shortest target} {
    set best {}
    foreach units $choices {
        if {[catch {unit_length $units $target $connection} length] || $length < $shortest || $length > 60.0} {
            continue
        }
        set resistor [dict create units $units l $length connection $connection]
        set tc [expr {abs([resistor_tc $resistor model])}]
        if {$best eq "" || $tc < [lindex $best 0]} {
            set best [list $tc $resistor]
        }
    }
    return [lindex $best 1]
}

# high_po alone, in the fewest units of 60 um or less
proc natrim::dda::high_resistor {target} {
    for {set count 1} {$count <= 64} {incr count} {
        set units [dict create high $count]
        if {![catch {unit_length $units $target} length] && $length <= 60.0} {
            return [dict create units $units l $length connection series]
        }
    }
    error "sizing: no high_po series of 64 units reaches [format %.4g $target] ohm"
}

# ----------------------------------------------------------------------
# Capacitors
# ----------------------------------------------------------------------
proc natrim::dda::mim_capacitance {units cap} {
    variable mim
    variable mim_unit
    lassign $mim_unit w l
    dict with mim $cap {}
    return [expr {$units * $ca * ($w + $dw) * ($l + $dw)}]
}

# ----------------------------------------------------------------------
# Solvers
# ----------------------------------------------------------------------
# Source voltage of a device whose gate is at gate and whose source
# returns through resistance; bisection on the source voltage, because
# current_at falls and the resistor current rises with it.
proc natrim::dda::degenerated {condition device gate resistance drain} {
    set low 0.0
    set high [expr {min($gate - 0.201, $drain - 0.051)}]
    if {$high <= 0.0} {
        error "sizing: gate at $gate V leaves no room for a degenerated device"
    }
    set excess [expr {[current_at $condition $device [expr {$gate - $high}] $high [expr {$drain - $high}]] - $high / $resistance}]
    if {$excess > 0.0} {
        error "sizing: a degenerated device at a gate of $gate V has no solution in the table"
    }
    for {set step 0} {$step < 60} {incr step} {
        set middle [expr {0.5 * ($low + $high)}]
        set vds [expr {$drain - $middle}]
        if {$vds < 0.05} {
            error "sizing: a degenerated device at a gate of $gate V has only [format %.3f $vds] V across it"
        }
        set excess [expr {[current_at $condition $device [expr {$gate - $middle}] $middle $vds] - $middle / $resistance}]
        if {$excess > 0.0} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set source [expr {0.5 * ($low + $high)}]
    return [dict create source $source current [expr {$source / $resistance}]]
}

# sink current from the bias leg current, through the series diode and
# the two degeneration resistors
proc natrim::dda::sink_current {condition params isb drain celsius res {view model}} {
    set drop [expr {$isb * [resistance [dict get $params bias_degeneration] $celsius $view $res]}]
    set gate [expr {[diode $condition [dict get $params sink_bias] $isb $drop] + $drop}]
    set sink [degenerated $condition [dict get $params sink] $gate \
        [resistance [dict get $params sink_degeneration] $celsius $view $res] $drain]
    return [dict get $sink current]
}

# gate voltage of a diode-connected device at a current
proc natrim::dda::diode {condition device current vsb} {
    set vgs 1.0
    for {set step 0} {$step < 20} {incr step} {
        set next [dict get [op $condition $device $current $vsb $vgs] vgs]
        if {abs($next - $vgs) < 1e-6} {
            return $next
        }
        set vgs $next
    }
    return $vgs
}

# ----------------------------------------------------------------------
# Reference
# ----------------------------------------------------------------------
# A beta-multiplier (n1 diode, n2 of K fingers over rb, a pmos mirror on
# the gate line pg) sets ibm. A copy of n1 sinks a share of it from the
# pmos diode pb. The VGS/R loop (n5 at a copy of ibm, follower n6 over
# r2) adds vgs5/r2 into pb, and the sum is the reference current.
proc natrim::dda::beta_multiplier {condition params vdd rb} {
    set n1 [dict get $params reference_n1]
    set n2 [dict get $params reference_n2]
    set p  [dict get $params reference_p]
    set current 1e-6
    set v1 0.8
    set vsg 1.0
    for {set step 0} {$step < 200} {incr step} {
        set vsg [diode $condition $p $current 0.0]
        set mirrored [current_at $condition $p $vsg 0.0 [expr {$vdd - $v1}]]
        set v1 [diode $condition $n1 $mirrored 0.0]
        set next [dict get [degenerated $condition $n2 $v1 $rb [expr {$vdd - $vsg}]] current]
        if {abs($next / $current - 1.0) < 1e-7} {
            set current $next
            break
        }
        set current $next
    }
    if {$step >= 200} {
        error "sizing: the beta-multiplier did not settle at $condition in 200 steps"
    }
    return [dict create ibm $current i1 $mirrored v1 $v1 vsg $vsg]
}

proc natrim::dda::reference {condition params vdd celsius view res} {
    set rb [resistance [dict get $params reference_rb] $celsius $view $res]
    set r2 [resistance [dict get $params reference_r2] $celsius $view $res]
    set core [beta_multiplier $condition $params $vdd $rb]
    dict with core {}
    set p  [dict get $params reference_p]
    set n5 [dict get $params reference_n5]
    set n6 [dict get $params reference_n6]

    # VGS/R loop and the sum into pb
    set vsg_pb 1.0
    set d5 1.6
    for {set step 0} {$step < 50} {incr step} {
        set i5 [current_at $condition $p $vsg 0.0 [expr {$vdd - $d5}]]
        set gate [diode $condition $n5 $i5 0.0]
        set ivr [expr {$gate / $r2}]
        set vgs6 [dict get [op $condition $n6 $ivr $gate [expr {$vdd - $vsg_pb - $gate}]] vgs]
        set copy [current_at $condition [dict get $params reference_copy] $v1 0.0 [expr {$vdd - $vsg_pb}]]
        set iref [expr {$ivr + $copy}]
        set d5 [expr {$gate + $vgs6}]
        set next [diode $condition [dict get $params pbias] $iref 0.0]
        if {abs($next - $vsg_pb) < 1e-6} {
            break
        }
        set vsg_pb $next
    }
    return [dict create ibm $ibm i1 $i1 v1 $v1 vsg_pg $vsg i5 $i5 vgs5 $gate ivr $ivr \
        copy $copy iref $iref vsg_pb $next d5 $d5 rb $rb r2 $r2]
}

# n1 width share and r2 that hold the reference flat from -40 to 125 C
# at tt in silicon, and give target at 27 C
proc natrim::dda::flat_reference {params target} {
    set conditions [all_conditions]
    set unit [dict get $params reference_n1]
    foreach condition {tt_cold tt tt_hot} {
        set celsius [dict get $conditions $condition celsius]
        set rb [resistance [dict get $params reference_rb] $celsius model typ]
        set core [beta_multiplier $condition $params 3.3 $rb]
        set per_um($condition) [expr {[current_at $condition $unit [dict get $core v1] 0.0 2.3] / [width $unit]}]
        set i5 [dict get $core ibm]
        set vgs5($condition) [diode $condition [dict get $params reference_n5] $i5 0.0]
    }
    set rise [expr {$per_um(tt_hot) - $per_um(tt_cold)}]
    set fall [expr {$vgs5(tt_cold) - $vgs5(tt_hot)}]
    if {!($rise > 0.0 && $fall > 0.0)} {
        error "sizing: the beta-multiplier must rise and vgs5 fall with temperature, got [format %.3g $rise] A/um and [format %.3g $fall] V"
    }
    set width [expr {$target / ($per_um(tt) + $rise * $vgs5(tt) / $fall)}]
    set conductance [expr {$width * $rise / $fall}]
    return [dict create copy_width $width r2 [expr {1.0 / $conductance}] \
        share [expr {$conductance * $vgs5(tt) / $target}]]
}

# ----------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------
# Inversion coefficient from gm/Id by the EKV interpolation, and the
# thermal noise factor gamma from 1/2 in weak to 2/3 in strong inversion.
proc natrim::dda::inversion {gm_id slope celsius} {
    set product [expr {$gm_id * $slope * [thermal_voltage $celsius]}]
    if {$product >= 1.0} {
        return 0.0
    }
    set root [expr {2.0 / $product - 1.0}]
    return [expr {($root * $root - 1.0) / 4.0}]
}

proc natrim::dda::gamma {inversion} {
    return [expr {(0.5 + 2.0 / 3.0 * $inversion) / (1.0 + $inversion)}]
}

# Drain current noise PSD of a device at 20 kHz: the model's thermal
# part, never below 4kT n gamma gm, and its flicker part.
proc natrim::dda::current_noise {condition device operating celsius} {
    variable boltzmann
    set kind [dict get $device kind]
    set length [table_length $device]
    set total [width $device]
    set gm [dict get $operating gm]
    set density [natrim::tables::noise [noise_table $kind $condition] $length \
        [expr {[dict get $operating current] / $total}]]
    set slope [natrim::tables::slope_factor [table $kind $condition] $length]
    set inversion [inversion [dict get $operating gm_id] $slope $celsius]
    set floor [expr {4.0 * $boltzmann * ($celsius + 273.15) * $slope * [gamma $inversion] * $gm}]
    set model [expr {$gm * $gm * [dict get $density thermal_w] / $total}]
    set flicker [expr {$gm * $gm * [dict get $density flicker_w] / $total}]
    return [dict create thermal [expr {max($model, $floor)}] model $model floor $floor flicker $flicker \
        inversion $inversion]
}

# output current noise of a device over a source resistor
proc natrim::dda::degenerated_noise {noise gm resistance celsius} {
    variable boltzmann
    set loop [expr {$gm * $resistance}]
    set device [expr {([dict get $noise thermal] + [dict get $noise flicker]) / pow(1.0 + $loop, 2)}]
    set resistor [expr {4.0 * $boltzmann * ($celsius + 273.15) / $resistance * pow($loop / (1.0 + $loop), 2)}]
    return [expr {$device + $resistor}]
}

# on-resistance of a switch at a node voltage, from 50 mV across it
proc natrim::dda::switch_resistance {condition switch node vdd} {
    set device [dict create kind [dict get $switch kind] w [dict get $switch w] l [dict get $switch l] \
        fingers [dict get $switch fingers]]
    if {[dict get $switch kind] eq "nfet"} {
        set vgs [expr {$vdd - $node}]
        set vsb [expr {[dict get $switch bulk] eq "vss" ? $node : 0.0}]
    } else {
        set vgs $node
        set vsb [expr {[dict get $switch bulk] eq "vdd" ? $vdd - $node : 0.0}]
    }
    return [expr {0.05 / [current_at $condition $device $vgs $vsb 0.05]}]
}

# ----------------------------------------------------------------------
# Capacitance estimates
# ----------------------------------------------------------------------
proc natrim::dda::junction_capacitance {device} {
    variable junction
    set area [expr {0.5 * [dict get $junction strip] * [width $device]}]
    return [expr {[dict get $junction [dict get $device kind]] * $area * [dict get $junction bias_factor]}]
}

# ----------------------------------------------------------------------
# Prediction at one corner
# ----------------------------------------------------------------------
# Output stage: the quiescent current at which the floating pair carries
# exactly the cascode branch current, by bisection on log(Iq).
proc natrim::dda::output_stage {condition params vdd gate_n gate_p icascode ifollower} {
    set on [dict get $params output_n]
    set op_ [dict get $params output_p]
    set fn [dict get $params floating_n]
    set fp [dict get $params floating_p]
    set fol [dict get $params follower]
    set low 1e-7
    set high 2e-4
    for {set step 0} {$step < 60} {incr step} {
        set iq [expr {sqrt($low * $high)}]
        set state [output_state $condition $params $vdd $gate_n $gate_p $ifollower $iq]
        if {[dict get $state floating] > $icascode} {
            set low $iq
        } else {
            set high $iq
        }
    }
    return [output_state $condition $params $vdd $gate_n $gate_p $ifollower [expr {sqrt($low * $high)}]]
}

proc natrim::dda::output_state {condition params vdd gate_n gate_p ifollower iq} {
    set output_rest [expr {$vdd / 2.0}]
    set gn [dict get [op $condition [dict get $params output_n] $iq 0.0 $output_rest] vgs]
    set b [expr {$gn + [dict get [op $condition [dict get $params follower] $ifollower 0.0 [expr {$vdd - $gn}]] vgs]}]
    set a [expr {$vdd - [dict get [op $condition [dict get $params output_p] $iq 0.0 [expr {$vdd - $output_rest}]] vgs]}]
    set across [expr {$a - $b}]
    if {$across < 0.05 || $gate_n - $b < 0.2 || $a - $gate_p < 0.2} {
        return [dict create iq $iq a $a b $b gn $gn floating 0.0 in 0.0 ip 0.0]
    }
    set in [current_at $condition [dict get $params floating_n] [expr {$gate_n - $b}] 0.0 $across]
    set ip [current_at $condition [dict get $params floating_p] [expr {$a - $gate_p}] [expr {$vdd - $a}] $across]
    return [dict create iq $iq a $a b $b gn $gn floating [expr {$in + $ip}] in $in ip $ip]
}

proc natrim::dda::margin {margins name condition device current vsb vds} {
    set vdsat [dict get [op $condition $device $current $vsb [expr {max($vds, 0.05)}]] vdsat]
    dict set margins $name [expr {$vds - $vdsat}]
    return $margins
}

proc natrim::dda::predict {params condition view vdd} {
    set common_mode [expr {$vdd / 2.0}]
    set output_rest [expr {$vdd / 2.0}]
    variable load
    variable boltzmann
    variable budget
    set corner [dict get [all_conditions] $condition]
    set celsius [dict get $corner celsius]
    set res [dict get $corner res]
    set cap [dict get $corner cap]
    set kt4 [expr {4.0 * $boltzmann * ($celsius + 273.15)}]

    # reference and pmos bias family
    set ref [reference $condition $params $vdd $celsius $view $res]
    set vsg_pb [dict get $ref vsg_pb]
    set pfamily [dict create kind pfet w [dict get $params pbias w] l [dict get $params pbias l] fingers 1]

    # resistors
    foreach name {sink_degeneration bias_degeneration cascode_bias_resistor mirror_degeneration mirror_bias rz} {
        set r($name) [resistance [dict get $params $name] $celsius $view $res]
    }

    # input pairs and tails
    set pair [dict get $params pair]
    set tail [dict get $params tail]
    set vs 2.8
    set vf 1.0
    set vcn 2.0
    set vsg_line 1.3
    set b 1.6
    set gn 0.7
    set r3 2.5
    set s2 0.8
    set vgs_nb 0.8
    for {set step 0} {$step < 40} {incr step} {
        set itail [current_at $condition $tail $vsg_pb 0.0 [expr {max($vdd - $vs, 0.05)}]]
        set ipair [expr {$itail / 2.0}]
        set vs [expr {$common_mode + [dict get [op $condition $pair $ipair 0.0 [expr {$vs - $vf}]] vgs]}]

        # sink bias stack and the cascode gate
        set isb [current_at $condition [dict get $params sink_bias_source] $vsg_pb 0.0 [expr {$vdd - $vsg_line}]]
        set drop [expr {$isb * $r(bias_degeneration)}]
        set vsg_line [expr {[diode $condition [dict get $params sink_bias] $isb $drop] + $drop}]
        set icb [current_at $condition [dict get $params cascode_bias_source] $vsg_pb 0.0 [expr {$vdd - $vcn}]]
        set lift [expr {$icb * $r(cascode_bias_resistor)}]
        set vcn [expr {$lift + [diode $condition [dict get $params cascode_bias] $icb $lift]}]

        # sinks and folding node
        set sink [degenerated $condition [dict get $params sink] $vsg_line $r(sink_degeneration) $vf]
        set isink [dict get $sink current]
        set icas [expr {$isink - $itail}]
        if {$icas <= 0.0} {
            error "sizing: at $condition the sinks carry [format %.3g $isink] A, less than a tail"
        }
        set next [expr {$vcn - [dict get [op $condition [dict get $params cascode_n] $icas $vf [expr {max($b - $vf, 0.05)}]] vgs]}]
        if {abs($next - $vf) < 1e-7 && $step > 2} {
            set vf $next
            break
        }
        set vf $next

        # nbias family, follower and replicas
        set inb [current_at $condition [dict get $params nbias_source] $vsg_pb 0.0 [expr {$vdd - $vgs_nb}]]
        set vgs_nb [diode $condition [dict get $params nbias] $inb 0.0]
        set ifol [current_at $condition [dict get $params follower_sink] $vgs_nb 0.0 $gn]
        set irp [current_at $condition [dict get $params replica_p_sink] $vgs_nb 0.0 $s2]
        set irn [current_at $condition [dict get $params replica_n_source] $vsg_pb 0.0 [expr {$vdd - $r3}]]
        set r1 [diode $condition [dict get $params replica_output_n] $irn 0.0]
        set r2 [expr {$r1 + [diode $condition [dict get $params replica_follower] $irn 0.0]}]
        set r3 [expr {$r2 + [diode $condition [dict get $params replica_floating_n] $irn 0.0]}]
        set s1 [expr {$vdd - [diode $condition [dict get $params replica_output_p] $irp 0.0]}]
        set s2 [expr {$s1 - [diode $condition [dict get $params replica_floating_p] $irp [expr {$vdd - $s1}]]}]
        set out [output_stage $condition $params $vdd $r3 $s2 $icas $ifol]
        set b [dict get $out b]
        set gn [dict get $out gn]
    }
    if {$step >= 40} {
        error "sizing: the bias of $condition did not settle in 40 steps"
    }
    set a  [dict get $out a]
    set gn [dict get $out gn]
    set iq [dict get $out iq]

    # pmos mirror with its resistor bias
    set mirror [dict get $params mirror]
    set cascode_p [dict get $params cascode_p]
    set top [expr {$vdd - $icas * $r(mirror_degeneration)}]
    set vsd_mirror 0.4
    for {set step 0} {$step < 20} {incr step} {
        set vsg_mirror [dict get [op $condition $mirror $icas [expr {$vdd - $top}] $vsd_mirror] vgs]
        set d1 [expr {$top - $vsg_mirror}]
        set d1low [expr {$d1 - $icas * $r(mirror_bias)}]
        set src [expr {$d1low + [dict get [op $condition $cascode_p $icas [expr {$vdd - $top + $vsd_mirror}] [expr {max($top - $vsd_mirror - $d1, 0.05)}]] vgs]}]
        set vsd_mirror [expr {$top - $src}]
    }
    if {$vsd_mirror < 0.05} {
        error "sizing: at $condition the pmos mirror has [format %.3f $vsd_mirror] V across it"
    }

    # operating points for gain, noise and poles
    set o_pair [op $condition $pair $ipair 0.0 [expr {$vs - $vf}]]
    set o_sink [op $condition [dict get $params sink] $isink [dict get $sink source] [expr {$vf - [dict get $sink source]}]]
    set o_cn   [op $condition [dict get $params cascode_n] $icas $vf [expr {$b - $vf}]]
    set o_mir  [op $condition $mirror $icas [expr {$vdd - $top}] $vsd_mirror]
    set o_cp   [op $condition $cascode_p $icas [expr {$vdd - $src}] [expr {max($src - $a, 0.05)}]]
    set o_on   [op $condition [dict get $params output_n] $iq 0.0 $output_rest]
    set o_opp  [op $condition [dict get $params output_p] $iq 0.0 [expr {$vdd - $output_rest}]]
    set o_fol  [op $condition [dict get $params follower] $ifol 0.0 [expr {$vdd - $gn}]]
    set o_fs   [op $condition [dict get $params follower_sink] $ifol 0.0 $gn]
    set o_fn   [op $condition [dict get $params floating_n] [dict get $out in] 0.0 [expr {max($a - $b, 0.05)}]]
    set o_fp   [op $condition [dict get $params floating_p] [dict get $out ip] [expr {$vdd - $a}] [expr {max($a - $b, 0.05)}]]
    set gm1 [dict get $o_pair gm]

    # switches
    set ron(ch1) [switch_resistance $condition [dict get $params ch1] $common_mode $vdd]
    set ron(ch2) [switch_resistance $condition [dict get $params ch2] $common_mode $vdd]
    set ron(ch3) [switch_resistance $condition [dict get $params ch3] $vf $vdd]
    set ron(ch4) [switch_resistance $condition [dict get $params ch4] $src $vdd]

    # DC gain
    set g_sink [expr {[dict get $o_sink gds] / (1.0 + [dict get $o_sink gm] * $r(sink_degeneration))}]
    set r_fold [expr {1.0 / (2.0 * [dict get $o_pair gds] + $g_sink)}]
    set r_down [expr {(1.0 + [dict get $o_cn gm] / [dict get $o_cn gds]) * $r_fold + 1.0 / [dict get $o_cn gds]}]
    set r_mirror [expr {(1.0 + [dict get $o_mir gm] * $r(mirror_degeneration)) / [dict get $o_mir gds]}]
    set r_up [expr {(1.0 + [dict get $o_cp gm] / [dict get $o_cp gds]) * $r_mirror + 1.0 / [dict get $o_cp gds]}]
    set r_first [expr {1.0 / (1.0 / $r_up + 1.0 / $r_down)}]
    set follow [expr {[dict get $o_fol gm] / ([dict get $o_fol gm] + [dict get $o_fol gds] + [dict get $o_fs gds])}]
    set gm_out [expr {[dict get $o_opp gm] + $follow * [dict get $o_on gm]}]
    set g_out [expr {[dict get $o_opp gds] + [dict get $o_on gds]}]
    set gain_first [expr {$gm1 * $r_first}]
    set gain_second [expr {$gm_out / $g_out}]
    set dc_gain_db [expr {20.0 * log10($gain_first * $gain_second)}]

    # noise at 20 kHz, referred to the input
    set n_pair [current_noise $condition $pair $o_pair $celsius]
    set n_sink [current_noise $condition [dict get $params sink] $o_sink $celsius]
    set n_mir  [current_noise $condition $mirror $o_mir $celsius]
    set n_cn   [current_noise $condition [dict get $params cascode_n] $o_cn $celsius]
    set n_cp   [current_noise $condition $cascode_p $o_cp $celsius]
    set gm1sq [expr {$gm1 * $gm1}]
    set share(pairs)    [expr {4.0 * ([dict get $n_pair thermal] + [dict get $n_pair flicker]) / $gm1sq}]
    set share(sinks)    [expr {2.0 * [degenerated_noise $n_sink [dict get $o_sink gm] $r(sink_degeneration) $celsius] / $gm1sq}]
    set share(mirror)   [expr {2.0 * [degenerated_noise $n_mir [dict get $o_mir gm] $r(mirror_degeneration) $celsius] / $gm1sq}]
    set share(cascodes) [expr {2.0 * (([dict get $n_cn thermal] + [dict get $n_cn flicker]) / pow(1.0 + [dict get $o_cn gm] * $r_fold, 2) \
        + ([dict get $n_cp thermal] + [dict get $n_cp flicker]) / pow(1.0 + [dict get $o_cp gm] * $r_mirror, 2)) / $gm1sq}]
    set share(switches) [expr {2.0 * $kt4 * ($ron(ch1) + $ron(ch2)) \
        + 2.0 * $kt4 * ($ron(ch3) / pow($r_fold, 2) + $ron(ch4) / pow($r_mirror, 2)) / $gm1sq}]
    set share(pairs_model) [expr {4.0 * ([dict get $n_pair model] + [dict get $n_pair flicker]) / $gm1sq}]
    set total 0.0
    foreach group {pairs sinks mirror cascodes switches} {
        set total [expr {$total + $share($group)}]
    }
    set noise_nv [expr {sqrt($total) * 1e9}]

    # capacitances
    set cc [mim_capacitance [dict get $params cc units] $cap]
    set c_a [expr {[dict get $o_opp cgg] + [dict get $o_fol cgg] + [dict get $o_fn cgg] + [dict get $o_fp cgg]}]
    set c_gn [expr {[dict get $o_on cgg] + [dict get $o_fs cgd] + [junction_capacitance [dict get $params follower_sink]]}]
    set c_load [expr {$load + [junction_capacitance [dict get $params output_n]] + [junction_capacitance [dict get $params output_p]]}]
    set c_fold [expr {2.0 * ([junction_capacitance $pair] + [dict get $o_pair cgd]) + [junction_capacitance [dict get $params sink]] \
        + [dict get $o_sink cgd] + [dict get $o_cn cgg] + 2.0 * [junction_capacitance [dict get $params ch3]]}]
    set c_mir [expr {2.0 * [dict get $o_mir cgg] + [junction_capacitance $mirror]}]

    # poles and zeros, Hz
    set pi [expr {acos(-1.0)}]
    set rz $r(rz)
    set poles [dict create \
        output   [expr {$gm_out * $cc / (2.0 * $pi * ($c_a * $c_load + $cc * ($c_a + $c_load)))}] \
        follower [expr {[dict get $o_fol gm] / (2.0 * $pi * $c_gn)}] \
        folding  [expr {[dict get $o_cn gm] / (2.0 * $pi * $c_fold)}] \
        mirror   [expr {[dict get $o_mir gm] / (2.0 * $pi * $c_mir)}] \
        rz       [expr {1.0 / (2.0 * $pi * $rz * $c_a * $cc / ($c_a + $cc))}]]
    set zeros [dict create \
        mirror [expr {2.0 * [dict get $poles mirror]}] \
        rz     [expr {1.0 / (2.0 * $pi * $cc * ($rz - 1.0 / $gm_out))}]]
    set ugf [loop_crossing [expr {$gm1 / (2.0 * $pi * $cc)}] $poles $zeros]
    set pm [expr {90.0 - [phase_lag $ugf $poles $zeros]}]

    # headroom
    set margins [dict create]
    set margins [margin $margins tail       $condition $tail $itail 0.0 [expr {$vdd - $vs}]]
    set margins [margin $margins pair       $condition $pair $ipair 0.0 [expr {$vs - $vf}]]
    set margins [margin $margins sink       $condition [dict get $params sink] $isink [dict get $sink source] [expr {$vf - [dict get $sink source]}]]
    set margins [margin $margins cascode_n  $condition [dict get $params cascode_n] $icas $vf [expr {$b - $vf}]]
    set margins [margin $margins cascode_n_diode $condition [dict get $params cascode_n] $icas $vf [expr {$d1low - $vf}]]
    set margins [margin $margins mirror     $condition $mirror $icas [expr {$vdd - $top}] $vsd_mirror]
    set margins [margin $margins cascode_p  $condition $cascode_p $icas [expr {$vdd - $src}] [expr {$src - $a}]]
    set margins [margin $margins cascode_p_diode $condition $cascode_p $icas [expr {$vdd - $src}] [expr {$src - $d1}]]
    set margins [margin $margins floating_n $condition [dict get $params floating_n] [expr {max([dict get $out in], 1e-10)}] 0.0 [expr {$a - $b}]]
    set margins [margin $margins floating_p $condition [dict get $params floating_p] [expr {max([dict get $out ip], 1e-10)}] [expr {$vdd - $a}] [expr {$a - $b}]]
    set margins [margin $margins output_n   $condition [dict get $params output_n] $iq 0.0 $output_rest]
    set margins [margin $margins output_p   $condition [dict get $params output_p] $iq 0.0 [expr {$vdd - $output_rest}]]
    set margins [margin $margins follower   $condition [dict get $params follower] $ifol 0.0 [expr {$vdd - $gn}]]
    set margins [margin $margins follower_sink $condition [dict get $params follower_sink] $ifol 0.0 $gn]
    set margins [margin $margins replica_n_source $condition [dict get $params replica_n_source] $irn 0.0 [expr {$vdd - $r3}]]
    set margins [margin $margins replica_p_sink $condition [dict get $params replica_p_sink] $irp 0.0 $s2]
    set margins [margin $margins sink_bias_source $condition [dict get $params sink_bias_source] $isb 0.0 [expr {$vdd - $vcn}]]
    set margins [margin $margins reference_n2 $condition [dict get $params reference_n2] [dict get $ref ibm] \
        [expr {[dict get $ref ibm] * [dict get $ref rb]}] [expr {$vdd - [dict get $ref vsg_pg] - [dict get $ref ibm] * [dict get $ref rb]}]]
    set margins [margin $margins reference_p $condition [dict get $params reference_p] [dict get $ref i1] 0.0 [expr {$vdd - [dict get $ref v1]}]]
    set margins [margin $margins reference_n5_leg $condition [dict get $params reference_p] [dict get $ref i5] 0.0 [expr {$vdd - [dict get $ref d5]}]]
    set margins [margin $margins reference_n6 $condition [dict get $params reference_n6] [dict get $ref ivr] [dict get $ref vgs5] \
        [expr {$vdd - $vsg_pb - [dict get $ref vgs5]}]]
    set margins [margin $margins reference_copy $condition [dict get $params reference_copy] [dict get $ref copy] 0.0 [expr {$vdd - $vsg_pb}]]

    # start-up pull-up, a long-channel estimate from one finger
    set pullup [dict get $params startup_pullup]
    set unit [dict create kind pfet w [dict get $pullup w] l [dict get $pullup l] fingers 1]
    set ipu [expr {[current_at $condition $unit [expr {$vdd - [dict get $ref v1]}] 0.0 [expr {min($vdd, 3.3)}]] / [dict get $pullup series]}]

    # supply current
    set supply [expr {2.0 * $itail + 2.0 * $icas + $iq + $ifol + $irn + $irp \
        + [dict get $ref ibm] + [dict get $ref i1] + [dict get $ref i5] + [dict get $ref iref] + $isb + $icb + $inb + $ipu}]

    lassign [lsort -real -stride 2 -index 1 $margins] least smallest
    return [dict create \
        condition $condition view $view vdd $vdd \
        iref [dict get $ref iref] ibm [dict get $ref ibm] ivr [dict get $ref ivr] copy [dict get $ref copy] \
        itail $itail ipair $ipair isink $isink icascode $icas iq $iq ifollower $ifol irn $irn irp $irp \
        isink_bias $isb icascode_bias $icb inbias $inb ipullup $ipu supply $supply \
        gm1 $gm1 gm_id1 [dict get $o_pair gm_id] gm_out $gm_out \
        noise_nv $noise_nv shares [array get share] \
        gain_first_db [expr {20.0 * log10($gain_first)}] gain_second_db [expr {20.0 * log10($gain_second)}] \
        dc_gain_db $dc_gain_db ugf $ugf pm $pm poles $poles zeros $zeros cc $cc rz $rz \
        headroom [expr {$vdd - $common_mode - [dict get $o_pair vgs] - [dict get [op $condition $tail $itail 0.0 [expr {max($vdd - $vs, 0.05)}]] vdsat]}] \
        swing_low [dict get $o_on vdsat] swing_high [expr {$vdd - [dict get $o_opp vdsat]}] \
        ron [array get ron] margins $margins least_margin $smallest least_device $least \
        nodes [dict create vs $vs vf $vf vcn $vcn vsg_line $vsg_line a $a b $b gn $gn top $top src $src d1 $d1 \
            r3 $r3 s2 $s2 v1 [dict get $ref v1] vgs5 [dict get $ref vgs5]]]
}

# frequency where the open-loop gain falls to one
proc natrim::dda::loop_crossing {unity poles zeros} {
    set low [expr {$unity / 20.0}]
    set high [expr {$unity * 20.0}]
    for {set step 0} {$step < 80} {incr step} {
        set middle [expr {sqrt($low * $high)}]
        set magnitude [expr {$unity / $middle}]
        dict for {name pole} $poles {
            set magnitude [expr {$magnitude / hypot(1.0, $middle / $pole)}]
        }
        dict for {name zero} $zeros {
            set magnitude [expr {$magnitude * hypot(1.0, $middle / $zero)}]
        }
        if {$magnitude > 1.0} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {sqrt($low * $high)}]
}

# phase lag in degrees of the poles less the lead of left-half-plane
# zeros; a right-half-plane zero (negative) lags
proc natrim::dda::phase_lag {frequency poles zeros} {
    set lag 0.0
    dict for {name pole} $poles {
        set lag [expr {$lag + atan($frequency / $pole)}]
    }
    dict for {name zero} $zeros {
        set lag [expr {$lag - atan($frequency / $zero)}]
    }
    return [expr {$lag * 180.0 / acos(-1.0)}]
}

# ----------------------------------------------------------------------
# Sizing at tt and 27 C
# ----------------------------------------------------------------------
proc natrim::dda::switch_device {form bulk} {
    set forms $natrim::switch_ron::forms
    set kind [expr {$form eq "nmos" ? "nfet" : "pfet"}]
    set size [dict get $forms $form $kind]
    return [dict create form $form kind $kind w [expr {double([dict get $size w])}] \
        l [expr {double([dict get $size l])}] fingers [dict get $size fingers] bulk $bulk]
}

# a copy of a device whose width scales with current at equal density
proc natrim::dda::replica {name main main_current current} {
    return [fingers_for $name [dict get $main kind] [dict get $main l] \
        [expr {[width $main] * $current / $main_current}]]
}

proc natrim::dda::size {} {
    variable budget
    variable table_width
    set c tt
    set w $table_width
    set params [dict create]

    # choppers: nmos at the inputs and the folding nodes, pmos near VDD
    dict set params ch1 [switch_device nmos vss]
    dict set params ch2 [switch_device nmos vss]
    dict set params ch3 [switch_device nmos vss]
    dict set params ch4 [switch_device pmos vdd]

    # Input pairs, tails and the pmos bias family. The tails' finger count
    # sets the current of one finger of the family, so it is searched
    # together with the sinks below.
    set ipair [dict get $budget pair_current]
    set itail [expr {2.0 * $ipair}]
    dict set params pair [device pfet $w 2 80]
    set density [density_for_gm_id $c pfet 4 [dict get $budget tail_gm_id]]
    set nearest [expr {4 * max(1, round($itail / $density / $w / 4.0))}]

    # Sinks, their bias diode (two fingers in series) and the leg that
    # feeds it. The degeneration is four high_po units in parallel, so
    # that its mismatch averages over four times the area of one unit,
    # and the bias diode's resistor is the same unit in series, ratio / 4
    # of them. Each candidate is solved as drawn, because the series
    # diode mirrors the sinks a few % off their width ratio, and the
    # cascode current is the small difference of sink and tail current.
    # The cost weighs the cascode current, the sinks' gm/Id and the bias
    # leg's own current.
    set best {}
    set strings [dict get $budget sink_strings]
    foreach tail_fingers [list [expr {$nearest - 4}] $nearest [expr {$nearest + 4}] [expr {$nearest + 8}]] {
        set unit_current [expr {$itail / $tail_fingers}]
        set pb_fingers [expr {max(1, round(0.8e-6 / $unit_current))}]
        set tail [device pfet $w 4 $tail_fingers]
        set vsg_pb [diode $c [device pfet $w 4 $pb_fingers] [expr {$pb_fingers * $unit_current}] 0.0]
        set itail_drawn [current_at $c $tail $vsg_pb 0.0 0.7]
        foreach leg {2 3 4} {
            for {set ratio $strings} {$ratio <= 32} {incr ratio $strings} {
                if {$ratio % 2} {
                    continue
                }
                set isb [current_at $c [device pfet $w 4 $leg] $vsg_pb 0.0 1.9]
                set nominal [expr {$ratio * $isb}]
                if {[catch {unit_length {high 1} [expr {$strings * [dict get $budget sink_drop] / $nominal}]} length]
                        || $length > 150.0} {
                    continue
                }
                set candidate [dict create sink [device nfet $w 8 [expr {$ratio / 2}]] \
                    sink_bias [dict merge [device nfet $w 8 1] {series 2}] \
                    sink_degeneration [dict create units [dict create high $strings] l $length connection parallel] \
                    bias_degeneration [dict create units [dict create high [expr {$ratio / $strings}]] l $length \
                        connection series] \
                    tail $tail pbias [device pfet $w 4 $pb_fingers]]
                set isink [sink_current $c $candidate $isb 0.75 27 typ]
                set icas [expr {$isink - $itail_drawn}]
                if {$icas < 2.0e-6 || $icas > 3.0e-6} {
                    continue
                }
                set gm_id [dict get [op $c [dict get $candidate sink] $isink [dict get $budget sink_drop] 0.4] gm_id]
                set cost [expr {abs($icas / [dict get $budget cascode_current] - 1.0) \
                    + 0.5 * abs($gm_id / [dict get $budget sink_gm_id] - 1.0) \
                    + 0.1 * abs($tail_fingers / double($nearest) - 1.0) + 0.25 * $isb / 1e-6}]
                if {$best eq "" || $cost < [lindex $best 0]} {
                    set best [list $cost $leg $ratio $isink $icas $candidate $unit_current $pb_fingers]
                }
            }
        }
    }
    if {$best eq ""} {
        error "sizing: no sink ratio gives a cascode current of 2 to 3 uA"
    }
    lassign $best cost leg ratio isink icas candidate unit_current pb_fingers
    set isb [expr {$leg * $unit_current}]
    set params [dict merge $params $candidate]
    dict set params sink_bias_source [device pfet $w 4 $leg]

    # Folded cascode. The nmos cascodes' gate is a diode at their density
    # over a high_po resistor of the sink degeneration's unit, so the
    # folding node sits a fixed multiple of the degeneration above VSS.
    dict set params cascode_n [device nfet $w 1 4]
    dict set params cascode_bias_source [device pfet $w 4 2]
    set icb [expr {2.0 * $unit_current}]
    dict set params cascode_bias [replica cascode_bias [dict get $params cascode_n] $icas $icb]
    set o_sink [op $c [dict get $params sink] $isink [dict get $budget sink_drop] 0.5]
    set fold [expr {[dict get $budget sink_drop] + [dict get $o_sink vdsat] + [dict get $budget fold_margin]}]
    set unit [resistance [dict create units {high 1} l [dict get $params sink_degeneration l]] 27 model typ]
    set count [expr {max(1, round($fold / ($icb * $unit)))}]
    dict set params cascode_bias_resistor [dict create units [dict create high $count] \
        l [dict get $params sink_degeneration l] connection series]
    set density [density_for_gm_id $c pfet 4 [dict get $budget sink_gm_id]]
    dict set params mirror [fingers_for mirror pfet 4 [expr {$icas / $density}]]
    dict set params mirror_degeneration [high_resistor [expr {[dict get $budget mirror_drop] / $icas}]]
    dict set params cascode_p [device pfet $w 1 2]
    set mirror_vsb [dict get $budget mirror_drop]
    set o_mir [op $c [dict get $params mirror] $icas $mirror_vsb 0.4]
    set o_cp [op $c [dict get $params cascode_p] $icas [expr {$mirror_vsb + 0.4}] 1.0]
    set lift [expr {[dict get $o_mir vdsat] + [dict get $budget mirror_margin] - ([dict get $o_mir vgs] - [dict get $o_cp vgs])}]
    dict set params mirror_bias [zero_tc_resistor [expr {max($lift, 0.05) / $icas}]]

    # reference
    set ileg [dict get $budget reference_leg]
    dict set params reference_n1 [device nfet $w 4 1]
    dict set params reference_n2 [device nfet $w 4 4]
    dict set params reference_p  [device pfet $w 4 1]
    dict set params reference_n5 [device nfet $w 8 1]
    dict set params reference_n6 [device nfet $w 1 1]
    set v1 [diode $c [dict get $params reference_n1] $ileg 0.0]
    set source [degenerated_source $c [dict get $params reference_n2] $v1 $ileg 2.3]
    dict set params reference_rb [zero_tc_resistor [expr {$source / $ileg}]]
    set flat [flat_reference $params [expr {$pb_fingers * $unit_current}]]
    dict set params reference_copy [fingers_for reference_copy nfet 4 [dict get $flat copy_width]]
    dict set params reference_r2 [zero_tc_resistor [dict get $flat r2]]

    # start-up: pull-up stack, sense and injection devices
    dict set params startup_pullup [dict merge [device pfet 0.42 8 1] {series 18}]
    dict set params startup_sense [device nfet $w 4 4]
    dict set params startup_inject [device nfet $w 1 1]

    # nmos bias family, follower sink and replica legs
    dict set params nbias_source [device pfet $w 4 1]
    dict set params nbias [device nfet $w 4 1]
    dict set params follower_sink [device nfet $w 4 [expr {max(1, round([dict get $budget follower_current] / $unit_current))}]]
    dict set params replica_n_source [device pfet $w 4 2]
    dict set params replica_p_sink [device nfet $w 4 2]
    set ireplica [expr {2.0 * $unit_current}]
    set ifollower [expr {[dict get $params follower_sink fingers] * $unit_current}]

    # class-AB output stage, widened until the floating pair keeps its
    # margin at ss -40 C and 3.0 V
    dict set params floating_n [device nfet $w 1 3]
    dict set params floating_p [device pfet $w 1 4]
    foreach scale {1.0 1.25 1.5 1.75 2.0 2.5 3.0} {
        set params [output_devices $params $scale $ireplica $ifollower $icas]
        set params [compensation $params $c]
        set params [trim_quiescent $params $c]
        set check [predict $params ss_cold model 3.0]
        if {[dict get $check margins floating_n] >= [dict get $budget floating_margin]
                && [dict get $check margins floating_p] >= [dict get $budget floating_margin]} {
            break
        }
    }
    dict set params currents [dict create pair $ipair tail $itail sink $isink cascode $icas \
        quiescent [dict get $budget quiescent] follower $ifollower replica $ireplica \
        reference [expr {$pb_fingers * $unit_current}] reference_leg $ileg sink_bias $isb cascode_bias $icb]
    dict set params output_scale $scale
    dict set params clock [clock_cells]
    return $params
}

# source voltage that a device at a gate needs to carry a current
proc natrim::dda::degenerated_source {condition device gate current drain} {
    set low 0.0
    set high [expr {$gate - 0.201}]
    for {set step 0} {$step < 60} {incr step} {
        set middle [expr {0.5 * ($low + $high)}]
        if {[current_at $condition $device [expr {$gate - $middle}] $middle [expr {$drain - $middle}]] > $current} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {0.5 * ($low + $high)}]
}

proc natrim::dda::output_devices {params scale ireplica ifollower icas} {
    variable budget
    variable table_width
    set w $table_width
    set iq [dict get $budget quiescent]
    dict set params output_p [device pfet $w 1 [expr {round(40 * $scale)}]]
    dict set params output_n [device nfet $w 1 [expr {round(18 * $scale)}]]
    dict set params follower [device nfet $w 1 [expr {round(3 * $scale)}]]
    set half [expr {$icas / 2.0}]
    dict set params replica_output_n   [replica replica_output_n [dict get $params output_n] $iq $ireplica]
    dict set params replica_follower   [replica replica_follower [dict get $params follower] $ifollower $ireplica]
    dict set params replica_floating_n [replica replica_floating_n [dict get $params floating_n] $half $ireplica]
    dict set params replica_output_p   [replica replica_output_p [dict get $params output_p] $iq $ireplica]
    dict set params replica_floating_p [replica replica_floating_p [dict get $params floating_p] $half $ireplica]
    return $params
}

# The replicas of the output devices sit at VDS = VGS while the output
# devices see half the supply, so the quiescent current comes out above
# its budget. The replicas are widened by the ratio, three times over.
proc natrim::dda::trim_quiescent {params condition} {
    variable budget
    for {set pass 0} {$pass < 3} {incr pass} {
        set ratio [expr {[dict get [predict $params $condition ngspice 3.3] iq] / [dict get $budget quiescent]}]
        foreach name {replica_output_n replica_output_p} {
            set device [dict get $params $name]
            dict set params $name [fingers_for $name [dict get $device kind] [dict get $device l] \
                [expr {[width $device] * $ratio}]]
        }
    }
    return $params
}

# Cc for the budgeted UGF at tt. With gm_out near 330 uS the output pole
# sits near 2.5 MHz, only about 1.5 times the UGF, so Rz puts its zero
# near that pole, at 0.8 times gm1 / (2 pi Cc), rather than at twice the
# UGF. Both move alike over the corners (gm_out, Cc and the resistor).
proc natrim::dda::compensation {params condition} {
    variable budget
    variable mim_unit
    set pi [expr {acos(-1.0)}]
    set gm1 [dict get [op $condition [dict get $params pair] [dict get $budget pair_current] 0.0 1.5] gm]
    set target [expr {$gm1 / (2.0 * $pi * [dict get $budget ugf])}]
    set units [expr {max(1, round($target / [mim_capacitance 1 typ]))}]
    dict set params cc [dict create unit $mim_unit units $units]
    set cc [mim_capacitance $units typ]
    set iq [dict get $budget quiescent]
    set gm_out [expr {[dict get [op $condition [dict get $params output_p] $iq 0.0 1.65] gm] \
        + [dict get [op $condition [dict get $params output_n] $iq 0.0 1.65] gm]}]
    set ugf [expr {$gm1 / (2.0 * $pi * $cc)}]
    set rz [expr {1.0 / $gm_out + 1.0 / (2.0 * $pi * [dict get $budget rz_zero] * $ugf * $cc)}]
    dict set params rz [zero_tc_resistor $rz]
    return $params
}

# non-overlapping clock generator: input inverter, two NAND2 with
# delay inverters in each feedback path, and output buffers
proc natrim::dda::clock_cells {} {
    return [dict create \
        input  {gate inv drive 1 wn 1 wp 2 l 0.5} \
        nand   {gate nand2 drive 1 wn 1 wp 2 l 0.5} \
        delay  {gate inv drive 1 wn 1 wp 2 l 2 stages 2} \
        buffer {gate inv drive 2 wn 1 wp 2 l 0.5}]
}

# ----------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------

proc natrim::dda::judge {value limit sense} {
    switch -- $sense {
        max {return [expr {$value <= $limit}]}
        min {return [expr {$value >= $limit}]}
    }
    error "sizing: sense must be min or max, got '$sense'"
}

# spec rows that the corner table predicts: row, figure key, scale to
# the row's unit
proc natrim::dda::predicted_rows {} {
    return {
        supply_current       supply     1e6
        dc_gain              dc_gain_db 1.0
        unity_gain_frequency ugf        1e-6
        phase_margin         pm         1.0
        input_noise          noise_nv   1.0
    }
}

# predictions: key corner/view/vdd -> prediction. Returns the checks as
# {name corner value limit pass}.
proc natrim::dda::checks {predictions limits corners} {
    variable budget
    set checks {}
    foreach view {ngspice model} {
        foreach {row key scale} [predicted_rows] {
            if {![dict exists $limits $row]} {
                error "sizing: the limits file has no row $row"
            }
            dict for {sense limit} [dict get $limits $row] {
                set values [dict create]
                foreach corner $corners {
                    dict set values $corner [expr {[dict get $predictions $corner/$view/3.3 $key] * $scale}]
                }
                lassign [natrim::figures::worst $values $sense sizing] corner value
                lappend checks [list "$row $view" $corner $value $limit [judge $value $limit $sense]]
            }
        }

        # saturation at both supplies
        set values [dict create]
        foreach corner $corners {
            foreach vdd {3.3 3.0} {
                set prediction [dict get $predictions $corner/$view/$vdd]
                dict set values "$corner $vdd V [dict get $prediction least_device]" [dict get $prediction least_margin]
            }
        }
        lassign [natrim::figures::worst $values min sizing] where value
        lappend checks [list "saturation $view" $where $value 0.0 [judge $value 0.0 min]]

        # floating pair at the slow cold corner and 3.0 V
        set margins [dict get $predictions ss_cold/$view/3.0 margins]
        lassign [natrim::figures::worst [dict create floating_n [dict get $margins floating_n] floating_p [dict get $margins floating_p]] min sizing] where value
        lappend checks [list "floating pair $view" "ss_cold 3.0 V $where" $value [dict get $budget floating_margin] \
            [judge $value [dict get $budget floating_margin] min]]

        # input headroom and switches
        set values [dict create]
        foreach corner $corners {
            dict set values $corner [dict get $predictions $corner/$view/3.3 headroom]
        }
        lassign [natrim::figures::worst $values min sizing] corner value
        lappend checks [list "input headroom $view" $corner $value [dict get $budget input_headroom] \
            [judge $value [dict get $budget input_headroom] min]]
        foreach switch {ch1 ch2 ch3 ch4} {
            set values [dict create]
            foreach corner $corners {
                dict set values $corner [dict get $predictions $corner/$view/3.0 ron $switch]
            }
            lassign [natrim::figures::worst $values max sizing] corner value
            lappend checks [list "$switch on-resistance $view" "$corner 3.0 V" $value [dict get $budget switch_limit] \
                [judge $value [dict get $budget switch_limit] max]]
        }
    }

    # reference flat in silicon at tt, and the supply budget at tt
    set room [dict get $predictions tt/model/3.3 iref]
    set values [dict create]
    foreach condition {tt_cold tt_hot} {
        dict set values $condition [expr {100.0 * abs([dict get $predictions $condition/model/3.3 iref] / $room - 1.0)}]
    }
    lassign [natrim::figures::worst $values max sizing] condition value
    lappend checks [list "reference flatness model" $condition $value [dict get $budget flatness] \
        [judge $value [dict get $budget flatness] max]]
    set value [dict get $predictions tt/ngspice/3.3 supply]
    lappend checks [list "supply budget ngspice" tt $value [dict get $budget total_tt] \
        [judge $value [dict get $budget total_tt] max]]
    return $checks
}

# ----------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------
proc natrim::dda::params_text {params} {
    variable script
    set rule [string repeat = 70]
    set lines [list "# $rule" "# params.tcl    DDA sizes and biases, written by $script" "# $rule" \
        "set natrim_dda_params \{"]
    foreach key [lsort [dict keys $params]] {
        lappend lines [format "    %-20s %s" $key [list [dict get $params $key]]]
    }
    lappend lines "\}"
    return "[join $lines \n]\n"
}

# The params file is data: it is read in a safe interpreter that only
# sets the one variable.
proc natrim::dda::read_params {path} {
    if {![file exists $path]} {
        error "sizing: no params file at $path, run make sizing"
    }
    set reader [interp create -safe]
    try {
        if {[catch {$reader eval [natrim::figures::read_text $path]} message]} {
            error "sizing: $path does not read: $message"
        }
        if {[catch {$reader eval {set natrim_dda_params}} params]} {
            error "sizing: $path sets no natrim_dda_params"
        }
    } finally {
        interp delete $reader
    }
    if {[catch {dict size $params}]} {
        error "sizing: natrim_dda_params in $path is not a dict"
    }
    return $params
}


# rows of one table: label, key path in a prediction, scale, format
proc natrim::dda::table_rows {} {
    return {
        {"I ref (uA)"              iref                    1e6  %.3f}
        {"I beta-multiplier (uA)"  ibm                     1e6  %.3f}
        {"I VGS/R (uA)"            ivr                     1e6  %.3f}
        {"I tail (uA)"             itail                   1e6  %.2f}
        {"I sink (uA)"             isink                   1e6  %.2f}
        {"I cascode (uA)"          icascode                1e6  %.3f}
        {"I output (uA)"           iq                      1e6  %.2f}
        {"I follower (uA)"         ifollower               1e6  %.3f}
        {"I start-up (uA)"         ipullup                 1e6  %.3f}
        {"supply (uA)"             supply                  1e6  %.2f}
        {"gm input (uS)"           gm1                     1e6  %.1f}
        {"gm/Id input (1/V)"       gm_id1                  1.0  %.2f}
        {"noise 20 kHz (nV/rtHz)"  noise_nv                1.0  %.2f}
        {"gain 1st stage (dB)"     gain_first_db           1.0  %.1f}
        {"gain 2nd stage (dB)"     gain_second_db          1.0  %.1f}
        {"DC gain (dB)"            dc_gain_db              1.0  %.1f}
        {"UGF (MHz)"               ugf                     1e-6 %.3f}
        {"pole output (MHz)"       {poles output}          1e-6 %.2f}
        {"pole follower (MHz)"     {poles follower}        1e-6 %.2f}
        {"pole folding (MHz)"      {poles folding}         1e-6 %.2f}
        {"pole mirror (MHz)"       {poles mirror}          1e-6 %.2f}
        {"pole Rz (MHz)"           {poles rz}              1e-6 %.1f}
        {"zero Rz (MHz)"           {zeros rz}              1e-6 %.2f}
        {"zero mirror (MHz)"       {zeros mirror}          1e-6 %.2f}
        {"phase margin (deg)"      pm                      1.0  %.1f}
        {"Cc (pF)"                 cc                      1e12 %.2f}
        {"Rz (kohm)"               rz                      1e-3 %.1f}
        {"input headroom (V)"      headroom                1.0  %.3f}
        {"output low (V)"          swing_low               1.0  %.3f}
        {"output high (V)"         swing_high              1.0  %.3f}
        {"Ron Ch1 (ohm)"           {ron ch1}               1.0  %.0f}
        {"Ron Ch3 (ohm)"           {ron ch3}               1.0  %.0f}
        {"Ron Ch4 (ohm)"           {ron ch4}               1.0  %.0f}
        {"least margin (V)"        least_margin            1.0  %.3f}
    }
}

proc natrim::dda::noise_rows {} {
    return {
        {"input pairs (nV/rtHz)"       pairs}
        {"input pairs, model only"     pairs_model}
        {"folding sinks (nV/rtHz)"     sinks}
        {"pmos mirror (nV/rtHz)"       mirror}
        {"cascodes (nV/rtHz)"          cascodes}
        {"parked switches (nV/rtHz)"   switches}
    }
}

proc natrim::dda::corner_table {predictions corners view vdd rows} {
    set table {}
    foreach row $rows {
        lassign $row label key scale format
        set cells [list $label]
        foreach corner $corners {
            set value [dict get $predictions $corner/$view/$vdd {*}$key]
            lappend cells [format $format [expr {$value * $scale}]]
        }
        lappend table $cells
    }
    return [natrim::figures::table [linsert $corners 0 quantity] $table]
}

proc natrim::dda::noise_table_text {predictions corners view} {
    set table {}
    foreach row [noise_rows] {
        lassign $row label key
        set cells [list $label]
        foreach corner $corners {
            set shares [dict get $predictions $corner/$view/3.3 shares]
            lappend cells [format %.2f [expr {sqrt([dict get $shares $key]) * 1e9}]]
        }
        lappend table $cells
    }
    return [natrim::figures::table [linsert $corners 0 group] $table]
}

proc natrim::dda::margin_table {predictions corners view vdd} {
    set devices [dict keys [dict get $predictions [lindex $corners 0]/$view/$vdd margins]]
    set table {}
    foreach device $devices {
        set cells [list $device]
        foreach corner $corners {
            lappend cells [format %.3f [dict get $predictions $corner/$view/$vdd margins $device]]
        }
        lappend table $cells
    }
    return [natrim::figures::table [linsert $corners 0 "device (V)"] $table]
}

proc natrim::dda::checks_table {checks} {
    set table {}
    foreach check $checks {
        lassign $check name where value limit pass
        lappend table [list $name $where [format %.4g $value] [format %.4g $limit] [natrim::figures::verdict $pass]]
    }
    return [natrim::figures::table {check where predicted limit verdict} $table]
}

proc natrim::dda::size_table {params} {
    set table {}
    foreach key [lsort [dict keys $params]] {
        set value [dict get $params $key]
        if {[dict exists $value kind]} {
            set text [format "%s %g/%g x %d" [dict get $value kind] [dict get $value w] [dict get $value l] [dict get $value fingers]]
            if {[dict exists $value series]} {
                append text " (in series)"
            }
            if {[dict exists $value bulk]} {
                append text ", bulk [dict get $value bulk]"
            }
        } elseif {[dict exists $value units] && [dict exists $value l]} {
            set parts {}
            set total 0
            dict for {material count} [dict get $value units] {
                lappend parts "$count $material"
                incr total $count
            }
            set text [format "%s %s of %g um %s, %.1f kohm" [join $parts " + "] \
                [expr {$total == 1 ? "unit" : "units"}] [dict get $value l] \
                [expr {[dict get $value connection] eq "parallel" ? "in parallel" : "in series"}] \
                [expr {[resistance $value 27 model typ] / 1e3}]]
        } elseif {$key eq "cc"} {
            set text [format "%d units of %s um, %.2f pF" [dict get $value units] [join [dict get $value unit] x] \
                [expr {[mim_capacitance [dict get $value units] typ] * 1e12}]]
        } else {
            continue
        }
        lappend table [list $key $text]
    }
    return [natrim::figures::table {group size} $table]
}

proc natrim::dda::report_text {params predictions checks corners} {
    variable script
    set title "DDA sizing and corner predictions"
    set lines [list ".. sizing.rst    DDA sizing report, generated" "" \
        [string repeat = [string length $title]] $title [string repeat = [string length $title]] "" \
        "This page is generated by ``$script`` from the device tables of ``char/devices.tcl``" \
        "and is not edited by hand. ``make sizing`` writes it to ``build/dda/sizing.rst`` and" \
        "``make sizing-report`` copies it here, and a unit test fails while the two differ. Every figure is a" \
        "prediction of the sizing script. The view *ngspice* holds the xhigh_po resistor" \
        "bodies flat over temperature, as the kit's combined models simulate them, and the" \
        "view *model* follows the temperature law of every resistor, as silicon does." ""]
    lappend lines "1. Sizes" "========" "" "Each device is given as kind W/L x fingers, with W and L in um." "" \
        [size_table $params] ""
    lappend lines "2. Checks" "=========" "" \
        "Each check gives the worst corner of the prediction against its limit." "" \
        [checks_table $checks] ""
    set section 3
    foreach view {ngspice model} {
        set heading "$section. Corners at 3.3 V, view $view"
        lappend lines $heading [string repeat = [string length $heading]] "" \
            "The table gives each predicted figure at every locked corner." "" \
            [corner_table $predictions $corners $view 3.3 [table_rows]] "" \
            "The input-referred noise at 20 kHz is made of the groups below." "" \
            [noise_table_text $predictions $corners $view] ""
        incr section
    }
    foreach vdd {3.3 3.0} {
        set heading "$section. Saturation margins at $vdd V, view ngspice"
        lappend lines $heading [string repeat = [string length $heading]] "" \
            "Each margin is VDS less the model's Vdsat, in volts." "" \
            [margin_table $predictions $corners ngspice $vdd] ""
        incr section
    }
    set heading "$section. Reference over temperature at tt"
    set rows {}
    foreach condition {tt_cold tt tt_hot} {
        set row [list $condition]
        foreach view {ngspice model} {
            lappend row [format %.4f [expr {[dict get $predictions $condition/$view/3.3 iref] * 1e6}]]
        }
        lappend rows $row
    }
    lappend lines $heading [string repeat = [string length $heading]] "" \
        "The reference current is given in uA in both views." "" \
        [natrim::figures::table {condition ngspice model} $rows] ""
    return [join $lines \n]
}

proc natrim::dda::predict_all {params} {
    set predictions [dict create]
    set corners [dict keys [conditions]]
    foreach view {ngspice model} {
        foreach corner $corners {
            foreach vdd {3.3 3.0} {
                dict set predictions $corner/$view/$vdd [predict $params $corner $view $vdd]
            }
        }
        foreach condition {tt_cold tt_hot} {
            dict set predictions $condition/$view/3.3 [predict $params $condition $view 3.3]
        }
    }
    return $predictions
}

proc natrim::dda::main {} {
    variable params_path
    variable report_path
    variable limits_path
    set start [clock milliseconds]
    set params [size]
    set predictions [predict_all $params]
    set corners [dict keys [conditions]]
    set checks [checks $predictions [spec_limits [natrim::figures::read_text $limits_path "limits file" sizing]] $corners]

    file mkdir [file dirname $params_path]
    natrim::figures::write_report $params_path [params_text $params]
    natrim::figures::write_report $report_path "[report_text $params $predictions $checks $corners]\n"

    puts [corner_table $predictions $corners ngspice 3.3 [table_rows]]
    puts ""
    set failed 0
    foreach check $checks {
        lassign $check name where value limit pass
        puts [format "%-32s %-34s %10.4g  limit %-8.4g %s" $name $where $value $limit [natrim::figures::verdict $pass]]
        if {!$pass} {
            incr failed
        }
    }
    puts "sizing: params in [file tail $params_path], report in [file tail $report_path], [expr {([clock milliseconds] - $start) / 1000}] s"
    if {$failed} {
        puts "sizing: FAIL, $failed of [llength $checks] checks"
        return 1
    }
    puts "sizing: PASS, [llength $checks] checks"
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [natrim::dda::main]
}
