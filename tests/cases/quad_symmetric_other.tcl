# ======================================================================
# quad_symmetric_other.tcl    1 um quad placed mirrored left to right
# ======================================================================

source [file join $case_dir refquad.tcl]

# crossings    CK                CKB
# IN1          6   0.7296 um2    6   0.7296 um2
# IN2          4   0.4864 um2    4   0.4864 um2
# OUT1         5   0.6080 um2    5   0.6080 um2
# OUT2         3   0.3648 um2    3   0.3648 um2
quad_block quad_symmetric_other 1000 mirrored
