# ======================================================================
# pdk_root.test    a missing sky130A PDK reported as such
# ======================================================================

# The make runs take the Makefile into an empty folder, so that a check
# that let them through would find nothing to build.
proc make_layout {folder arguments} {
    global root
    file delete -force $folder
    file mkdir $folder
    set code [catch {
        exec env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL {*}$arguments \
            make -f [file join $root Makefile] -C $folder layout </dev/null 2>@1
    } output]
    return [list $code [lindex [regexp -inline -line {^make: PDK_ROOT.*$} $output] 0]]
}

# Magic with a missing rcfile, as the Makefile calls it when PDK_ROOT is
# unset, on a script that only sources one of the project's own
proc magic_without_pdk {folder script} {
    global root
    file delete -force $folder
    file mkdir $folder
    set channel [open [file join $folder run.tcl] w]
    puts $channel [list source [file join $root $script]]
    close $channel
    set here [pwd]
    cd $folder
    try {
        set code [catch {
            exec magic -dnull -noconsole -rcfile [file join $folder sky130A.magicrc] run.tcl </dev/null 2>@1
        } output]
    } finally {
        cd $here
    }
    set files [glob -nocomplain -tails -directory $folder *]
    return [list $code [lindex [regexp -inline -line {^\w+: Magic has .*$} $output] 0] $files]
}

# ----------------------------------------------------------------------
# Makefile
# ----------------------------------------------------------------------
test pdk_root-make-1 {make layout with PDK_ROOT unset names PDK_ROOT} -body {
    make_layout [file join $scratch pdk_root unset] {-u PDK_ROOT}
} -result {1 {make: PDK_ROOT is not set. It must name the folder that holds the sky130A PDK.}}

test pdk_root-make-2 {make layout with a PDK_ROOT that holds no sky130A} -body {
    set empty [file join $scratch pdk_root empty_pdk]
    file mkdir $empty
    lassign [make_layout [file join $scratch pdk_root empty] [list PDK_ROOT=$empty]] code line
    list $code [string map [list $empty EMPTY] $line]
} -result {1 {make: PDK_ROOT (EMPTY) holds no sky130A PDK, EMPTY/sky130A/libs.tech/magic/sky130A.magicrc is missing.}}

# ----------------------------------------------------------------------
# Magic scripts
# ----------------------------------------------------------------------
test pdk_root-magic-1 {build.tcl stops on Magic's minimum technology} -constraints magic -body {
    magic_without_pdk [file join $scratch pdk_root build] examples/build.tcl
} -result {1 {layout: Magic has the minimum technology, not sky130A. PDK_ROOT must name the folder that holds the sky130A PDK.} run.tcl}

test pdk_root-magic-2 {extract.tcl stops on Magic's minimum technology} -constraints magic -body {
    magic_without_pdk [file join $scratch pdk_root extract] checker/extract.tcl
} -result {1 {extract: Magic has the minimum technology, not sky130A. PDK_ROOT must name the folder that holds the sky130A PDK.} run.tcl}
