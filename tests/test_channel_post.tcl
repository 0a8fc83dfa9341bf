# Short tests of the channel bench's waveform figures

source [file join [file dirname [info script]] harness.tcl]
source [file join [file dirname [info script]] .. benches channel_post.tcl]

# SYNTHETIC CHANNEL
# Each bit cycle the top plate settles exponentially to its new value one
# nanosecond after F, and the preamplifier output follows it with a lag.
set tau 0.15e-9
set lag 0.2e-9
set gainTrue 4.0

# dec toggles at every strobe, rising after riseDelay and falling after
# fallDelay, unless decisionsToggle is 0
set riseDelay 0.5e-9
set fallDelay 0.2e-9
set setupRise 0.1e-9
set setupFall 0.6e-9
set decisionsToggle 1

proc decisionAt {t strobeDelay} {
    if {!$::decisionsToggle} {
        return 0.0
    }
    set p $channel::period
    set sinceFirst [expr {$t - $strobeDelay - 2.5e-9}]
    set count [expr {int(floor($sinceFirst / $p))}]
    set into [expr {$sinceFirst - $count * $p}]
    # after strobe number count the level is high for odd counts
    set level [expr {$count % 2}]
    set delay [expr {$level ? $::riseDelay : $::fallDelay}]
    if {$into < $delay} {
        set level [expr {1 - $level}]
    }
    return [expr {$level ? 1.8 : 0.0}]
}

proc topAt {t} {
    set p $channel::period
    set n [expr {int(floor(($t - $channel::firstF0) / (7 * $p)))}]
    if {$n < 0} {
        return 0.9
    }
    set k [expr {int(floor(($t - [channel::frameStart $n]) / $p))}]
    set into [expr {$t - [channel::frameStart $n] - $k * $p - 1e-9}]
    set start [expr {0.9 + 0.1 * (($k % 2) ? 1 : -1)}]
    set end [expr {0.9 + 0.1 * (($k % 2) ? -1 : 1)}]
    if {$into < 0} {
        return $start
    }
    return [expr {$end + ($start - $end) * exp(-$into / $::tau)}]
}

# The input pin dips behind the source from each F6 and recovers with
# recoveryTau; kicks holds the dip of chosen frames' F6, negative for a pin
# above its source, and every other frame dips by 0.2 V.
set recoveryTau 1e-9
set kicks [dict create]

proc inputAt {t} {
    set p $channel::period
    set n [expr {int(floor(($t - $channel::firstF0 - 6 * $p) / (7 * $p)))}]
    set source [expr {0.3 + 0.02 * ($n % 5)}]
    set since [expr {$t - [channel::frameStart $n] - 6 * $p}]
    if {$n < 0 || $since >= $p} {
        return [list $source $source]
    }
    set kick [expr {[dict exists $::kicks $n] ? [dict get $::kicks $n] : 0.2}]
    return [list [expr {$source - $kick * exp(-$since / $::recoveryTau)}] $source]
}

proc makeTable {strobeDelay {codes ""} {dvalidOk 1}} {
    if {$codes eq ""} {
        set codes $channel::codes
    }
    set p $channel::period
    set stop [expr {[channel::frameStart 13] + 3e-9}]
    set table [dict create]
    for {set t 0.0} {$t <= $stop} {set t [expr {$t + 10e-12}]} {
        dict lappend table time $t
        dict lappend table top [topAt $t]
        dict lappend table pre [expr {$::gainTrue * ([topAt [expr {max(0, $t - $::lag)}]] - 0.9)}]
        set phase [expr {fmod($t - $strobeDelay, $p)}]
        dict lappend table strobe [expr {($phase >= 2.5e-9 && $phase < 5e-9) ? 1.8 : 0.0}]
        # frame n's code from the F0 of frame n + 1
        set n [expr {int(floor(($t - $channel::firstF0) / (7 * $p))) - 1}]
        set code [expr {$n >= 1 && $n <= [llength $codes] ? [lindex $codes [expr {$n - 1}]] : 0}]
        for {set bit 0} {$bit < 6} {incr bit} {
            dict lappend table d$bit [expr {(($code >> $bit) & 1) ? 1.8 : 0.0}]
        }
        set sinceF0 [expr {$t - [channel::frameStart [expr {$n + 1}]]}]
        dict lappend table dvalid [expr {$dvalidOk && $sinceF0 > 0.3e-9 && $sinceF0 < 5.3e-9 ? 1.8 : 0.0}]
        lassign [inputAt $t] input source
        dict lappend table input $input
        dict lappend table source $source
        dict lappend table i_vdda [expr {0.3e-3 * (1 + sin(2 * 3.141592653589793 * $t / (7 * $p)))}]
        dict lappend table i_vref 0.05e-3
        dict lappend table gain_p [expr {0.9 + 4e-3}]
        dict lappend table gain_m [expr {0.9 - 4e-3}]
        dict lappend table clock [expr {fmod($t, $p) >= 2.5e-9 ? 1.8 : 0.0}]
        dict lappend table decision [decisionAt $t $strobeDelay]
        dict lappend table setup_r $::setupRise
        dict lappend table setup_f $::setupFall
    }
    return $table
}

