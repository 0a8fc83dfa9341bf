# Waveform measurements on ngspice wrdata tables

namespace eval wave {}

# TABLE
# Reads a wrdata file written with wr_singlescale and wr_vecnames: one
# header line of names, then one row per time point. Returns a dict from
# each column name to its list of values.
proc wave::load {path} {
    set fd [open $path]
    set header [gets $fd]
    set names [string map {( _ ) {} , _} [string tolower $header]]
    if {[llength $names] < 2} {
        close $fd
        error "$path has no header of vector names"
    }
    set columns [dict create]
    foreach name $names {
        dict set columns $name {}
    }
    set count [llength $names]
    set lineNumber 1
    while {[gets $fd line] >= 0} {
        incr lineNumber
        if {[string trim $line] eq ""} {
            continue
        }
        if {[llength $line] != $count} {
            close $fd
            error "$path line $lineNumber has [llength $line] values, expected $count"
        }
        foreach name $names value $line {
            if {![string is double -strict $value] || [string match -nocase *n* $value]} {
                close $fd
                error "$path line $lineNumber: $name is not a number: $value"
            }
            dict lappend columns $name $value
        }
    }
    close $fd
    if {[llength [dict get $columns [lindex $names 0]]] < 2} {
        error "$path holds fewer than two time points"
    }
    return $columns
}

proc wave::column {table name} {
    if {![dict exists $table $name]} {
        error "vector $name is missing from the table (have: [dict keys $table])"
    }
    return [dict get $table $name]
}

# Index of the last time point at or before t.
proc wave::index {times t} {
    set low 0
    set high [expr {[llength $times] - 1}]
    if {$t < [lindex $times 0] || $t > [lindex $times end]} {
        error [format "time %.4g s lies outside the simulated %.4g to %.4g s" \
            $t [lindex $times 0] [lindex $times end]]
    }
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $t} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $low
}

# VALUE AT A TIME, linear between points
proc wave::at {times values t} {
    set i [index $times $t]
    if {$i >= [llength $times] - 1} {
        return [lindex $values end]
    }
    set t0 [lindex $times $i]
    set t1 [lindex $times [expr {$i + 1}]]
    set v0 [lindex $values $i]
    set v1 [lindex $values [expr {$i + 1}]]
    if {$t1 == $t0} {
        return $v1
    }
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

# FIRST CROSSING of level in direction rise or fall, within from..to
proc wave::cross {times values level direction from to} {
    set i [index $times $from]
    set last [index $times $to]
    set previous [at $times $values $from]
    set tPrevious $from
    for {incr i} {$i <= $last + 1 && $i < [llength $times]} {incr i} {
        set t [lindex $times $i]
        set v [lindex $values $i]
        if {$t > $to} {
            set v [at $times $values $to]
            set t $to
        }
        set up [expr {$previous < $level && $v >= $level}]
        set down [expr {$previous > $level && $v <= $level}]
        if {($direction eq "rise" && $up) || ($direction eq "fall" && $down)} {
            return [expr {$tPrevious + ($level - $previous) * ($t - $tPrevious) / ($v - $previous)}]
        }
        set previous $v
        set tPrevious $t
        if {$t >= $to} {
            break
        }
    }
    error [format "no %s crossing of %.4g V between %.4g and %.4g s" $direction $level $from $to]
}

# LAST CROSSING of level in either direction within from..to
# Returns {time direction}, or an empty list when the signal stays on one side.
proc wave::lastCross {times values level from to} {
    set first [index $times $from]
    set last [index $times $to]
    set found {}
    set previous [at $times $values $from]
    set tPrevious $from
    for {set i [expr {$first + 1}]} {$i <= $last + 1 && $i < [llength $times]} {incr i} {
        set t [lindex $times $i]
        set v [lindex $values $i]
        if {$t > $to} {
            set v [at $times $values $to]
            set t $to
        }
        if {($previous < $level && $v >= $level) || ($previous > $level && $v <= $level)} {
            set found [list \
                [expr {$tPrevious + ($level - $previous) * ($t - $tPrevious) / ($v - $previous)}] \
                [expr {$v > $previous ? "rise" : "fall"}]]
        }
        set previous $v
        set tPrevious $t
        if {$t >= $to} {
            break
        }
    }
    return $found
}

# LAST EXIT FROM A BAND
# Returns the last time within from..to at which the signal leaves or is
# outside centre +- band, or from when it stays inside throughout.
proc wave::lastExit {times values centre band from to} {
    set first [index $times $from]
    set last [index $times $to]
    set outside [expr {abs([at $times $values $to] - $centre) > $band}]
    if {$outside} {
        return $to
    }
    for {set i $last} {$i >= $first} {incr i -1} {
        set v [lindex $values $i]
        if {abs($v - $centre) > $band} {
            # interpolate the band edge between point i and the next one
            set t0 [lindex $times $i]
            set next [expr {$i + 1}]
            set t1 [expr {$next < [llength $times] ? [lindex $times $next] : $t0}]
            set v1 [expr {$next < [llength $times] ? [lindex $values $next] : $v}]
            if {$t1 > $to} {
                set v1 [at $times $values $to]
                set t1 $to
            }
            set edge [expr {$v > $centre ? $centre + $band : $centre - $band}]
            if {$t1 == $t0 || $v1 == $v} {
                return $t0
            }
            return [expr {max($from, $t0 + ($edge - $v) * ($t1 - $t0) / ($v1 - $v))}]
        }
    }
    return $from
}

# AVERAGE over from..to, trapezoidal
proc wave::average {times values from to} {
    if {$to <= $from} {
        error "empty averaging window"
    }
    set first [index $times $from]
    set last [index $times $to]
    set sum 0.0
    set tPrevious $from
    set vPrevious [at $times $values $from]
    for {set i [expr {$first + 1}]} {$i <= $last} {incr i} {
        set t [lindex $times $i]
        set v [lindex $values $i]
        set sum [expr {$sum + 0.5 * ($v + $vPrevious) * ($t - $tPrevious)}]
        set tPrevious $t
        set vPrevious $v
    }
    set v [at $times $values $to]
    set sum [expr {$sum + 0.5 * ($v + $vPrevious) * ($to - $tPrevious)}]
    return [expr {$sum / ($to - $from)}]
}

# LOGIC LEVEL
# A level between 20 % and 80 % of the supply fails, as it is no decision.
proc wave::bit {times values t vdd name} {
    set v [at $times $values $t]
    if {$v < 0.2 * $vdd} {
        return 0
    }
    if {$v > 0.8 * $vdd} {
        return 1
    }
    error [format "%s at %.3f ns is mid-level (%.3f V)" $name [expr {$t * 1e9}] $v]
}
