NATRIM DDA reference and input device, direct runs
* ======================================================================
* crosscheck.sp    bias reference and input device against the sizing
* ======================================================================

* ----------------------------------------------------------------------
* Models and circuit
* ----------------------------------------------------------------------
* crosscheck.tcl rewrites the corner, the circuit include and the
* temperature list for each run.
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "crosscheck_circuit.spice"

.control
set num_threads=1
compose celsius values 27 27

* ----------------------------------------------------------------------
* Reference current at each temperature
* ----------------------------------------------------------------------
let index = 0
while index < length(celsius)
    let temperature = celsius[index]
    option temp = $&temperature
    op
    let iref = i(vref)
    echo c{$&index}_celsius = $&temperature
    echo c{$&index}_iref = $&iref
    let index = index + 1
end

* ----------------------------------------------------------------------
* Input device at its budget current
* ----------------------------------------------------------------------
* The gate is found by a DC sweep at the target current, then the
* device is held there for its gm and its gate-referred noise.
let device_celsius = celsius[0]
option temp = $&device_celsius
dc vgate 0.5 2.5 1m
meas dc gate_at find v(gate) when i(vdrain)=device_current
echo device_gate = $&gate_at
alter vgate dc = $&gate_at
op
let current = i(vdrain)
echo device_current = $&current
ac lin 1 20k 20k
let gm = abs(i(vdrain))
echo device_gm = $&gm

* plots are numbered across the whole run, so the spectrum is read from
* the current plot rather than by name
noise v(sense) vgate lin 1 20k 20k
let density = inoise_spectrum
echo device_noise = $&density
.endc

.end
