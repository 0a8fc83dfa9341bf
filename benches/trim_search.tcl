# Test-mode offset trim search on the transistor channel

source [file join [file dirname [info script]] decisions.tcl]

namespace eval trim {
    variable root [pwd]
    variable template [file join [file dirname [file normalize [info script]]] trim_step.sp]
    variable cache
    array set cache {}
    variable runs 0
    variable splits 0

    # FRAME TIMING OF THE TEST DECK
    # Reset is released just after the first rising edge, so the next rising
    # edge is R0 and the first frame's F0 is at 10 ns. The first frame warms
    # up; each judged frame's decisions are read 2 ns after its registering
    # edges F1 to F6.
    variable period 5e-9
    variable firstF0 10e-9
    variable readAfter 2e-9

    # SEARCH SETTINGS
    variable resolution 0.1e-3    ;# final bisection interval, V
    variable span 40e-3           ;# first bracket half-width around the ideal threshold, V
    variable trimSpan 8e-3        ;# bracket width for the trimmed offsets, V
    variable widenings 2          ;# bracket doublings allowed before failing
    variable endResolution 0.2e-3 ;# bisection interval at the ends of the range, V
    variable endSpan 3e-3         ;# half-width of the bracket around a predicted offset, V
}

# ENVIRONMENT
proc trim::setting {name {default ""}} {
    if {[info exists ::env($name)] && $::env($name) ne ""} {
        return $::env($name)
    }
    if {$default ne ""} {
        return $default
    }
    error "$name is not set"
}

proc trim::frameF0 {frame} {
    variable period
    variable firstF0
    return [expr {$firstF0 + 7 * $period * ($frame - 1)}]
}

# DECK
# frames is a list of {vin code} pairs, one for each judged frame. The
# warm-up frame takes the first pair. The input moves 2 ns after the F0 of
# the frame before, while the switch is open, and the trim code 1 ns after
# that frame's F6, once its last decision is registered.
proc trim::deck {frames} {
    variable template
    variable root
    variable period
    variable readAfter
    set vdd [setting SIGNOFF_VDD]
    set fd [open $template]
    set text [read $fd]
    close $fd

    set levels [linsert $frames 0 [lindex $frames 0]]
    set vinPoints [list 0 [lindex $levels 0 0]]
    set trimPoints {}
    for {set bit 0} {$bit < 4} {incr bit} {
        lappend trimPoints [list 0 [expr {(([lindex $levels 0 1] >> $bit) & 1) ? $vdd : 0}]]
    }
    for {set frame 2} {$frame <= [llength $levels]} {incr frame} {
        lassign [lindex $levels [expr {$frame - 2}]] oldVin oldCode
        lassign [lindex $levels [expr {$frame - 1}]] newVin newCode
        set vinStep [expr {[frameF0 [expr {$frame - 1}]] + 2e-9}]
        lappend vinPoints $vinStep $oldVin [expr {$vinStep + 1e-9}] $newVin
        set trimStep [expr {[frameF0 [expr {$frame - 1}]] + 6 * $period + 1e-9}]
        for {set bit 0} {$bit < 4} {incr bit} {
            set old [expr {(($oldCode >> $bit) & 1) ? $vdd : 0}]
            set new [expr {(($newCode >> $bit) & 1) ? $vdd : 0}]
            lset trimPoints $bit [concat [lindex $trimPoints $bit] \
                $trimStep $old [expr {$trimStep + 0.05e-9}] $new]
        }
    }

    set measures {}
    for {set frame 2} {$frame <= [llength $levels]} {incr frame} {
        for {set k 1} {$k <= 6} {incr k} {
            set t [expr {[frameF0 $frame] + $k * $period + $readAfter}]
            append measures [format ".meas tran f%dq%d find v(cmp_q) at=%.4fn\n" \
                $frame $k [expr {$t * 1e9}]]
        }
    }
    set stop [expr {[frameF0 [llength $levels]] + 6 * $period + $readAfter + 0.5e-9}]

    set map [list \
        @HEADER@ [setting SIGNOFF_HEADER] \
        @NETLIST@ [setting SIGNOFF_NETLIST] \
        @ROOT@ $root \
        @VIN@ "pwl([pwl $vinPoints])" \
        @STOP@ [format %.2fn [expr {$stop * 1e9}]] \
        @MEASURES@ $measures]
    for {set bit 0} {$bit < 4} {incr bit} {
        lappend map @TRIM$bit@ "pwl([pwl [lindex $trimPoints $bit]])"
    }
    return [string map $map $text]
}

