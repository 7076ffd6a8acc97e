# ======================================================================
# all.tcl    runs every tcltest suite of the project
# ======================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set here [file normalize [file dirname [info script]]]
set root [file dirname $here]
cd $root
set scratch [file join $root build tests]
file delete -force $scratch
file mkdir $scratch
set report [file join $scratch report.txt]

proc listed_misses {path} {
    if {![file exists $path]} {
        error "all.tcl: no pending list at $path"
    }
    set channel [open $path]
    set misses {}
    foreach line [split [read $channel] \n] {
        if {[regexp {^miss:(\S+)} $line -> name]} {
            lappend misses $name
        }
    }
    close $channel
    return $misses
}

# runs a Magic script in its own folder, after a stale record is planted
proc magic_draw {folder lines} {
    global root env
    file delete -force $folder
    file mkdir [file join $folder build intent]
    set stale [open [file join $folder build intent stale_cell.tcl] w]
    puts $stale {dict create cell stale_cell primitive abba_pair}
    close $stale
    set script [open [file join $folder draw.tcl] w]
    foreach primitive [lsort [glob -directory [file join $root primitives] *.tcl]] {
        puts $script [list source $primitive]
    }
    puts $script {natrim::clear_intent}
    puts $script {units internal}
    puts $script {snap internal}
    foreach line $lines {
        puts $script $line
    }
    puts $script {quit -noprompt}
    close $script
    set magicrc [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    set here [pwd]
    cd $folder
    try {
        exec magic -dnull -noconsole -rcfile $magicrc draw.tcl </dev/null >& magic.out
    } finally {
        cd $here
    }
    return [lsort [glob -nocomplain -tails -directory [file join $folder build intent] *.tcl]]
}

testConstraint magic [expr {[auto_execok magic] ne ""}]
configure -singleproc 1 -verbose {error} -tmpdir $scratch -outfile $report

foreach suite [lsort [glob -directory $here *.test]] {
    puts "unit: [file rootname [file tail $suite]]"
    source $suite
}
set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
set skipped $::tcltest::numTests(Skipped)
outputChannel stdout

# failures from the report, then listed misses
set channel [open $report]
set text [read $channel]
close $channel
puts -nonewline $text
set failures [regexp -all -inline -line {^==== (\S+) .*FAILED$} $text]
set names {}
foreach {line name} $failures {
    lappend names $name
}
set misses [listed_misses [file join $root signoff pending]]
set names [lsort -unique $names]
set listed [lmap name $names {expr {$name in $misses ? $name : [continue]}}]
set unlisted [lmap name $names {expr {$name in $misses ? [continue] : $name}}]
if {[llength $listed]} {
    puts "listed miss: [join $listed { }]"
}
if {[llength $unlisted]} {
    puts "failed and not listed as a miss: [join $unlisted { }]"
}
if {$skipped} {
    puts "skipped: $skipped, which fails the run"
}
puts "$passed passed, $failed failed"
exit [expr {[llength $unlisted] || $skipped || $passed == 0 ? 1 : 0}]
