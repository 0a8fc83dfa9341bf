# Test-mode offset trim search on the transistor channel

source [file join [file dirname [info script]] decisions.tcl]

namespace eval trim {
    variable root [pwd]
    variable template [file join [file dirname [file normalize [info script]]] trim_step.sp]
    variable cache
    array set cache {}
    variable brackets [dict create]
    variable runs 0
    variable splits 0

    # FRAME TIMING OF THE TEST DECK
    # Reset is released before the first rising edge, which sets arm_close.
    # The switch closes at 5 ns and the judged frame's F0 is at 10 ns. Its
    # decisions are read 2 ns after the registering edges F1 and F2, and the
    # run stops there.
    variable period 5e-9
    variable firstF0 10e-9
    variable readAfter 2e-9
    variable strobes 2

    # SEARCH SETTINGS
    variable resolution 0.1e-3       ;# final bisection interval of the trimmed offsets, V
    variable trimSpan 6.4e-3         ;# bracket width for the codes around the flip, V
    variable widenings 2             ;# bracket widenings allowed before failing
    variable beforeResolution 0.4e-3 ;# bisection interval of the offset at the default code, V
    variable endResolution 0.2e-3    ;# bisection interval at the ends of the range, V
    variable endSpan 3.2e-3          ;# half-width of the bracket around a predicted offset, V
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

# DECK
# One frame at a fixed input and trim code, the first after reset. Its first
# strobe follows the DAC step, the second follows a decision at the same
# input, as the later bit cycles of a conversion do.
proc trim::deck {vin code} {
    variable template
    variable root
    variable period
    variable firstF0
    variable readAfter
    variable strobes
    set vdd [setting SIGNOFF_VDD]
    set fd [open $template]
    set text [read $fd]
    close $fd

    set measures {}
    for {set k 1} {$k <= $strobes} {incr k} {
        set t [expr {$firstF0 + $k * $period + $readAfter}]
        append measures [format ".meas tran q%d find v(cmp_q) at=%.4fn\n" $k [expr {$t * 1e9}]]
    }
    set stop [expr {$firstF0 + $strobes * $period + $readAfter + 0.5e-9}]

    set map [list \
        @HEADER@ [setting SIGNOFF_HEADER] \
        @NETLIST@ [setting SIGNOFF_NETLIST] \
        @ROOT@ $root \
        @VIN@ [format %.7f $vin] \
        @STOP@ [format %.2fn [expr {$stop * 1e9}]] \
        @MEASURES@ $measures]
    for {set bit 0} {$bit < 4} {incr bit} {
        lappend map @TRIM$bit@ [expr {(($code >> $bit) & 1) ? $vdd : 0}]
    }
    return [string map $map $text]
}

# SIMULATION
# A fresh batch run of the same seeded header and netlist, so the mismatch
# draw is the same in every run of one sample. The last strobe decides, and
# a frame whose strobes differ is counted.
proc trim::simulate {vin code} {
    variable runs
    variable splits
    variable strobes
    set dir [setting SIGNOFF_DIR]
    incr runs
    set name [file join $dir [format "step%03d" $runs]]
    set fd [open $name.sp w]
    puts $fd [deck $vin $code]
    close $fd
    if {[catch {exec ngspice -b $name.sp >& $name.log} message]} {
        error "ngspice failed on [file tail $name].sp: $message"
    }
    set fd [open $name.log]
    set text [read $fd]
    close $fd
    checkLog $text [file tail $name].log
    set names {}
    for {set k 1} {$k <= $strobes} {incr k} {
        lappend names q$k
    }
    set bit [decisions::frame $text $names [setting SIGNOFF_VDD] split]
    incr splits $split
    return $bit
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
        set cache($key) [simulate $vin $code]
    }
    return $cache($key)
}

# THRESHOLD BY BISECTION
# The decision is 1 above the threshold. Where an end of the bracket does
# not hold, that end is moved out by the bracket's width, a fixed number of
# times, and then the run fails.
proc trim::threshold {code low high {finest ""}} {
    variable resolution
    variable widenings
    variable brackets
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
    # a bracket halved down to the resolution must not take one more step
    # for a rounding error
    while {$high - $low > $finest * 1.001} {
        set middle [expr {($low + $high) / 2}]
        if {[decide $middle $code]} {
            set high $middle
        } else {
            set low $middle
        }
    }
    dict set brackets $code [list $low $high]
    return [expr {($low + $high) / 2}]
}

