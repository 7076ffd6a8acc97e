NATRIM direct PFET operating point and noise
* ======================================================================
* tables_direct.sp    PFET gm/Id and noise at set currents
* ======================================================================

.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.temp 27

* ----------------------------------------------------------------------
* Current-driven devices, |VDS| 1.0 V, VSB 0
* ----------------------------------------------------------------------
* Each gate node carries only its reference current and a CCCS of the
* drain current, so the operating point holds the drain current at the
* reference.
vsource  s   0  3.3
vdrain   dd  0  2.3

xsmall   ds  gs  s  s  sky130_fd_pr__pfet_g5v0d10v5  w=10 l=2 nf=1
vsmall   ds  dd  0
ismall   gs  0   0.7u
fsmall   0   gs  vsmall  1

xlarge   dl  gl  s  s  sky130_fd_pr__pfet_g5v0d10v5  w=800 l=2 nf=1
vlarge   dl  dd  0
ilarge   gl  0   7u
flarge   0   gl  vlarge  1

* ----------------------------------------------------------------------
* Voltage-driven copy of the large device for the noise analysis
* ----------------------------------------------------------------------
xcopy    dc  gc  s  s  sky130_fd_pr__pfet_g5v0d10v5  w=800 l=2 nf=1
vgate    gc  s   dc 0 ac 1
vcopy    dc  dd  0
hcopy    out 0   vcopy  1

.control
set num_threads=1
op
let small_id    = @m.xsmall.msky130_fd_pr__pfet_g5v0d10v5[id]
let small_gm_id = @m.xsmall.msky130_fd_pr__pfet_g5v0d10v5[gm] / small_id
let large_id    = @m.xlarge.msky130_fd_pr__pfet_g5v0d10v5[id]
let large_gm_id = @m.xlarge.msky130_fd_pr__pfet_g5v0d10v5[gm] / large_id
let large_vgs   = v(gl) - v(s)
echo small_id = $&small_id
echo small_gm_id = $&small_gm_id
echo large_id = $&large_id
echo large_gm_id = $&large_gm_id

alter vgate dc = $&large_vgs
noise v(out) vgate lin 1 20k 20k 1
let copy_id    = @m.xcopy.msky130_fd_pr__pfet_g5v0d10v5[id]
let gate_noise = inoise_spectrum
echo copy_id = $&copy_id
echo gate_noise = $&gate_noise
.endc

.end
