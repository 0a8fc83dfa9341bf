# Minimal test harness for the project's Tcl measurements

namespace eval harness {
    variable passed 0
    variable failed 0
    variable misses {}
}

proc harness::record {name ok detail} {
    variable passed
    variable failed
    if {$ok} {
        incr passed
        puts "ok    $name"
    } else {
        incr failed
        puts "FAIL  $name: $detail"
    }
}

# Script result must equal expected (numbers within tolerance).
proc harness::equal {name script expected {tolerance 0}} {
    if {[catch {uplevel 1 $script} result]} {
        record $name 0 "raised: $result"
        return
    }
    if {$tolerance > 0} {
        set ok [expr {abs($result - $expected) <= $tolerance}]
    } else {
        set ok [expr {$result eq $expected}]
    }
    record $name $ok "got $result, expected $expected"
}

# Script must raise an error whose message matches pattern.
proc harness::fails {name script pattern} {
    if {![catch {uplevel 1 $script} result]} {
        record $name 0 "returned $result instead of failing"
        return
    }
    record $name [string match -nocase $pattern $result] "message was: $result"
}

proc harness::finish {} {
    variable passed
    variable failed
    puts "$passed passed, $failed failed"
    exit [expr {$failed > 0}]
}

proc harness::readCase {name} {
    set fd [open [file join [file dirname [info script]] cases $name]]
    set text [read $fd]
    close $fd
    return $text
}
