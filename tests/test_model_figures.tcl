# Short tests of the model bench's figures

source [file join [file dirname [info script]] harness.tcl]
source [file join [file dirname [info script]] .. benches model_figures.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases]
set pi [expr {acos(-1)}]

# IDEAL QUANTISER
# Code k from k LSB up, clamped to 0 and 63. A threshold list moves single
# transitions, in LSB.
proc quantise {v {thresholds ""}} {
    if {$thresholds eq ""} {
        return [expr {max(0, min(63, int(floor($v))))}]
    }
    set code 0
    foreach edge $thresholds {
        if {$v >= $edge} {
            incr code
        }
    }
    return $code
}

proc ramp {{thresholds ""}} {
    set codes {}
    for {set k -64} {$k <= 66 * 32} {incr k} {
        lappend codes [quantise [expr {$k / 32.0}] $thresholds]
    }
    return $codes
}

proc edges {moves} {
    set result {}
    for {set k 1} {$k <= 63} {incr k} {
        lappend result [expr {[dict exists $moves $k] ? [dict get $moves $k] : double($k)}]
    }
    return $result
}

proc sine {count cycles amplitude {third 0}} {
    set samples {}
    for {set n 0} {$n < $count} {incr n} {
        set phase [expr {2 * $::pi * $cycles * $n / $count}]
        lappend samples [expr {$amplitude * sin($phase) + $third * sin(3 * $phase)}]
    }
    return $samples
}

# LINEARITY
set ideal [ramp]
harness::equal "ideal quantiser: worst DNL 0" {lindex [figures::linearity $ideal 64] 0} 0 1e-9
harness::equal "ideal quantiser: worst INL 0" {lindex [figures::linearity $ideal 64] 1} 0 1e-9

# code 20 missing, codes 19 and 21 half an LSB off, code 39 three quarters wide
set early [ramp [edges {20 20.5 21 20.5 40 40.75}]]
lassign [figures::dnlInl $early 64] dnl inl
harness::equal "missing code reads DNL -1" {lindex $dnl 19} -1 1e-9
harness::equal "wide code reads its DNL" {lindex $dnl 38} 0.75 1e-9
harness::equal "missing code before a wide one: worst DNL" {lindex [figures::linearity $early 64] 0} 1 1e-9
harness::equal "missing code before a wide one: worst code" {lindex [figures::linearity $early 64] 2} 20

# the same with the missing code above the wide one
set late [ramp [edges {20 20.75 40 40.5 41 40.5}]]
harness::equal "missing code after a wide one: DNL" {lindex [lindex [figures::dnlInl $late 64] 0] 39} -1 1e-9
harness::equal "missing code after a wide one: worst code" {lindex [figures::linearity $late 64] 2} 40

# one transition late by a quarter LSB
set shifted [ramp [edges {30 30.25}]]
harness::equal "late transition: signed INL" {lindex [lindex [figures::dnlInl $shifted 64] 1] 29} 0.25 1e-9
harness::equal "late transition: worst INL" {lindex [figures::linearity $shifted 64] 1} 0.25 1e-9
harness::equal "late transition: worst INL transition" {lindex [figures::linearity $shifted 64] 3} 30

# a gain error moves no end-point DNL or INL
set scaled {}
for {set k -64} {$k <= 66 * 32} {incr k} {
    lappend scaled [quantise [expr {$k / 32.0 * 1.03125}]]
}
harness::equal "gain error: worst DNL" {lindex [figures::linearity $scaled 64] 0} 0 0.05

harness::fails "ramp short of code 63" {figures::linearity [lrange $ideal 0 1000] 64} "*both end codes*"
harness::fails "code out of range" {figures::linearity [concat $ideal 64] 64} "*outside*"

# WORST PICK
harness::equal "worst pick, larger second" {figures::worst {0.3 -1.0 0.2}} {-1.0 1}
harness::equal "worst pick, larger first" {figures::worst {-1.0 0.3 0.2}} {-1.0 0}
harness::equal "worst pick, positive" {figures::worst {-0.4 0.6}} {0.6 1}

