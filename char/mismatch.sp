NATRIM DDA matched groups, one mismatch sample
* ======================================================================
* mismatch.sp    offset and current mismatch of the DDA groups
* ======================================================================

* ----------------------------------------------------------------------
* Models, seed and circuit
* ----------------------------------------------------------------------
* mismatch.tcl writes the kit section out as its .include lines, as
* sign-off does, because loading it through .lib costs seconds a run.
* The seed line draws the sample and is rewritten for every run.
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt_mm
.option seed=1
.temp 27
.include "mismatch_circuit.spice"

.control
set num_threads=1

* ----------------------------------------------------------------------
* Folding sinks and pmos mirror
* ----------------------------------------------------------------------
* Sink currents leave their drain sources, so they are read negated.
op
let mirror_gate  = v(mirror_gate)
let sink_a       = -i(vsink_a)
let sink_b       = -i(vsink_b)
let sink_delta   = sink_a - sink_b
let mirror_a     = i(vmirror_a)
let mirror_b     = i(vmirror_b)
let mirror_delta = mirror_a - mirror_b
echo mirror_gate = $&mirror_gate
echo sink_a = $&sink_a
echo sink_b = $&sink_b
echo sink_delta = $&sink_delta
echo mirror_a = $&mirror_a
echo mirror_b = $&mirror_b
echo mirror_delta = $&mirror_delta

* ----------------------------------------------------------------------
* Input pair at balance
* ----------------------------------------------------------------------
* Gate A sits on gate B through the swept source, so the sweep value is
* the offset itself. meas keeps seven digits, which on the gate voltage
* would round the offset to 1 uV. If the drain currents never cross
* within 20 mV either side, ngspice reports an error and the sample fails.
dc vgate_a -20m 20m 0.1m
let pair_difference = i(vpair_a) - i(vpair_b)
let pair_step       = v(gate_a) - v(gate_b)
meas dc pair_offset find pair_step when pair_difference=0

* gm of one side, from a 1 mV step about the balance
let step_low  = pair_offset - 0.5m
let step_high = pair_offset + 0.5m
meas dc difference_low find pair_difference at=$&step_low
meas dc difference_high find pair_difference at=$&step_high
let pair_gm = (difference_low - difference_high) / 1m
echo pair_gm = $&pair_gm
.endc

.end
