# Short tests of the trim search's decision reader and search logic

source [file join [file dirname [info script]] harness.tcl]
source [file join [file dirname [info script]] .. benches trim_search.tcl]

set names {q1 q2 q3 q4 q5 q6}

# FRAME READER
harness::equal "frame of ones reads 1" {
    decisions::frame [harness::readCase trim_frame_ones.log] $names 1.8
} 1
harness::equal "split frame takes the last strobe" {
    decisions::frame [harness::readCase trim_frame_split.log] $names 1.8 split
} 0
harness::equal "split frame is counted" {
    decisions::frame [harness::readCase trim_frame_split.log] $names 1.8 split
    set split
} 1
harness::fails "missing decision fails" {
    decisions::frame [harness::readCase trim_frame_missing.log] $names 1.8
} "*q4 missing*"
harness::fails "mid-level decision fails" {
    decisions::frame [harness::readCase trim_frame_midlevel.log] $names 1.8
} "*q6*mid-level*"
harness::fails "garbled decision fails" {
    decisions::frame [harness::readCase trim_frame_garbled.log] $names 1.8
} "*q3*"
harness::equal "level scales with the supply" {
    decisions::levels "q1 = 1.40\nq2 = 0.30" {q1 q2} 1.62
} {1 0}

# SIMULATION LOG
harness::equal "clean log passes" {
    trim::checkLog [harness::readCase trim_frame_ones.log] step001.log
} ""
harness::fails "failed measure in the log fails" {
    trim::checkLog [harness::readCase trim_frame_missing.log] step001.log
} "*error: measure*"
harness::fails "second analysis in the log fails" {
    trim::checkLog [harness::readCase trim_log_rerun.log] step001.log
} "*can not be reused*"

# SEARCH ON A KNOWN COMPARATOR
# The simulated decision is replaced by an ideal comparator whose
# threshold moves by a fixed step per trim code.
proc fakeComparator {offset step {polarity 1}} {
    set ::fake [list $offset $step $polarity]
}
proc idealComparator {vin code} {
    lassign $::fake offset step polarity
    set threshold [expr {0.45 + $offset + $step * ($code - 8)}]
    return [expr {$polarity > 0 ? $vin > $threshold : $vin < $threshold}]
}
proc trim::simulate {vin code} {
    return [idealComparator $vin $code]
}
proc runSearch {} {
    array unset trim::cache
    set trim::brackets [dict create]
    set ::env(SIGNOFF_VREF) 0.9
    return [trim::search]
}

fakeComparator 7.3e-3 -3e-3
# the default code is bisected to 0.4 mV, the kept code to 0.1 mV
harness::equal "positive offset before trim" {dict get [runSearch] offset_before_mv} 7.3 0.2
harness::equal "positive offset after trim" {dict get [runSearch] offset_after_mv} 1.3 0.05
harness::equal "positive offset picks code 10" {dict get [runSearch] trim_code} 10

fakeComparator -12.4e-3 2.5e-3
harness::equal "negative offset before trim" {dict get [runSearch] offset_before_mv} 12.4 0.2
harness::equal "negative offset keeps its sign" {dict get [runSearch] offset_before_signed_mv} -12.4 0.2
harness::equal "negative offset after trim" {dict get [runSearch] offset_after_mv} 0.1 0.05
harness::equal "negative offset picks code 13" {dict get [runSearch] trim_code} 13

# STEP AND RANGE ON A KNOWN COMPARATOR
fakeComparator 7.3e-3 -3e-3
runSearch
set span [trim::span]
harness::equal "step from 0111 to 1000" {dict get $span trim_step_mv} 3.0 0.1
harness::equal "range end at 0000" {dict get $span trim_range_0000_mv} 31.3 0.2
harness::equal "range end at 1111" {dict get $span trim_range_1111_mv} -13.7 0.2

fakeComparator -12.4e-3 2.5e-3
runSearch
set span [trim::span]
harness::equal "rising trim: step keeps its sign" {dict get $span trim_step_mv} -2.5 0.1
harness::equal "rising trim: range end at 0000" {dict get $span trim_range_0000_mv} -32.4 0.2
harness::equal "rising trim: range end at 1111" {dict get $span trim_range_1111_mv} 5.1 0.2

harness::fails "a trim that does not step fails" {
    set trim::measured [dict create 5 1e-3 6 1e-3 8 2e-3]
    set trim::flipCode 5
    trim::span
} "*does not step*"

