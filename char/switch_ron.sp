NATRIM chopper switch on-resistance
* ======================================================================
* switch_ron.sp    on-resistance of the thick-oxide chopper switches
* ======================================================================

* ----------------------------------------------------------------------
* Models and switch forms
* ----------------------------------------------------------------------
* switch_ron.tcl rewrites the process corner, the forms include and the
* condition and probe lists below for each deck it runs.
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "switch_forms.spice"

* ----------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------
* The DC values are set by the control section for each condition.
vdd  vdd 0  0
vcm  cm  0  0

.control
set num_threads=1

* conditions, at least two, negative values in brackets
compose celsius values 27 27
compose supply  values 3.3 3.3

* first finger of every device, by form and kind
set nfet_probes = ( nmos_n )
set pfet_probes = ( pmos_p )
set forms       = ( nmos pmos )

* ----------------------------------------------------------------------
* Operating point of each condition
* ----------------------------------------------------------------------
* Each form's pin sits 0.5 mV above VCM = VDD/2 and its far side 0.5 mV
* below, so Ron is the 1 mV difference over the current of the far source.
let index = 0
while index < length(celsius)
    let temperature = celsius[index]
    let vsupply     = supply[index]
    let common      = vsupply / 2
    option temp = $&temperature
    alter vdd dc = $&vsupply
    alter vcm dc = $&common
    op

    echo c{$&index}_celsius = $&temperature
    echo c{$&index}_supply = $&vsupply
    foreach form $forms
        let value = 1m / i(v{$form}_far)
        echo c{$&index}_{$form}_ron = $&value
    end
    foreach probe $nfet_probes
        set instance = m.x{$probe}1.msky130_fd_pr__nfet_g5v0d10v5
        foreach quantity vgs vth vbs
            let value = @{$instance}[{$quantity}]
            echo c{$&index}_{$probe}_{$quantity} = $&value
        end
    end
    foreach probe $pfet_probes
        set instance = m.x{$probe}1.msky130_fd_pr__pfet_g5v0d10v5
        foreach quantity vgs vth vbs
            let value = @{$instance}[{$quantity}]
            echo c{$&index}_{$probe}_{$quantity} = $&value
        end
    end
    let index = index + 1
end

* ----------------------------------------------------------------------
* Sizes and card values of each probed finger
* ----------------------------------------------------------------------
* An instance is read only after an analysis, because ngspice crashes on
* an instance query before the first one. The kit's W = 10 um, L = 0.5 um
* fingers fall in bins nhv_model.21 and phv_model.21, whose binunit is 2,
* so the L, W and P terms scale with 1/Leff, 1/Weff and 1/(Leff Weff) in
* metres. A wrong bin name is an ngspice error, which fails the check.
foreach probe $nfet_probes
    set instance = m.x{$probe}1.msky130_fd_pr__nfet_g5v0d10v5
    set card     = x{$probe}1:nhv_model.21
    foreach quantity weff leff
        let value = @{$instance}[{$quantity}]
        echo {$probe}_{$quantity} = $&value
    end
    foreach parameter toxe epsrox tnom ndep wr rdswmin
        let value = @{$card}[{$parameter}]
        echo {$probe}_{$parameter} = $&value
    end
    foreach parameter u0 ute ua ub uc ua1 ub1 uc1 rdsw prwg prwb prt
        let value = @{$card}[{$parameter}]
        echo {$probe}_{$parameter} = $&value
        foreach prefix l w p
            let value = @{$card}[{$prefix}{$parameter}]
            echo {$probe}_{$prefix}{$parameter} = $&value
        end
    end
end
foreach probe $pfet_probes
    set instance = m.x{$probe}1.msky130_fd_pr__pfet_g5v0d10v5
    set card     = x{$probe}1:phv_model.21
    foreach quantity weff leff
        let value = @{$instance}[{$quantity}]
        echo {$probe}_{$quantity} = $&value
    end
    foreach parameter toxe epsrox tnom ndep wr rdswmin
        let value = @{$card}[{$parameter}]
        echo {$probe}_{$parameter} = $&value
    end
    foreach parameter u0 ute ua ub uc ua1 ub1 uc1 rdsw prwg prwb prt
        let value = @{$card}[{$parameter}]
        echo {$probe}_{$parameter} = $&value
        foreach prefix l w p
            let value = @{$card}[{$prefix}{$parameter}]
            echo {$probe}_{$prefix}{$parameter} = $&value
        end
    end
end
.endc

.end
