NATRIM thick-oxide device tables
* ======================================================================
* devices.sp    gm/Id and noise sweeps of one thick-oxide device
* ======================================================================

* ----------------------------------------------------------------------
* Models and devices
* ----------------------------------------------------------------------
* devices.tcl rewrites the process, the temperature, the device include
* and the kind, polarity and grid lines below for each run. The include
* holds one W = 10 um finger xmN per length, its drain sensed by vsenseN
* and the 1 ohm CCVS hsenseN, so v(outN) is its drain current.
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.temp 27
.include "devices_lengths.spice"

* ----------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------
* Gate, drain and bulk sources hang from the source node, so the sign
* in polarity mirrors every bias of a PFET around its source rail.
vsource  s  0  0
vgate    g  s  dc 0 ac 1
vdrain   d  s  0
vbulk    b  s  0

.control
set num_threads=1

* device and grid, as magnitudes, lists of two or more values
set kind     = nfet
let polarity = 1
compose lengths    values 0.5 1 2 4 8
compose vsb        values 0 0.5 1.0
compose vds        values 0.2 0.5 1.0 1.65
compose gate       values 0.2 3.3 0.02
compose noise_gate values 0.2 3.3 0.04

* Every loop vector is made here, in the constant plot, because a let
* inside a loop would otherwise make a new vector in the analysis plot.
let noise_vsb = 0
let noise_vds = 1.0
let rail      = 3.3 * (1 - polarity) / 2
let bias      = 0
let number    = 0
let row       = 0
let column    = 0
let point     = 0
let points    = 0
let value     = 0
let start     = 0
let stop      = 0
let step      = 0
alter vsource dc = $&rail

* ----------------------------------------------------------------------
* Noise at 20 kHz, VSB 0, |VDS| 1.0 V
* ----------------------------------------------------------------------
* Runs before the DC part, because a save list would also strip the
* per-generator vectors from the noise plots.
let bias = -polarity * noise_vsb
alter vbulk dc = $&bias
let bias = polarity * noise_vds
alter vdrain dc = $&bias
echo noise_vsb = $&noise_vsb
echo noise_vds = $&noise_vds

let points = floor((noise_gate[1] - noise_gate[0]) / noise_gate[2] + 1e-6) + 1
let number = 1
while number <= length(lengths)
    set device = m.xm{$&number}.msky130_fd_pr__{$kind}_g5v0d10v5
    let value = @{$device}[l] * 1e6
    echo length{$&number} = $&value
    let point = 0
    while point < points
        let value = noise_gate[0] + point * noise_gate[2]
        let bias  = polarity * value
        alter vgate dc = $&bias
        noise v(out{$&number}) vgate lin 1 20k 20k 1

        let noise_vgs = value
        let noise_id  = @{$device}[id]
        let noise_gm  = @{$device}[gm]
        set wr_singlescale
        if point = 0
            set wr_vecnames
            unset appendwrite
        else
            unset wr_vecnames
            set appendwrite
        end
        wrdata noise_{$&number}.txt noise_vgs noise_id noise_gm onoise.{$device}.1overf onoise.{$device} onoise_spectrum
        destroy all
        let point = point + 1
    end
    echo noise{$&number}_points = $&points
    let number = number + 1
end
unset appendwrite

* ----------------------------------------------------------------------
* DC sweeps over VSB and VDS
* ----------------------------------------------------------------------
* Instance values are kept in a dc sweep only when saved before it.
set columns = ( )
let number = 1
while number <= length(lengths)
    set device = m.xm{$&number}.msky130_fd_pr__{$kind}_g5v0d10v5
    set columns = ( $columns @{$device}[id] @{$device}[gm] @{$device}[gds] @{$device}[cgg] @{$device}[cgd] @{$device}[vth] @{$device}[vdsat] )
    let number = number + 1
end
save $columns

let start = polarity * gate[0]
let stop  = polarity * gate[1]
let step  = polarity * gate[2]
set wr_singlescale
set wr_vecnames
let row = 0
while row < length(vsb)
    let column = 0
    while column < length(vds)
        let bias = -polarity * vsb[row]
        alter vbulk dc = $&bias
        let bias = polarity * vds[column]
        alter vdrain dc = $&bias
        dc vgate $&start $&stop $&step

        let value = vsb[row]
        echo dc{$&row}_{$&column}_vsb = $&value
        let value = vds[column]
        echo dc{$&row}_{$&column}_vds = $&value
        wrdata dc_{$&row}_{$&column}.txt $columns
        destroy all
        let column = column + 1
    end
    let row = row + 1
end
.endc

.end
