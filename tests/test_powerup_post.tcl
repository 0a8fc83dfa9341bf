# Short tests of the power-up bench's first-code figure

source [file join [file dirname [info script]] harness.tcl]
source [file join [file dirname [info script]] .. benches powerup_post.tcl]

set root [file dirname [file dirname [file normalize [info script]]]]
set scratch [file join $root build powerup_tests]
file mkdir $scratch

# SYNTHETIC RUN
# The code of the first frame after release is on dout from the next F0
# until the end, with dvalid high for one period from 0.3 ns after that F0.
# dout holds a decoy code before it.
proc makeTable {code {vdd 1.8} {dvalidOk 1} {midBit ""}} {
    set result [expr {$powerup::firstF0 + 7 * $powerup::period}]
    set table [dict create]
    for {set t 500e-9} {$t <= 650e-9} {set t [expr {$t + 50e-12}]} {
        set since [expr {$t - $result}]
        set shown [expr {$since > 0.3e-9 ? $code : 42}]
        dict lappend table time $t
        for {set bit 0} {$bit < 6} {incr bit} {
            set level [expr {(($shown >> $bit) & 1) ? $vdd : 0.0}]
            if {$bit eq $midBit} {
                set level [expr {0.5 * $vdd}]
            }
            dict lappend table d$bit $level
        }
        dict lappend table dvalid [expr {$dvalidOk && $since > 0.3e-9 && $since < 5.3e-9 ? $vdd : 0.0}]
    }
    return $table
}

harness::equal "read 2.5 ns after the second F0" {expr {[powerup::readTime] * 1e9}} 647.5 1e-6
harness::equal "ideal code" {dict get [powerup::figures [makeTable 21] 1.8 0.9] first_code_error_lsb} 0
harness::equal "code read" {dict get [powerup::figures [makeTable 21] 1.8 0.9] first_code} 21
harness::equal "two high" {dict get [powerup::figures [makeTable 23] 1.8 0.9] first_code_error_lsb} 2
harness::equal "two low" {dict get [powerup::figures [makeTable 19] 1.8 0.9] first_code_error_lsb} 2
harness::equal "zero, as an uncharged switch would give" {
    dict get [powerup::figures [makeTable 0 1.62] 1.62 0.9] first_code_error_lsb
} 21
harness::equal "ideal code follows vref" {
    dict get [powerup::figures [makeTable 21] 1.8 0.85] first_code_error_lsb
} 1
harness::fails "dvalid low fails" {powerup::figures [makeTable 21 1.8 0] 1.8 0.9} "*dvalid is low*"
harness::fails "mid-level bit fails" {powerup::figures [makeTable 21 1.8 1 3] 1.8 0.9} "*d3*mid-level*"
harness::fails "run that stops early fails" {
    set short [dict create time {0 600e-9} d5 {0 0} d4 {0 0} d3 {0 0} d2 {0 0} d1 {0 0} d0 {0 0} dvalid {0 0}]
    powerup::figures $short 1.8 0.9
} "*outside the simulated*"
harness::fails "missing bit fails" {powerup::figures [dict remove [makeTable 21] d2] 1.8 0.9} "*d2 is missing*"

# POST STEP
harness::fails "missing table fails the post step" {
    file delete [file join $scratch powerup.dat]
    exec env SIGNOFF_DIR=$scratch SIGNOFF_VDD=1.8 tclsh [file join $root benches powerup_post.tcl]
} "*power-up figures failed*"
harness::fails "garbled table fails the post step" {
    file copy -force [file join $root tests cases channel_table_garbled.dat] [file join $scratch powerup.dat]
    exec env SIGNOFF_DIR=$scratch SIGNOFF_VDD=1.8 tclsh [file join $root benches powerup_post.tcl]
} "*line 3*"
harness::equal "post step prints the figure" {
    set fd [open [file join $scratch powerup.dat] w]
    set table [makeTable 22]
    set names [dict keys $table]
    puts $fd $names
    set count [llength [dict get $table time]]
    for {set i 0} {$i < $count} {incr i} {
        puts $fd [lmap name $names {lindex [dict get $table $name] $i}]
    }
    close $fd
    exec env SIGNOFF_DIR=$scratch SIGNOFF_VDD=1.8 tclsh [file join $root benches powerup_post.tcl]
} "first_code = 22\nfirst_code_error_lsb = 1"

harness::finish
