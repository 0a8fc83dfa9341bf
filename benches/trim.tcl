source [file join [file dirname [info script]] trim_search.tcl]

if {[catch {trim::search} result]} {
    puts stderr "trim search failed: $result"
    exit 1
}
dict for {name value} $result {
    if {[string match *_mv $name]} {
        puts [format "%s = %.3f" $name $value]
    } else {
        puts "$name = $value"
    }
}
