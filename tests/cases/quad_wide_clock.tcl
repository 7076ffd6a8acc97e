# ======================================================================
# quad_wide_clock.tcl    quad with one CK crossing of OUT2 widened
# ======================================================================

source [file join $case_dir refquad.tcl]

# crossings    CK                CKB
# IN1          6   0.7296 um2    6   0.7296 um2
# IN2          4   0.4864 um2    4   0.4864 um2
# OUT1         5   0.6080 um2    5   0.6080 um2
# OUT2         3   0.3840 um2    3   0.3648 um2
quad_switches quad_wide_clock_switches 2000 {
    quad_clock_bump 2000
}
quad_ring quad_wide_clock_ring 2000
quad_top quad_wide_clock 2000
