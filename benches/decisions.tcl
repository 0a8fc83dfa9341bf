# Decision reading for the test-mode searches

namespace eval decisions {
    namespace export levels frame
}

# LOG VALUES
# Returns the value printed as "name = number" for each requested name.
proc decisions::values {text names} {
    set result {}
    foreach name $names {
        set pattern "(?n)^\\s*[string tolower $name]\\s*=\\s*(\\S+)"
        if {![regexp $pattern [string tolower $text] -> value]} {
            error "decision $name missing from the simulation log"
        }
        if {![string is double -strict $value] || [string match -nocase *n* $value]} {
            error "decision $name is not a number: $value"
        }
        lappend result $value
    }
    return $result
}

# LOGIC LEVELS
# A level between 20 % and 80 % of the supply is a metastable or unsettled
# decision, so it fails the run rather than being rounded.
proc decisions::levels {text names vdd} {
    set bits {}
    foreach name $names value [values $text $names] {
        if {$value < 0.2 * $vdd} {
            lappend bits 0
        } elseif {$value > 0.8 * $vdd} {
            lappend bits 1
        } else {
            error "decision $name at [format %.3f $value] V is mid-level (supply $vdd V)"
        }
    }
    return $bits
}

# FRAME DECISION
# The six strobes of a test-mode frame compare the same input. Within a
# fraction of a millivolt of the threshold the latch's history can split
# them, so the last strobe decides and the split is counted.
proc decisions::frame {text names vdd {splitVar ""}} {
    set bits [levels $text $names $vdd]
    if {$splitVar ne ""} {
        upvar 1 $splitVar split
        set split [expr {[llength [lsort -unique $bits]] != 1}]
    }
    return [lindex $bits end]
}
