# ======================================================================
# quad_extra_crossing.tcl    quad with one more CK strap over IN1
# ======================================================================

source [file join $case_dir refquad.tcl]

# crossings    CK                CKB
# IN1          7   0.8512 um2    6   0.7296 um2
# IN2          4   0.4864 um2    4   0.4864 um2
# OUT1         5   0.6080 um2    5   0.6080 um2
# OUT2         3   0.3648 um2    3   0.3648 um2
quad_switches quad_extra_crossing_switches 2000 {
    quad_clock_strap 2000
}
quad_ring quad_extra_crossing_ring 2000
quad_top quad_extra_crossing 2000