# WAVEFORM PRIMITIVES
set times {}
set settle {}
for {set i 0} {$i <= 2000} {incr i} {
    set t [expr {$i * 1e-12}]
    lappend times $t
    lappend settle [expr {1 - exp(-$t / 0.2e-9)}]
}
harness::equal "exponential leaves a 1 % band at 4.6 tau" {
    expr {[wave::lastExit $times $settle 1.0 0.01 0 2e-9] * 1e9}
} 0.921 0.002
harness::equal "falling exponential leaves its band at the same time" {
    set falling {}
    foreach v $settle { lappend falling [expr {1 - $v}] }
    expr {[wave::lastExit $times $falling 0.0 0.01 0 2e-9] * 1e9}
} 0.921 0.002
harness::equal "signal outside its band at the end exits at the end" {
    expr {[wave::lastExit $times $settle 1.0 0.001 0 1e-9] * 1e9}
} 1.0 1e-9
harness::equal "rising crossing of a ramp" {
    expr {[wave::cross {0 1e-9 2e-9} {0 1 2} 1.5 rise 0 2e-9] * 1e9}
} 1.5 1e-9
harness::fails "no falling crossing on a ramp" {
    wave::cross {0 1e-9 2e-9} {0 1 2} 1.5 fall 0 2e-9
} "*no fall crossing*"
harness::equal "average of a triangle" {
    wave::average {0 1 2} {0 2 0} 0 2
} 1.0 1e-12
harness::fails "mid-level bit fails" {
    wave::bit {0 1} {0.9 0.9} 0.5 1.8 d3
} "*d3*mid-level*"

# CHANNEL FIGURES ON A KNOWN WAVEFORM
set table [makeTable 0.3e-9]
set figures [channel::figures $table 1.8 0.9]
harness::equal "codes read back exactly" {dict get $figures code_error_lsb} 0
harness::equal "last code read" {dict get $figures code_12} 34
harness::equal "power from vdda and vref" {dict get $figures power_mw} 0.585 0.002
harness::equal "replica gain" {dict get $figures preamp_gain} 4.0 1e-6
# settled at F + 1 ns + tau ln(200 mV / 3.5 mV), strobe at F + 2.8 ns,
# preamplifier 0.2 ns later than the top plate
harness::equal "strobe margin at the preamplifier" {dict get $figures strobe_margin_ns} 0.993 0.015
harness::equal "strobe margin found at the preamplifier" {dict get $figures strobe_worst_at_preamp} 1

set early [channel::figures [makeTable -1.3e-9] 1.8 0.9]
harness::equal "early strobe gives a negative margin" {dict get $early strobe_margin_ns} -0.607 0.015