# SNDR
set amplitude [expr {32 * pow(10, -1 / 20.0)}]
set codes {}
foreach x [sine 1024 511 $amplitude] {
    lappend codes [quantise [expr {32 + $x}]]
}
harness::equal "ideal 6-bit quantiser, -1 dBFS near fs/2" {figures::sndr $codes 511} 36.9 0.5
harness::equal "third harmonic 40 dB down" {figures::sndr [sine 1024 511 1.0 0.01] 511} 40.0 0.01
harness::equal "third harmonic 20 dB down, coherent at 13 cycles" {figures::sndr [sine 256 13 2.0 0.2] 13} 20.0 0.01
harness::fails "pure sine has no SNDR" {figures::sndr [sine 256 13 1.0] 13} "*unbounded*"
harness::fails "input at half the sample rate" {figures::sndr [sine 256 13 1.0 0.1] 128} "*half the sample rate*"

# An input above half the sample rate folds back onto its alias.
harness::equal "85.69 MHz folds onto bin 1" {figures::signalBin 3071 1024} 1
harness::equal "42.83 MHz folds onto bin 511" {figures::signalBin 1535 1024} 511
harness::equal "14.26 MHz stays in bin 511" {figures::signalBin 511 1024} 511
harness::fails "a whole number of sample rates folds onto DC" {figures::signalBin 2048 1024} "*DC*"
harness::fails "cycles must be a whole number" {figures::signalBin 3071.5 1024} "*not a positive*"
set codes {}
foreach x [sine 1024 3071 $amplitude] {
    lappend codes [quantise [expr {32 + $x}]]
}
harness::equal "ideal 6-bit quantiser, -1 dBFS at three times the sample rate less one bin" {
    figures::sndr $codes 3071
} 36.9 0.5
harness::equal "third harmonic 40 dB down, above half the sample rate" {
    figures::sndr [sine 1024 3071 1.0 0.01] 3071
} 40.0 0.01
harness::fails "too few samples" {figures::sndr {1 2 3} 1} "*too few*"

# ENERGY AND AGREEMENT
harness::equal "energy ratio" {figures::energyRatio {{0 1 0.1 600 1000} {1 2 0.2 300 500}}} 0.6 1e-12
harness::fails "no conventional charge" {figures::energyRatio {{0 1 0.1 600 0}}} "*cannot be compared*"
harness::equal "agreement, larger second" {figures::agreement {5 10 20} {4 13 20}} 3
harness::equal "agreement, larger first" {figures::agreement {5 10 20} {8 11 20}} 3
harness::equal "agreement, model below" {figures::agreement {2 61} {2 63}} 2
harness::fails "agreement over unequal lists" {figures::agreement {5 10} {5 10 20}} "*against*"

# PARAMETER FILES
harness::equal "parameter file read" {dict get [figures::readParameters [file join $cases model_params_good.params]] offset_mv} -3.5
harness::equal "parameter file keys" {dict size [figures::readParameters [file join $cases model_params_good.params]]} 32
harness::fails "parameter file missing a key" {figures::readParameters [file join $cases model_params_missing_key.params]} "*no cap_fixed_ff*"
harness::fails "parameter file garbled" {figures::readParameters [file join $cases model_params_garbled.params]} "*tau_in045_ns is not a number*"
harness::fails "parameter file repeats a key" {figures::readParameters [file join $cases model_params_repeated.params]} "*twice*"
harness::fails "parameter file missing" {figures::readParameters [file join $cases no_such.params]} "*missing*"

# RECORD FILES
harness::equal "record file read" {figures::codes [figures::readRecord [file join $cases model_record_good.txt]]} {2 61 7}
harness::fails "record file garbled" {figures::readRecord [file join $cases model_record_garbled.txt]} "*not a number*"
harness::fails "record file in the five-field form" {figures::readRecord [file join $cases model_record_five_fields.txt]} "*5 fields*"
harness::fails "record file without its end line" {figures::readRecord [file join $cases model_record_unfinished.txt]} "*no end line*"
harness::fails "record file missing" {figures::readRecord [file join $cases no_such.txt]} "*missing*"

harness::finish
