# ======================================================================
# extract.tcl    Magic extraction of each block for the checker
# ======================================================================

# Magic falls back to its minimum technology when the rcfile is missing
if {[tech name] ne "sky130A"} {
    puts "extract: Magic has the [tech name] technology, not sky130A. PDK_ROOT must name the folder that holds the sky130A PDK."
    exit 1
}

set root [pwd]
foreach top $env(NATRIM_TOPS) {
    puts "extract: $top"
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