# PREDICTED THRESHOLD
# Bisected in a bracket centred on the offset that the step at the flip
# predicts for that code, which widens if the prediction misses.
proc trim::predicted {code width finest} {
    variable measured
    variable flipCode
    set ideal [expr {32 * [setting SIGNOFF_VREF 0.9] / 64.0}]
    set slope [expr {[dict get $measured [expr {$flipCode + 1}]] - [dict get $measured $flipCode]}]
    if {$slope == 0} {
        error "the two codes around the flip have the same offset, so the trim does not step"
    }
    set guess [expr {$ideal + [dict get $measured $flipCode] + ($code - $flipCode) * $slope}]
    return [expr {[threshold $code [expr {$guess - $width}] [expr {$guess + $width}] $finest] - $ideal}]
}

# REPEATED DRAW
# Runs the upper end of the kept code's final bracket again, past the cache.
# A different decision means the seed did not repeat the mismatch draw, which
# would make every step of the search compare a different circuit.
proc trim::repeatCheck {code} {
    variable cache
    variable brackets
    set high [lindex [dict get $brackets $code] 1]
    set first $cache([format "%.7f/%d" $high $code])
    if {[simulate $high $code] != $first} {
        error [format "a second run at %.4f mV, trim code %d, decided differently" \
            [expr {$high * 1e3}] $code]
    }
}

# SEARCH
proc trim::search {} {
    variable root
    variable trimSpan
    variable beforeResolution
    variable endSpan
    variable runs
    variable splits
    variable measured
    variable flipCode
    # ngspice waits for ever on a missing co-simulation file, so check first
    if {![file exists [file join $root build sar_ctrl]]} {
        error "build/sar_ctrl is missing: run make ctrl first"
    }
    set ideal [expr {32 * [setting SIGNOFF_VREF 0.9] / 64.0}]

    # flip code at the ideal threshold, by bisection over the codes once the
    # two ends of the range decide apart
    set lowEnd [decide $ideal 0]
    if {[decide $ideal 15] == $lowEnd} {
        error "every trim code decides $lowEnd at the ideal threshold, so the trim range does not cover the offset"
    }
    set lowCode 0
    set highCode 15
    while {$highCode - $lowCode > 1} {
        set middle [expr {($lowCode + $highCode) / 2}]
        if {[decide $ideal $middle] == $lowEnd} {
            set lowCode $middle
        } else {
            set highCode $middle
        }
    }
    set flip $lowCode

    # the two codes around the flip; each threshold lies on the side of the
    # ideal that its decision there gives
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

    # one code beyond each, which must decide as its neighbour does; a single
    # run at the best offset's distance shows whether its threshold is any
    # closer, and only then is it bisected
    foreach {code neighbour} [list [expr {$flip - 1}] $flip [expr {$flip + 2}] [expr {$flip + 1}]] {
        if {$code < 0 || $code > 15} {
            continue
        }
        set above [decide $ideal $code]
        if {$above != [decide $ideal $neighbour]} {
            error "trim code $code decides $above at the ideal threshold, against its neighbour $neighbour, so the trim is not monotonic"
        }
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
    set measured $offsets
    set flipCode $flip

    # offset at the default code 1000, more coarsely
    if {![dict exists $measured 8]} {
        dict set measured 8 [predicted 8 $endSpan $beforeResolution]
    }
    set before [dict get $measured 8]

    repeatCheck $bestCode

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

# REFINED THRESHOLD
# Bisects a measured code's final bracket further, from its cached ends.
proc trim::refine {code finest} {
    variable brackets
    variable measured
    set ideal [expr {32 * [setting SIGNOFF_VREF 0.9] / 64.0}]
    if {![dict exists $brackets $code]} {
        return [dict get $measured $code]
    }
    lassign [dict get $brackets $code] low high
    if {$high - $low <= $finest * 1.001} {
        return [dict get $measured $code]
    }
    return [expr {[threshold $code $low $high $finest] - $ideal}]
}

# TRIM STEP AND RANGE
# The offsets at 0111 and at both ends of the range, from the offsets that the
# search has measured around the flip. The step 0111 to 1000 is bisected as
# finely as the trimmed offsets, the ends of the range more coarsely.
proc trim::span {} {
    variable measured
    variable resolution
    variable endResolution
    variable endSpan
    foreach {code finest width} [list 7 $resolution [expr {$endSpan / 2}] 8 $resolution $endSpan \
            0 $endResolution $endSpan 15 $endResolution $endSpan] {
        if {[dict exists $measured $code]} {
            dict set measured $code [refine $code $finest]
        } else {
            dict set measured $code [predicted $code $width $finest]
        }
    }
    return [dict create \
        trim_step_mv [expr {([dict get $measured 7] - [dict get $measured 8]) * 1e3}] \
        trim_range_0000_mv [expr {[dict get $measured 0] * 1e3}] \
        trim_range_1111_mv [expr {[dict get $measured 15] * 1e3}]]
}
