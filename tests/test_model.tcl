# Short tests of the real-number channel model: parameter file and known answers

source [file join [file dirname [info script]] harness.tcl]

set root [file dirname [file dirname [file normalize [info script]]]]
set scratch [file join $root build model_tests]
file mkdir $scratch
set binary [file join $scratch channel_model_tb]
cd $root
exec iverilog -g2012 -s channel_model_tb -o $binary rtl/sar_ctrl.sv model/channel_model.sv \
    model/channel_model_tb.sv 2>@1

set unit 34.4
set vref 0.9
set lsb [expr {$vref / 64.0}]

proc readFile {path} {
    set fd [open $path]
    set text [read $fd]
    close $fd
    return $text
}

proc writeFile {path text} {
    set fd [open $path w]
    puts -nonewline $fd $text
    close $fd
}

# ideal.params with the keys in changes set to new values, "" removing a key
proc params {name changes} {
    set lines {}
    foreach line [split [readFile model/ideal.params] \n] {
        set key [lindex [regsub {#.*} $line ""] 0]
        if {$key ne "" && [dict exists $changes $key]} {
            set value [dict get $changes $key]
            if {$value eq ""} {
                continue
            }
            set line "$key $value"
        }
        lappend lines $line
    }
    set path [file join $::scratch $name.params]
    writeFile $path [join $lines \n]
    return $path
}

# Runs the model on the levels (in V) and returns {code vin split binary held
# opened} a conversion; the first level is the discarded frame
proc convert {paramsPath levels} {
    set steps [file join $::scratch steps.txt]
    set record [file join $::scratch record.txt]
    writeFile $steps [join $levels \n]\n
    file delete $record
    if {[catch {exec vvp -n $::binary +params=$paramsPath +steps=$steps +record=$record} output]} {
        error [string trim $output]
    }
    set rows {}
    set ended 0
    foreach line [split [string trim [readFile $record]] \n] {
        if {[lindex $line 0] eq "end"} {
            set ended [lindex $line 1]
            continue
        }
        lappend rows [lrange $line 1 end]
    }
    if {$ended != [llength $rows] || $ended != [llength $levels] - 1} {
        error "record ends with $ended of [llength $rows] rows"
    }
    return $rows
}

proc codes {paramsPath levels} {
    return [lmap row [convert $paramsPath $levels] {lindex $row 0}]
}

# Input of the first conversion, on a ramp of step LSB from start LSB, whose
# code is code or more
proc transition {paramsPath start step count code {between ""}} {
    set levels [list [expr {$start * $::lsb}]]
    for {set i 0} {$i < $count} {incr i} {
        if {$between ne ""} {
            lappend levels $between
        }
        lappend levels [expr {($start + $i * $step) * $::lsb}]
    }
    set rows [convert $paramsPath $levels]
    if {$between ne ""} {
        set rows [lmap {first second} $rows {set second}]
    }
    set i 0
    foreach row $rows {
        if {[lindex $row 0] >= $code} {
            return [expr {$start + $i * $step}]
        }
        incr i
    }
    error "no code $code on the ramp"
}

# PARAMETER FILE
set levels [list 0.1 0.2]
harness::fails "missing parameter file fails" {
    convert [file join $scratch none.params] $levels
} "*cannot open parameter file*"
harness::fails "missing key fails" {
    convert [params missing {cap_cn2_ff ""}] $levels
} "*key cap_cn2_ff missing*"
harness::fails "garbled value fails" {
    convert [params garbled {tau_in045_ns 0.0l}] $levels
} "*value of tau_in045_ns is not a number*"
harness::fails "value with a unit fails" {
    convert [params unit {cap_fixed_ff 34.4f}] $levels
} "*value of cap_fixed_ff is not a number*"
harness::fails "key without a value fails" {
    convert [params bare {offset_mv " "}] $levels
} "*offset_mv needs exactly one value*"
harness::fails "repeated key fails" {
    convert [params repeated [list noise_mv "0\nnoise_mv 0"]] $levels
} "*key noise_mv given twice*"
harness::fails "unknown key fails" {
    convert [params unknown [list seed "1\nspare_ff 3"]] $levels
} "*unknown key spare_ff*"
harness::fails "fractional seed fails" {
    convert [params seed {seed 2.5}] $levels
} "*value of seed is not a number*"
harness::equal "comments and exponents are read" {
    codes [params exponent {vref_v "9e-1  # reference" cap_fixed_ff 3.44E+01}] \
        [list 0.1 [expr {40.5 * $lsb}]]
} 40

# KNOWN CODES
set centres {2 7 13 18 23 29 34 40 45 50 56 61}
set levels [list [expr {2.5 * $lsb}]]
foreach n $centres {
    lappend levels [expr {($n + 0.5) * $lsb}]
}
harness::equal "ideal model gives the twelve centre codes" {
    codes model/ideal.params $levels
} $centres

# One more unit on cm4 raises the MSB step to 33 units of 65, so the mid
# transition falls to 64 * 32 / 65 LSB.
set expected [expr {64.0 * 32.0 / 65.0}]
harness::equal "mid transition with one more unit on cm4" {
    transition [params heavy_msb [list cap_cm4_ff [expr {17 * $unit}]]] 31.3 0.002 300 32
} $expected 0.003
# One more non-switching unit leaves the step at 32 of 65 units, so the
# transition rises to 64 * 33 / 65 LSB.
set expected [expr {64.0 * 33.0 / 65.0}]
harness::equal "mid transition with one more fixed unit" {
    transition [params heavy_top [list cap_fixed_ff [expr {2 * $unit}]]] 32.3 0.002 300 32
} $expected 0.003

# Offset and pedestal move the transition by their own amount, with their sign.
harness::equal "positive offset raises the mid transition" {
    transition [params offset {offset_mv 5}] 32.2 0.002 200 32
} [expr {32.0 + 5e-3 / $lsb}] 0.003
harness::equal "positive pedestal lowers the mid transition" {
    transition [params pedestal {pedestal_in000_mv 7 pedestal_in022_mv 7 pedestal_in045_mv 7 pedestal_in068_mv 7
        pedestal_in090_mv 7}] \
        31.4 0.002 200 32
} [expr {32.0 - 7e-3 / $lsb}] 0.003

# With tau 1 ns and every other frame at 0.9 V, each sample keeps exp(-5) of
# the step over the 5 ns from F6 to F0, where an aperture of -1 ns turns the
# switch off: x + (0.9 - x) exp(-5) = 0.45 at the transition.
set slow {tau_in000_ns 1 tau_in022_ns 1 tau_in045_ns 1 tau_in068_ns 1 tau_in090_ns 1}
set early {aperture_in000_ps -1000 aperture_in022_ps -1000 aperture_in045_ps -1000
    aperture_in068_ps -1000 aperture_in090_ps -1000}
set residue [expr {exp(-5.0)}]
set expected [expr {(0.45 - 0.9 * $residue) / (1.0 - $residue) / $lsb}]
harness::equal "tracking residue lowers the mid transition" {
    transition [params slow [concat $slow $early]] 31.6 0.002 150 32 0.9
} $expected 0.004

# With no aperture the switch turns off tau after F0, so the same step has
# 6 ns to settle.
set residue [expr {exp(-6.0)}]
set expected [expr {(0.45 - 0.9 * $residue) / (1.0 - $residue) / $lsb}]
harness::equal "turn-off tau after F0 leaves exp(-6) of the step" {
    transition [params slow_late $slow] 31.8 0.002 100 32 0.9
} $expected 0.004

# SAMPLING INSTANT
# A sine of 383 cycles in 128 conversions (85.5 MHz) gives the held top plate
# of each conversion, its source at F0 and the time of F0.
set rate [expr {1e9 / 35.0}]
set amplitude [expr {0.45 * pow(10, -1 / 20.0)}]
set pi [expr {acos(-1)}]

proc sine {paramsPath cycles count} {
    set record [file join $::scratch record.txt]
    file delete $record
    set hz [expr {$::rate * $cycles / $count}]
    if {[catch {exec vvp -n $::binary +params=$paramsPath +record=$record \
            +sine_amplitude_v=$::amplitude +sine_offset_v=0.45 +sine_hz=$hz +conversions=$count} output]} {
        error [string trim $output]
    }
    set rows {}
    foreach line [split [string trim [readFile $record]] \n] {
        if {[lindex $line 0] ne "end"} {
            lappend rows [list [lindex $line 2] [lindex $line 5] [lindex $line 6]]
        }
    }
    return $rows
}

proc apertures {name values} {
    set changes {}
    foreach input {000 022 045 068 090} value $values {
        lappend changes aperture_in${input}_ps $value
    }
    return [params $name $changes]
}

# Largest difference between the shift of each held value and that of the
# source over the same time.
proc shiftError {base moved seconds cycles count} {
    set omega [expr {2 * $::pi * $::rate * $cycles / $count}]
    set worst 0.0
    foreach a $base b $moved {
        lassign $a source held opened
        set expected [expr {$::amplitude * (sin($omega * ($opened * 1e-9 + $seconds))
                                            - sin($omega * $opened * 1e-9))}]
        set worst [expr {max($worst, abs([lindex $b 1] - $held - $expected))}]
    }
    return $worst
}

set base [sine model/ideal.params 383 128]
harness::equal "no aperture holds the source at F0" {
    tcl::mathfunc::max {*}[lmap row $base {expr {abs([lindex $row 1] - [lindex $row 0])}}]
} 0 3e-3
set moved [sine [apertures late {100 100 100 100 100}] 383 128]
harness::equal "aperture of 100 ps moves each sample by its slope times 100 ps" {
    shiftError $base $moved 100e-12 383 128
} 0 1e-4
harness::equal "the same samples read 100 ps off fail the check" {
    expr {[shiftError $base $moved 200e-12 383 128] > 5e-3}
} 1

# A tau of 0.5 ns lags a slow sine by 0.5 ns, which the later turn-off
# cancels: 5 cycles in 128 conversions (1.1 MHz) move 2.8 mV a ns at most.
set lagged [sine [params lagged {tau_in000_ns 0.5 tau_in022_ns 0.5 tau_in045_ns 0.5
    tau_in068_ns 0.5 tau_in090_ns 0.5}] 5 128]
harness::equal "tracking lag cancelled at the sampling instant" {
    tcl::mathfunc::max {*}[lmap row $lagged {expr {abs([lindex $row 1] - [lindex $row 0])}}]
} 0 1e-4

# An instant k v after F0 adds a second harmonic k A omega / 2 below the
# signal. Here k is 100 ps over 0.9 V, and the harmonic folds into bin 2.
proc binPower {values bin} {
    set count [llength $values]
    set re 0.0
    set im 0.0
    set n 0
    foreach value $values {
        set re [expr {$re + $value * cos(2 * $::pi * $bin * $n / $count)}]
        set im [expr {$im - $value * sin(2 * $::pi * $bin * $n / $count)}]
        incr n
    }
    return [expr {$re * $re + $im * $im}]
}

set tilted [lmap row [sine [apertures tilted {0 25 50 75 100}] 383 128] {lindex $row 1}]
set omega [expr {2 * $pi * $rate * 383 / 128}]
set expected [expr {20 * log10(100e-12 / 0.9 * $amplitude * $omega / 2)}]
harness::equal "aperture rising with the input gives its second harmonic" {
    expr {10 * log10([binPower $tilted 2] / [binPower $tilted 1])}
} $expected 0.1

harness::fails "turn-off before F0 fails" {
    sine [apertures before {-20 -20 -20 -20 -20}] 383 16
} "*turns off*after F0, outside*"
harness::fails "turn-off after the input step fails" {
    sine [apertures after {2500 2500 2500 2500 2500}] 383 16
} "*turns off*after F0, outside*"

# REFERENCE CHARGE
# Codes 0 and 63 draw 16 + 4 + 1 + 1/4 + 1/16 + 1/64 unit charges (C vref) in the
# split array. The binary array at code 63 tries and drops every capacitor:
# 16 + 20 + 9 + 4.25 + 2.0625 + 1.015625.
set ends [convert model/ideal.params [list 0.1 [expr {0.5 * $lsb}] [expr {63.5 * $lsb}]]]
set split [expr {21.328125 * $unit * $vref}]
harness::equal "split charge at code 0" {lindex $ends 0 2} $split 1e-3
harness::equal "split charge at code 63" {lindex $ends 1 2} $split 1e-3
harness::equal "binary charge at code 0" {lindex $ends 0 3} $split 1e-3
harness::equal "binary charge at code 63" {lindex $ends 1 3} [expr {52.328125 * $unit * $vref}] 1e-3

harness::finish