proc trim::pwl {points} {
    set text {}
    foreach {t v} $points {
        append text [format " %.4gn %.6g" [expr {$t * 1e9}] $v]
    }
    return [string trim $text]
}

# SIMULATION
# A fresh batch run of the same seeded header and netlist, so the mismatch
# draw is the same in every run of one sample. Returns one decision for each
# judged frame.
proc trim::simulate {frames} {
    variable runs
    variable splits
    set dir [setting SIGNOFF_DIR]
    incr runs
    set name [file join $dir [format "step%03d" $runs]]
    set fd [open $name.sp w]
    puts $fd [deck $frames]
    close $fd
    if {[catch {exec ngspice -b $name.sp >& $name.log} message]} {
        error "ngspice failed on [file tail $name].sp: $message"
    }
    set fd [open $name.log]
    set text [read $fd]
    close $fd
    checkLog $text [file tail $name].log
    set bits {}
    for {set frame 2} {$frame <= [llength $frames] + 1} {incr frame} {
        set names {}
        for {set k 1} {$k <= 6} {incr k} {
            lappend names f${frame}q$k
        }
        lappend bits [decisions::frame $text $names [setting SIGNOFF_VDD] split]
        incr splits $split
    }
    return $bits
}

# LOG CHECK
# A second analysis in one run finds the co-simulation already used up and
# runs with an unconnected controller, so its traces also fail the run.
proc trim::checkLog {text name} {
    foreach pattern {{^\s*error\M} {timestep too small} {can not be reused} {mismatched xspice}} {
        if {[regexp -nocase -line -- "^.*$pattern.*\$" $text line]} {
            error "$name reports: $line"
        }
    }
}

# ONE DECISION, cached by input and trim code
proc trim::decide {vin code} {
    variable cache
    set key [format "%.7f/%d" $vin $code]
    if {![info exists cache($key)]} {
        set cache($key) [lindex [simulate [list [list $vin $code]]] 0]
    }
    return $cache($key)
}

# TRIM SWEEP, one frame for each code in a single run
# Within a fraction of a millivolt of the threshold a decision can depend on
# the frames before it, so a sweep never replaces a decision taken alone.
proc trim::sweep {vin} {
    variable cache
    set frames {}
    for {set code 0} {$code < 16} {incr code} {
        lappend frames [list $vin $code]
    }
    set bits [simulate $frames]
    for {set code 0} {$code < 16} {incr code} {
        set key [format "%.7f/%d" $vin $code]
        if {![info exists cache($key)]} {
            set cache($key) [lindex $bits $code]
        }
    }
    return $bits
}

# THRESHOLD BY BISECTION
# The decision is 1 above the threshold. Where an end of the bracket does
# not hold, that end is moved out by the bracket's width, a fixed number of
# times, and then the run fails.
proc trim::threshold {code low high {finest ""}} {
    variable resolution
    variable widenings
    if {$finest eq ""} {
        set finest $resolution
    }
    for {set tries 0} {1} {incr tries} {
        set lowOk [expr {[decide $low $code] == 0}]
        set highOk [expr {[decide $high $code] == 1}]
        if {$lowOk && $highOk} {
            break
        }
        if {$tries >= $widenings} {
            error [format "no decision flip between %.1f and %.1f mV at trim code %d" \
                [expr {$low * 1e3}] [expr {$high * 1e3}] $code]
        }
        set width [expr {$high - $low}]
        if {!$lowOk} {
            set low [expr {$low - $width}]
        }
        if {!$highOk} {
            set high [expr {$high + $width}]
        }
    }
    while {$high - $low > $finest} {
        set middle [expr {($low + $high) / 2}]
        if {[decide $middle $code]} {
            set high $middle
        } else {
            set low $middle
        }
    }
    variable lastBracket [list $low $high $code]
    return [expr {($low + $high) / 2}]
}

# REPEATED DRAW
# Runs the two ends of a final bracket again, past the cache. A different
# decision means the seed did not repeat the mismatch draw, which would make
# every step of the search compare a different circuit.
proc trim::repeatCheck {bracket} {
    variable cache
    lassign $bracket low high code
    foreach vin [list $low $high] {
        set key [format "%.7f/%d" $vin $code]
        set first $cache($key)
        if {[lindex [simulate [list [list $vin $code]]] 0] != $first} {
            error [format "a second run at %.4f mV, trim code %d, decided differently" \
                [expr {$vin * 1e3}] $code]
        }
    }
}

