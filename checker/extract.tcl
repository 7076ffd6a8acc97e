# ======================================================================
# extract.tcl    Magic extraction of each block for the checker
# ======================================================================

set root [pwd]
foreach top $env(NATRIM_TOPS) {
    set folder [file join $root build checker $top]
    file delete -force $folder
    file mkdir $folder
    foreach path [glob -directory [file join $root build mag] *.mag] {
        file copy $path $folder
    }
    cd $folder

    # hierarchical extraction for devices, flat geometry for rings
    load $top
    feedback clear
    extract do capacitance
    extract do coupling
    extract all

    # Magic's extraction warnings, a label on two pieces among them, are
    # kept for the checker instead of the console
    file delete $top.feedback
    feedback save $top.feedback

    ext2spice lvs
    ext2spice -o $top.spice
    flatten ${top}_flat
    load ${top}_flat
    save ${top}_flat
    cd $root
}
quit -noprompt
