source [file join [file dirname [info script]] trim_search.tcl]

if {[catch {trim::search} result]} {
    puts stderr "trim search failed: $result"
    exit 1
}

# The step and range follow the trim currents, not the mismatch draw, so they
# are measured on the nominal run and on the first sample of each corner only.
if {[trim::setting SIGNOFF_SEED 0] in {0 1}} {
    set runsBefore $trim::runs
    if {[catch {trim::span} span]} {
        puts stderr "trim step and range failed: $span"
        exit 1
    }
    set result [dict merge $result $span]
    dict set result trim_runs $trim::runs
    dict set result span_runs [expr {$trim::runs - $runsBefore}]
}
dict for {name value} $result {
    if {[string match *_mv $name]} {
        puts [format "%s = %.3f" $name $value]
    } else {
        puts "$name = $value"
    }
}
