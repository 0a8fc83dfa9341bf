# Figures of the model bench: records, linearity, SNDR, energy and agreement

namespace eval figures {
    variable parameterKeys {vref_v lsb_v cap_cm4_ff cap_cm3_ff cap_cm2_ff cap_cm1_ff cap_cm0_ff
        cap_cmt_ff cap_cn4_ff cap_cn3_ff cap_cn2_ff cap_cn1_ff cap_cn0_ff cap_fixed_ff
        tau_in000_ns tau_in022_ns tau_in045_ns tau_in068_ns tau_in090_ns
        pedestal_in000_mv pedestal_in022_mv pedestal_in045_mv pedestal_in068_mv pedestal_in090_mv
        aperture_in000_ps aperture_in022_ps aperture_in045_ps aperture_in068_ps aperture_in090_ps
        offset_mv noise_mv seed}
}

proc figures::readFile {path what} {
    if {![file isfile $path]} {
        error "$what $path is missing"
    }
    set fd [open $path]
    set text [read $fd]
    close $fd
    return $text
}

# PARAMETER FILE
# One "key value" a line, # comments; every key exactly once, each a number.
proc figures::readParameters {path} {
    variable parameterKeys
    set result [dict create]
    set number 0
    foreach line [split [readFile $path "parameter file"] \n] {
        incr number
        set line [string trim [regsub {#.*$} $line ""]]
        if {$line eq ""} {
            continue
        }
        if {[llength $line] != 2} {
            error "parameter file line $number is not a key and a value: $line"
        }
        lassign $line key value
        if {$key ni $parameterKeys} {
            error "parameter file line $number: unknown key $key"
        }
        if {[dict exists $result $key]} {
            error "parameter file line $number: $key is given twice"
        }
        if {![string is double -strict $value] || [string match -nocase *n* $value]} {
            error "parameter file line $number: $key is not a number: $value"
        }
        dict set result $key $value
    }
    foreach key $parameterKeys {
        if {![dict exists $result $key]} {
            error "parameter file has no $key"
        }
    }
    return $result
}

# RECORD FILE
# "index code vin_v charge_split_fc charge_binary_fc held_v opened_ns" a
# conversion, closed by "end N". vin_v is the input at F0 and held_v the top
# plate once the switch has turned off. Returns the records as lists in that
# order.
proc figures::readRecord {path} {
    set records {}
    set ended ""
    set number 0
    foreach line [split [readFile $path "record file"] \n] {
        incr number
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {$ended ne ""} {
            error "record file line $number follows its end line"
        }
        if {[regexp {^end\s+(\d+)$} $line -> ended]} {
            continue
        }
        if {[llength $line] != 7} {
            error "record file line $number has [llength $line] fields: $line"
        }
        lassign $line index code vin split binary held opened
        if {$index ne [llength $records]} {
            error "record file line $number has index $index, expected [llength $records]"
        }
        if {![string is integer -strict $code] || $code < 0 || $code > 63} {
            error "record file line $number: code $code is not 0 to 63"
        }
        foreach value [list $vin $split $binary $held $opened] {
            if {![string is double -strict $value] || [string match -nocase *n* $value]} {
                error "record file line $number: $value is not a number"
            }
        }
        lappend records [list $index $code $vin $split $binary $held $opened]
    }
    if {$ended eq ""} {
        error "record file $path has no end line, so the run did not finish"
    }
    if {$ended != [llength $records]} {
        error "record file ends with $ended records but holds [llength $records]"
    }
    if {[llength $records] == 0} {
        error "record file $path holds no conversion"
    }
    return $records
}

proc figures::codes {records} {
    return [lmap record $records {lindex $record 1}]
}

# WORST
# The signed value of largest magnitude and its position; the first wins a tie.
proc figures::worst {values} {
    set best ""
    set where ""
    set position 0
    foreach value $values {
        if {$best eq "" || abs($value) > abs($best)} {
            set best $value
            set where $position
        }
        incr position
    }
    if {$best eq ""} {
        error "no values to pick the worst from"
    }
    return [list $best $where]
}

# CODE TRANSITIONS OF A RAMP
# The ramp rises by equal steps, so the transition into code k lies after as
# many steps as there are conversions below k. Noise may reorder codes near a
# transition without moving it. Transition k is counted for k = 1 to top.
proc figures::transitions {codes levels} {
    set counts [lrepeat $levels 0]
    foreach code $codes {
        if {$code < 0 || $code >= $levels} {
            error "code $code is outside 0 to [expr {$levels - 1}]"
        }
        lset counts $code [expr {[lindex $counts $code] + 1}]
    }
    if {[lindex $counts 0] == 0 || [lindex $counts end] == 0} {
        error "the ramp does not reach both end codes"
    }
    set result {}
    set below 0
    for {set k 1} {$k < $levels} {incr k} {
        incr below [lindex $counts [expr {$k - 1}]]
        lappend result $below
    }
    return $result
}

# DNL AND INL
# Against the end-point line through the first and last transitions, in LSB.
# DNL is given for codes 1 to levels - 2, INL for transitions 1 to levels - 1.
proc figures::dnlInl {codes levels} {
    set edges [transitions $codes $levels]
    set width [expr {double([lindex $edges end] - [lindex $edges 0]) / ($levels - 2)}]
    if {$width <= 0} {
        error "the ramp's first and last transitions coincide"
    }
    set dnl {}
    for {set k 0} {$k < [llength $edges] - 1} {incr k} {
        lappend dnl [expr {([lindex $edges [expr {$k + 1}]] - [lindex $edges $k]) / $width - 1}]
    }
    set inl {}
    for {set k 0} {$k < [llength $edges]} {incr k} {
        lappend inl [expr {([lindex $edges $k] - [lindex $edges 0]) / $width - $k}]
    }
    return [list $dnl $inl]
}

# Worst |DNL| and |INL| with the code of each.
proc figures::linearity {codes levels} {
    lassign [dnlInl $codes $levels] dnl inl
    lassign [worst $dnl] dnlWorst dnlAt
    lassign [worst $inl] inlWorst inlAt
    return [list [expr {abs($dnlWorst)}] [expr {abs($inlWorst)}] [expr {$dnlAt + 1}] [expr {$inlAt + 1}]]
}

# SIGNAL BIN
# An input above half the sample rate folds back: cycles per record reduced
# modulo the record, and mirrored about its middle.
proc figures::signalBin {cycles count} {
    if {![string is integer -strict $cycles] || $cycles <= 0} {
        error "$cycles is not a positive number of cycles"
    }
    set bin [expr {$cycles % $count}]
    set bin [expr {min($bin, $count - $bin)}]
    if {$bin == 0 || 2 * $bin == $count} {
        error "$cycles cycles in $count samples fold onto DC or half the sample rate"
    }
    return $bin
}

# SNDR OF A COHERENT RECORD
# The record holds exactly cycles periods of the input, so the signal sits in
# one bin; everything else but DC is noise and distortion.
proc figures::sndr {samples cycles} {
    set count [llength $samples]
    if {$count < 16} {
        error "$count samples are too few for an SNDR"
    }
    set cycles [signalBin $cycles $count]
    set mean [expr {[tcl::mathop::+ {*}$samples] / double($count)}]
    set total 0.0
    set re 0.0
    set im 0.0
    set step [expr {2 * acos(-1) * $cycles / $count}]
    set n 0
    foreach sample $samples {
        set x [expr {$sample - $mean}]
        set total [expr {$total + $x * $x}]
        set re [expr {$re + $x * cos($step * $n)}]
        set im [expr {$im - $x * sin($step * $n)}]
        incr n
    }
    set signal [expr {2 * ($re * $re + $im * $im) / $count}]
    set rest [expr {$total - $signal}]
    if {$signal <= 0} {
        error "no signal in the record"
    }
    if {$rest <= 0} {
        error "no noise or distortion left in the record, so the SNDR is unbounded"
    }
    return [expr {10 * log10($signal / $rest)}]
}

# REFERENCE ENERGY, split over conventional, from the same conversions
proc figures::energyRatio {records} {
    set split 0.0
    set binary 0.0
    foreach record $records {
        set split [expr {$split + [lindex $record 3]}]
        set binary [expr {$binary + [lindex $record 4]}]
    }
    if {$binary <= 0 || $split < 0} {
        error [format "reference charge of %.4g fC split and %.4g fC conventional cannot be compared" $split $binary]
    }
    return [expr {$split / $binary}]
}

# AGREEMENT, worst |model - transistor| code
proc figures::agreement {model transistor} {
    if {[llength $model] != [llength $transistor] || [llength $model] == 0} {
        error "[llength $model] model codes against [llength $transistor] transistor codes"
    }
    set differences [lmap a $model b $transistor {expr {$a - $b}}]
    return [expr {abs([lindex [worst $differences] 0])}]
}
