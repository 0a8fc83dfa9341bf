# Runs the project's short tests and sums their closing lines

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set suites {}
foreach file [lsort [glob -directory $here test_*.tcl]] {
    lappend suites [file tail $file] [list tclsh $file]
}
lappend suites sar_ctrl_tb [list vvp -n [file join $root build sar_ctrl_tb]]

set passed 0
set failed 0
set broken {}
foreach {name command} $suites {
    set status [catch {exec {*}$command 2>@1} output]
    puts $output
    set closing [lindex [split [string trim $output] \n] end]
    if {[regexp {^(?:\w+:\s*)?(\d+) passed, (\d+) failed} $closing -> p f]} {
        incr passed $p
        incr failed $f
        if {$status && $f == 0} {
            lappend broken "$name exited with an error"
        }
    } else {
        lappend broken "$name printed no closing line"
    }
}
foreach line $broken {
    puts "broken suite: $line"
}
puts "$passed passed, [expr {$failed + [llength $broken]}] failed"
exit [expr {$failed > 0 || [llength $broken] > 0}]