# LATCH-SIDE MARGIN
# Strobe at F + 2.8 ns, next F at F + 5 ns: rising decisions leave
# 2.2 - 0.5 - 0.1 = 1.6 ns, falling ones 2.2 - 0.2 - 0.6 = 1.4 ns.
harness::equal "latch margin takes the falling decision's setup" {dict get $figures latch_margin_ns} 1.4 0.015
set setupRise 0.6e-9
set setupFall 0.1e-9
harness::equal "latch margin with the setups exchanged" {
    dict get [channel::figures [makeTable 0.3e-9] 1.8 0.9] latch_margin_ns
} 1.1 0.015
set setupRise 0.1e-9
set setupFall 0.6e-9
set riseDelay 2.5e-9
harness::equal "decision after the edge gives a negative margin" {
    dict get [channel::figures [makeTable 0.3e-9] 1.8 0.9] latch_margin_ns
} -0.4 0.015
set riseDelay 0.5e-9
set decisionsToggle 0
harness::fails "dec that never changes fails" {
    channel::figures [makeTable 0.3e-9] 1.8 0.9
} "*dec never changes*"
set decisionsToggle 1
harness::equal "last crossing of a triangle" {
    lindex [wave::lastCross {0 1e-9 2e-9} {0 2 0} 1.0 0 2e-9] 1
} fall
harness::equal "no crossing on a flat line" {
    wave::lastCross {0 1e-9 2e-9} {0.5 0.5 0.5} 1.0 0 2e-9
} ""

set wrong $channel::codes
lset wrong 3 58
harness::equal "code two high" {channel::codeError [channel::codes [makeTable 0.3e-9 $wrong] 1.8]} 2
lset wrong 3 56
lset wrong 0 0
harness::equal "code two low" {channel::codeError [channel::codes [makeTable 0.3e-9 $wrong] 1.8]} 2
harness::fails "dvalid low fails" {channel::codes [makeTable 0.3e-9 "" 0] 1.8} "*dvalid is low*"
harness::equal "code read after the next frame's F0" {
    expr {[channel::readTime 3] * 1e9}
} 152.5 1e-6

# INPUT RECOVERY
# 0.2 V exp(-4.5) is 2.222 mV, 0.4 V exp(-4.5) is 4.444 mV and 0.3 V exp(-4.5)
# is 3.333 mV.
harness::equal "recovery of equal dips" {dict get $figures input_recovery_mv} 2.222 0.01
dict set kicks 3 0.4
dict set kicks 9 -0.3
set recovery [channel::inputRecovery [makeTable 0.3e-9]]
harness::equal "recovery takes the larger dip, early" {expr {[lindex $recovery 0] * 1e3}} 4.444 0.01
harness::equal "recovery names its frame, early" {lindex $recovery 1} 3
set kicks [dict create 3 0.3 9 -0.4]
set recovery [channel::inputRecovery [makeTable 0.3e-9]]
harness::equal "recovery takes the larger dip, late, pin above the source" {
    expr {[lindex $recovery 0] * 1e3}
} 4.444 0.01
harness::equal "recovery names its frame, late" {lindex $recovery 1} 9
set kicks [dict create 0 0.3 12 0.25]
harness::equal "recovery reads frame 0's F6, which starts the first judged sample" {
    lindex [channel::inputRecovery [makeTable 0.3e-9]] 1
} 0
set kicks [dict create 12 0.3]
harness::equal "recovery reads the F6 that ends the last judged conversion" {
    lindex [channel::inputRecovery [makeTable 0.3e-9]] 1
} 12
set recoveryTau 2e-9
set kicks [dict create]
harness::equal "slower recovery" {
    expr {[lindex [channel::inputRecovery [makeTable 0.3e-9]] 0] * 1e3}
} [expr {200 * exp(-2.25)}] 0.01
set recoveryTau 1e-9
harness::fails "table without the source fails" {
    channel::inputRecovery [dict remove [makeTable 0.3e-9] source]
} "*source is missing*"

# TABLE FILES
harness::equal "table file loads" {
    llength [wave::column [wave::load [file join [file dirname [info script]] cases channel_table_good.dat]] top]
} 3
harness::fails "garbled table fails" {
    wave::load [file join [file dirname [info script]] cases channel_table_garbled.dat]
} "*line 3*"
harness::fails "short row fails" {
    wave::load [file join [file dirname [info script]] cases channel_table_short.dat]
} "*line 4 has 2 values*"
harness::fails "missing vector fails" {
    wave::column [wave::load [file join [file dirname [info script]] cases channel_table_good.dat]] strobe
} "*strobe is missing*"

harness::finish