# a trim whose carry from 0111 to 1000 is short: code 7 beats codes 8 and 9
proc trim::simulate {vin code} {
    set shift [dict get {0 21 1 18 2 15 3 12 4 9 5 6 6 3.5 7 -3.5 8 -2 9 -5 10 -8 11 -11 12 -14 13 -17 14 -20 15 -23} $code]
    return [expr {$vin > 0.45 + 4e-3 + $shift * 1e-3}]
}
harness::equal "short carry: flip between codes 8 and 9" {dict get [runSearch] trim_flip} 8
harness::equal "short carry: code beyond the flip is kept" {dict get [runSearch] trim_code} 7
harness::equal "short carry: offset of that code" {dict get [runSearch] offset_after_signed_mv} 0.5 0.06
harness::equal "short carry: step read at 0111, not predicted" {
    runSearch
    dict get [trim::span] trim_step_mv
} -1.5 0.1

# a trim that turns back beside the flip: code 7 decides like code 9
proc trim::simulate {vin code} {
    set shift [dict get {0 21 1 18 2 15 3 12 4 9 5 6 6 3 7 -6 8 1.5 9 -4 10 -7 11 -10 12 -13 13 -16 14 -19 15 -22} $code]
    return [expr {$vin > 0.45 + $shift * 1e-3}]
}
harness::fails "a trim that is not monotonic beside the flip fails" {runSearch} "*not monotonic*"

# a mismatch draw that changes from run to run: a lone run repeated at the
# same input and code decides the other way
fakeComparator 0.0 -3e-3
array set ::seen {}
proc trim::simulate {vin code} {
    set bit [idealComparator $vin $code]
    if {[info exists ::seen($vin/$code)]} {
        set bit [expr {!$bit}]
    }
    set ::seen($vin/$code) 1
    return $bit
}
harness::fails "a draw that changes between runs fails" {runSearch} "*second run*decided differently*"
proc trim::simulate {vin code} {
    return [idealComparator $vin $code]
}

fakeComparator 60e-3 -3e-3
harness::fails "offset beyond the trim range fails" {runSearch} "*does not cover the offset*"

fakeComparator 2e-3 -3e-3 -1
harness::fails "inverted decision fails" {runSearch} "*no decision flip*"

# the default code sits 60 mV below the line through the codes at the flip
proc trim::simulate {vin code} {
    set shift [expr {$code == 8 ? -60.0 : -3.0 * ($code - 6)}]
    return [expr {$vin > 0.45 + 1e-3 + $shift * 1e-3}]
}
harness::fails "a default code beyond the widened bracket fails" {runSearch} "*no decision flip*trim code 8*"
proc trim::simulate {vin code} {
    return [idealComparator $vin $code]
}

# BISECTION COUNT
# A 6.4 mV bracket reaches 0.1 mV in six halvings after its two ends, and
# 0.4 mV in four, also where the bracket's ends carry rounding errors.
fakeComparator 1.3e-3 -3e-3
array unset trim::cache
set ::calls 0
proc trim::simulate {vin code} {
    incr ::calls
    return [idealComparator $vin $code]
}
harness::equal "a bracket halved to the resolution takes six steps after its ends" {
    trim::threshold 8 0.45 0.4564
    set ::calls
} 8
harness::equal "a predicted bracket halved to 0.4 mV takes four steps after its ends" {
    fakeComparator 7.1e-3 -3e-3
    array unset trim::cache
    set ::calls 0
    set guess [expr {0.45 + 0.35e-3 + (8 - 10) * (-3.05e-3 - 0.35e-3)}]
    trim::threshold 8 [expr {$guess - 3.2e-3}] [expr {$guess + 3.2e-3}] 0.4e-3
    set ::calls
} 6
proc trim::simulate {vin code} {
    return [idealComparator $vin $code]
}

# DECK TEXT
set ::env(SIGNOFF_VDD) 1.62
set ::env(SIGNOFF_HEADER) /run/header.spice
set ::env(SIGNOFF_NETLIST) /run/cells.spice
set text [trim::deck 0.4512 9]
harness::equal "deck reads the second strobe after F2" {
    regexp {q2 find v\(cmp_q\) at=(\S+)n} $text -> at
    set at
} 22.0000
harness::equal "deck reads no third strobe" {regexp {q3 find} $text} 0
harness::equal "deck stops after the last read" {
    regexp {\.tran 100p (\S+)n} $text -> stop
    set stop
} 22.50
harness::equal "deck holds the input" {
    regexp {vlevel vin_source 0 (\S+)} $text -> level
    set level
} 0.4512000
harness::equal "deck sets trim bits 3 and 0 of code 9 high" {
    regexp {vtrim3 trim3_pin 0 (\S+)} $text -> bit3
    regexp {vtrim0 trim0_pin 0 (\S+)} $text -> bit0
    list $bit3 $bit0
} {1.62 1.62}
harness::equal "deck sets trim bits 2 and 1 of code 9 low" {
    regexp {vtrim2 trim2_pin 0 (\S+)} $text -> bit2
    regexp {vtrim1 trim1_pin 0 (\S+)} $text -> bit1
    list $bit2 $bit1
} {0 0}
harness::equal "deck includes the seeded header" {
    expr {[string first ".include /run/header.spice" $text] >= 0}
} 1

harness::finish
