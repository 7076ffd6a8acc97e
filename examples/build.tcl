# ======================================================================
# build.tcl    draws every example cell in one Magic run
# ======================================================================

# Magic falls back to its minimum technology when the rcfile is missing
if {[tech name] ne "sky130A"} {
    puts "layout: Magic has the [tech name] technology, not sky130A. PDK_ROOT must name the folder that holds the sky130A PDK."
    exit 1
}

set root [pwd]
foreach primitive [lsort [glob -directory [file join $root primitives] *.tcl]] {
    source $primitive
}
set natrim::intent_dir [file join $root build intent]
natrim::clear_intent
set gds_folder [file join $root build gds]
file mkdir [file join $root build mag] $gds_folder
cd [file join $root build mag]
drc off
units internal
snap internal

# ----------------------------------------------------------------------
# Example cells, one script each
# ----------------------------------------------------------------------
foreach example [lsort [glob -directory [file join $root examples] natrim_*_ex.tcl]] {
    puts "layout: [file rootname [file tail $example]]"
    source $example
}

quit -noprompt