# SEARCH
proc trim::search {} {
    variable root
    variable span
    variable trimSpan
    variable runs
    variable splits
    variable lastBracket
    # ngspice waits for ever on a missing co-simulation file, so check first
    if {![file exists [file join $root build sar_ctrl]]} {
        error "build/sar_ctrl is missing: run make ctrl first"
    }
    set ideal [expr {32 * [setting SIGNOFF_VREF 0.9] / 64.0}]

    # offset at the default code 1000
    set before [expr {[threshold 8 [expr {$ideal - $span}] [expr {$ideal + $span}]] - $ideal}]
    set beforeBracket $lastBracket

    # code sweep at the ideal threshold
    set flip [decisions::flip [sweep $ideal]]

    # the two codes around the flip; each threshold lies on the side of the
    # ideal that its sweep decision gives
    set offsets [dict create]
    foreach code [list $flip [expr {$flip + 1}]] {
        if {[decide $ideal $code]} {
            set low [expr {$ideal - $trimSpan}]
            set high $ideal
        } else {
            set low $ideal
            set high [expr {$ideal + $trimSpan}]
        }
        dict set offsets $code [expr {[threshold $code $low $high] - $ideal}]
    }
    set best [tcl::mathfunc::min {*}[lmap value [dict values $offsets] {expr {abs($value)}}]]

    # one code beyond each; a single run at the best offset's distance shows
    # whether its threshold is any closer, and only then is it bisected
    foreach code [list [expr {$flip - 1}] [expr {$flip + 2}]] {
        if {$code < 0 || $code > 15} {
            continue
        }
        set above [decide $ideal $code]
        set probe [expr {$above ? $ideal - $best : $ideal + $best}]
        if {[decide $probe $code] == $above} {
            continue
        }
        set bracket [expr {$above ? [list $probe $ideal] : [list $ideal $probe]}]
        dict set offsets $code [expr {[threshold $code {*}$bracket] - $ideal}]
    }

    set bestCode ""
    dict for {code offset} $offsets {
        if {$bestCode eq "" || abs($offset) < abs([dict get $offsets $bestCode])} {
            set bestCode $code
        }
    }
    set after [dict get $offsets $bestCode]

    repeatCheck $beforeBracket

    variable measured $offsets
    dict set measured 8 $before
    variable flipCode $flip

    return [dict create \
        offset_before_mv [expr {abs($before) * 1e3}] \
        offset_after_mv [expr {abs($after) * 1e3}] \
        offset_before_signed_mv [expr {$before * 1e3}] \
        offset_after_signed_mv [expr {$after * 1e3}] \
        trim_code $bestCode \
        trim_flip $flip \
        trim_runs $runs \
        split_frames $splits]
}

# TRIM STEP AND RANGE
# The offsets at 0111 and at both ends of the range, from the offsets that the
# search has measured around the flip. The step 0111 to 1000 is bisected as
# finely as the offsets, the ends of the range more coarsely. A prediction from
# the step at the flip centres each bracket, which widens if it misses.
proc trim::span {} {
    variable measured
    variable flipCode
    variable resolution
    variable endResolution
    variable endSpan
    set ideal [expr {32 * [setting SIGNOFF_VREF 0.9] / 64.0}]
    set slope [expr {[dict get $measured [expr {$flipCode + 1}]] - [dict get $measured $flipCode]}]
    if {$slope == 0} {
        error "the two codes around the flip have the same offset, so the trim does not step"
    }
    foreach {code finest} [list 7 $resolution 0 $endResolution 15 $endResolution] {
        if {[dict exists $measured $code]} {
            continue
        }
        set guess [expr {$ideal + [dict get $measured $flipCode] + ($code - $flipCode) * $slope}]
        set width [expr {$code == 7 ? $endSpan / 2 : $endSpan}]
        dict set measured $code [expr {[threshold $code [expr {$guess - $width}] \
            [expr {$guess + $width}] $finest] - $ideal}]
    }
    return [dict create \
        trim_step_mv [expr {([dict get $measured 7] - [dict get $measured 8]) * 1e3}] \
        trim_range_0000_mv [expr {[dict get $measured 0] * 1e3}] \
        trim_range_1111_mv [expr {[dict get $measured 15] * 1e3}]]
}
