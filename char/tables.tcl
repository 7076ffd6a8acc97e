# ======================================================================
# tables.tcl    reader and interpolation of the device tables
# ======================================================================

namespace eval natrim::tables {
    variable here [file dirname [file normalize [info script]]]

    variable dc_columns    {l vsb vds vgs id_w gm_id gds_id cgg_w cgd_w vth vdsat}
    variable noise_columns {l vgs id_w gm_id thermal_w flicker_w}

    # header lines each kind of table must carry
    variable dc_keys    {device process celsius w}
    variable noise_keys {device process celsius w frequency vds vsb}

    # columns that are taken to a logarithm
    variable logarithmic {id_w thermal_w flicker_w}

    # 2 phi of the body-effect scale of the vsb axis, V
    variable surface_potential 0.8

    # Boltzmann constant over the electron charge, V/K
    variable boltzmann_charge 8.617333262e-5
}

source [file join $natrim::tables::here figures.tcl]

# ----------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------
# A table is a dict with the header values (device, process, celsius, w
# and, in a noise table, frequency, vds and vsb), its kind (dc or noise),
# its path, the grid values (lengths, and in a dc table vsb, vds and vgs)
# and its curves. A dc curve is keyed by {l vsb vds}, a noise curve by l,
# and each curve holds one list per column in rising vgs.
proc natrim::tables::read {path} {
    variable dc_columns
    variable noise_columns
    variable dc_keys
    variable noise_keys
    variable logarithmic
    if {![file exists $path]} {
        error "tables: no table file $path"
    }
    set text [natrim::figures::read_text $path]
    set lines [split [string trimright $text \n] \n]

    # header lines and column row
    set header [dict create]
    set number 0
    set columns {}
    foreach line $lines {
        incr number
        if {[string index $line 0] eq "#"} {
            if {[regexp {^#\s+([a-z]+)\s+(\S+)\s*$} $line -> key value]} {
                if {[dict exists $header $key]} {
                    error "tables: $path:$number: header $key is given twice"
                }
                dict set header $key $value
            }
            continue
        }
        set columns [split $line \t]
        break
    }
    if {$columns eq $dc_columns} {
        set kind dc
        set keys $dc_keys
    } elseif {$columns eq $noise_columns} {
        set kind noise
        set keys $noise_keys
    } elseif {$columns eq ""} {
        error "tables: $path:$number: no header row, expected '[join $dc_columns { }]' or '[join $noise_columns { }]'"
    } else {
        error "tables: $path:$number: header row '[join $columns { }]' is neither '[join $dc_columns { }]' nor '[join $noise_columns { }]'"
    }
    foreach key $keys {
        if {![dict exists $header $key]} {
            error "tables: $path: no '# $key' header line"
        }
    }
    foreach key [lrange $keys 2 end] {
        if {![natrim::figures::is_number [dict get $header $key]]} {
            error "tables: $path: header $key '[dict get $header $key]' is not a number"
        }
        dict set header $key [expr {double([dict get $header $key])}]
    }
    if {!([dict get $header w] > 0.0)} {
        error "tables: $path: header w must be positive, got [dict get $header w]"
    }

    # data rows, every field a magnitude
    set curves [dict create]
    set first [dict create]
    set count [llength $columns]
    foreach line [lrange $lines $number end] {
        incr number
        set fields [split $line \t]
        if {[llength $fields] != $count} {
            error "tables: $path:$number: row has [llength $fields] fields, expected $count"
        }
        set row [dict create]
        foreach column $columns field $fields {
            if {![natrim::figures::is_number $field]} {
                error "tables: $path:$number: $column '$field' is not a number"
            }
            set value [expr {double($field)}]
            if {$value < 0.0} {
                error "tables: $path:$number: $column $field is negative, the table holds magnitudes"
            }
            if {$column in $logarithmic && $value == 0.0} {
                error "tables: $path:$number: $column is zero, it must be positive"
            }
            dict set row $column $value
        }
        if {$kind eq "dc"} {
            set key [list [dict get $row l] [dict get $row vsb] [dict get $row vds]]
        } else {
            set key [dict get $row l]
        }
        if {![dict exists $curves $key]} {
            dict set first $key $number
            foreach column $columns {
                dict set curves $key $column {}
            }
        } else {
            set previous [dict get $curves $key]
            foreach column {vgs id_w} {
                if {!([dict get $row $column] > [lindex [dict get $previous $column] end])} {
                    error "tables: $path:$number: $column [format %g [dict get $row $column]] does not rise above\
                        [format %g [lindex [dict get $previous $column] end]] along its curve ([curve_name $kind $key])"
                }
            }
        }
        dict update curves $key curve {
            foreach column $columns {
                dict lappend curve $column [dict get $row $column]
            }
        }
    }
    if {[dict size $curves] == 0} {
        error "tables: $path: no data rows"
    }
    dict for {key curve} $curves {
        if {[llength [dict get $curve vgs]] < 2} {
            error "tables: $path:[dict get $first $key]: curve [curve_name $kind $key] has one point, it needs two or more"
        }
    }

    set table [dict merge $header [dict create kind $kind path $path columns $columns curves $curves]]
    if {$kind eq "noise"} {
        dict set table lengths [lsort -real -unique [dict keys $curves]]
        return $table
    }

    # a dc grid is complete, with one vgs list for every curve
    foreach axis {lengths vsb vds} index {0 1 2} {
        dict set table $axis [lsort -real -unique [lmap key [dict keys $curves] {lindex $key $index}]]
    }
    set vgs [dict get [lindex [dict values $curves] 0] vgs]
    dict set table vgs $vgs
    foreach l [dict get $table lengths] {
        foreach vsb [dict get $table vsb] {
            foreach vds [dict get $table vds] {
                set key [list $l $vsb $vds]
                if {![dict exists $curves $key]} {
                    error "tables: $path: the grid is not complete, it has no curve [curve_name dc $key]"
                }
                if {[dict get $curves $key vgs] ne $vgs} {
                    error "tables: $path:[dict get $first $key]: curve [curve_name dc $key] has vgs\
                        [join [dict get $curves $key vgs] { }], not the vgs of the first curve"
                }
            }
        }
    }
    return $table
}

proc natrim::tables::curve_name {kind key} {
    if {$kind eq "noise"} {
        return "l $key"
    }
    lassign $key l vsb vds
    return "l $l vsb $vsb vds $vds"
}

# ----------------------------------------------------------------------
# Grid look-up
# ----------------------------------------------------------------------
proc natrim::tables::same {a b} {
    return [expr {abs($a - $b) <= 1e-9 * max(1.0, abs($b))}]
}

proc natrim::tables::require_number {value name} {
    if {![natrim::figures::is_number $value]} {
        error "tables: $name '$value' is not a number"
    }
    return [expr {double($value)}]
}

proc natrim::tables::require_kind {table kind} {
    if {[dict get $table kind] ne $kind} {
        error "tables: [dict get $table path] is a [dict get $table kind] table, not a $kind table"
    }
}

# the grid value equal to L, which must be one
proc natrim::tables::grid_length {table l} {
    set l [require_number $l L]
    foreach value [dict get $table lengths] {
        if {[same $value $l]} {
            return $value
        }
    }
    error "tables: L [format %g $l] um is not a length of [dict get $table path]\
        ([join [lmap value [dict get $table lengths] {format %g $value}] { }])"
}

# The threshold voltage rises as sqrt(2 phi + VSB), steepest at small
# VSB, so the vsb axis is weighted on that scale. Weighted linearly, a
# device 70 mV above its bulk read some 10 mV low in VGS, a factor of
# about 1.3 in weak-inversion current.
proc natrim::tables::axis_scale {axis value} {
    variable surface_potential
    if {$axis eq "vsb"} {
        return [expr {sqrt($surface_potential + $value)}]
    }
    return $value
}

# Neighbours of a value on a grid axis, as a list of grid value and
# weight. A grid value is its own one neighbour.
proc natrim::tables::neighbours {table axis value} {
    set value [require_number $value [string toupper $axis]]
    set grid [dict get $table $axis]
    foreach point $grid {
        if {[same $point $value]} {
            return [list $point 1.0]
        }
    }
    foreach low [lrange $grid 0 end-1] high [lrange $grid 1 end] {
        if {$value > $low && $value < $high} {
            set weight [expr {([axis_scale $axis $value] - [axis_scale $axis $low]) \
                / ([axis_scale $axis $high] - [axis_scale $axis $low])}]
            return [list $low [expr {1.0 - $weight}] $high $weight]
        }
    }
    error "tables: [string toupper $axis] [format %g $value] V lies outside the grid of\
        [dict get $table path] ([format %g [lindex $grid 0]] to [format %g [lindex $grid end]] V)"
}

# Every column of a curve at position x along the column along, which
# must rise. Each column is interpolated linearly in x, or in log(x) when
# logarithmic is set, and the columns of ln_columns in their logarithm.
proc natrim::tables::along {curve along x logarithmic ln_columns what} {
    set values [dict get $curve $along]
    if {!($x >= [lindex $values 0] && $x <= [lindex $values end])} {
        error "tables: $along [format %g $x] lies outside $what\
            ([format %g [lindex $values 0]] to [format %g [lindex $values end]])"
    }
    set index 0
    while {$index < [llength $values] - 2 && $x > [lindex $values $index+1]} {
        incr index
    }
    set low [lindex $values $index]
    set high [lindex $values $index+1]
    if {$logarithmic} {
        set weight [expr {log($x / $low) / log($high / $low)}]
    } else {
        set weight [expr {($x - $low) / ($high - $low)}]
    }
    set result [dict create]
    dict for {column list} $curve {
        set a [lindex $list $index]
        set b [lindex $list $index+1]
        if {$column in $ln_columns} {
            dict set result $column [expr {exp(log($a) + $weight * (log($b) - log($a)))}]
        } else {
            dict set result $column [expr {$a + $weight * ($b - $a)}]
        }
    }
    dict set result $along $x
    return $result
}

# Bias point of a dc table, linear between the neighbouring vsb and vds
# curves, each curve read at the point by along.
proc natrim::tables::bias_point {table l vsb vds along x logarithmic ln_columns} {
    require_kind $table dc
    set l [grid_length $table $l]
    set result [dict create]
    foreach {vsb_point vsb_weight} [neighbours $table vsb $vsb] {
        foreach {vds_point vds_weight} [neighbours $table vds $vds] {
            set key [list $l $vsb_point $vds_point]
            set what "the curve [curve_name dc $key] of [dict get $table path]"
            set point [along [dict get $table curves $key] $along $x $logarithmic $ln_columns $what]
            set weight [expr {$vsb_weight * $vds_weight}]
            dict for {column value} $point {
                if {![dict exists $result $column]} {
                    dict set result $column 0.0
                }
                if {$column in $ln_columns} {
                    set value [expr {log($value)}]
                }
                dict set result $column [expr {[dict get $result $column] + $weight * $value}]
            }
        }
    }

    # A column read in its logarithm along the curves is also averaged
    # across them in its logarithm. Averaged linearly, Id/W at one VGS
    # is ruled by the neighbour that carries the most current.
    foreach column $ln_columns {
        if {[dict exists $result $column]} {
            dict set result $column [expr {exp([dict get $result $column])}]
        }
    }
    dict set result l $l
    dict set result vsb [require_number $vsb VSB]
    dict set result vds [require_number $vds VDS]
    dict set result $along $x
    return $result
}

# ----------------------------------------------------------------------
# Interpolation
# ----------------------------------------------------------------------
# Every column at a current density, linear in log(Id/W) along vgs.
proc natrim::tables::point {table l vsb vds id_w} {
    set id_w [require_number $id_w Id/W]
    if {!($id_w > 0.0)} {
        error "tables: Id/W must be positive, got [format %g $id_w]"
    }
    return [bias_point $table $l $vsb $vds id_w $id_w 1 {}]
}

# Every column at a gate voltage. Id/W is interpolated in its logarithm,
# which follows the exponential subthreshold curve, the rest linearly.
proc natrim::tables::at_vgs {table l vsb vds vgs} {
    set vgs [require_number $vgs VGS]
    return [bias_point $table $l $vsb $vds vgs $vgs 0 id_w]
}

# Gate-referred thermal and flicker PSD times W (V^2 um/Hz), gm/Id and
# vgs of a noise table at a current density, log-log in the PSDs.
proc natrim::tables::noise {table l id_w} {
    require_kind $table noise
    set id_w [require_number $id_w Id/W]
    if {!($id_w > 0.0)} {
        error "tables: Id/W must be positive, got [format %g $id_w]"
    }
    set l [grid_length $table $l]
    set what "the noise curve l [format %g $l] of [dict get $table path]"
    set result [along [dict get $table curves $l] id_w $id_w 1 {thermal_w flicker_w} $what]
    dict set result l $l
    return $result
}

# n = 1 / (Ut max(gm/Id)) along the curve at VSB 0 and |VDS| 1.0 V. The
# long NFETs of the kit (L 4 and 8 um at tt) reach their largest gm/Id at
# the foot of the sweep, below 1e-12 A/um, so n reads 1.30 and 1.19 there
# against 2.07 at L 2 um.
proc natrim::tables::slope_factor {table l} {
    variable boltzmann_charge
    require_kind $table dc
    set l [grid_length $table $l]
    foreach {axis value} {vsb 0.0 vds 1.0} {
        if {[lindex [neighbours $table $axis $value] 1] != 1.0} {
            error "tables: [dict get $table path] has no [string toupper $axis] $value V curve for the slope factor"
        }
    }
    set key [list $l [lindex [neighbours $table vsb 0.0] 0] [lindex [neighbours $table vds 1.0] 0]]
    set largest [tcl::mathfunc::max {*}[dict get $table curves $key gm_id]]
    if {!($largest > 0.0)} {
        error "tables: gm/Id of the curve [curve_name dc $key] of [dict get $table path] is never positive"
    }
    set thermal [expr {$boltzmann_charge * ([dict get $table celsius] + 273.15)}]
    return [expr {1.0 / ($thermal * $largest)}]
}
