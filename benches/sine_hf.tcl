# Transistor channel and model on the same sine samples near 71 MHz (make sine-hf)

source [file join [file dirname [file normalize [info script]]] model.tcl]

namespace eval sine {
    variable cycles 159             ;# in 64 conversions: 70.98 MHz
    variable record 64
    variable dbfs -1.0
    variable tolerance 0.5          ;# dB between the two error powers
    variable trim 8                 ;# 1000, where the model bench takes the offset
    variable modelFirstOpening 50.0 ;# ns, F0 of channel_model_tb's first recorded frame
}

proc sine::hz {} {
    variable cycles
    variable record
    return [expr {$cycles / double($record) / (7 * $channel::period)}]
}

proc sine::amplitude {vref} {
    variable dbfs
    return [expr {$vref / 2 * pow(10, $dbfs / 20.0)}]
}

# DECK
# The model bench's transistor conversion, with the stepped source replaced by
# the sine and the codes of count frames measured. The clock's falling edge
# at F0 of frame 1 is the time origin of the samples.
proc sine::deck {count vref} {
    variable trim
    set out {}
    set inStep 0
    set found {}
    foreach line [split [model::channelDeck $trim] \n] {
        if {$inStep && [string match +* $line]} {
            continue
        }
        set inStep 0
        if {[regexp {^vstep\s+vin_source\s+0\s} $line]} {
            set inStep 1
            lappend found source
            lappend out [format "vsine vin_source 0 sin(%.6f %.6f %.6f 0 0 0)" \
                [expr {$vref / 2}] [amplitude $vref] [hz]]
            continue
        }
        if {[regexp {^\.tran\s+(\S+)\s+\S+} $line -> step]} {
            lappend found tran
            set stop [expr {[channel::frameStart $count] + 7 * $channel::period}]
            lappend out ".tran $step [model::ns $stop]"
            continue
        }
        if {[regexp {^\.meas tran f\d\d_} $line]} {
            continue
        }
        if {[regexp {^\.end\s*$} $line]} {
            lappend found end
            lappend out ".save v(clk)"
            lappend out [format ".meas tran f0_clk when v(clk)='vdd/2' fall=1 td=%s" \
                [model::ns [expr {[channel::frameStart 1] - 1e-9}]]]
            for {set n 1} {$n <= $count} {incr n} {
                set t [expr {[channel::frameStart $n] + 6 * $channel::period + $channel::readAfter}]
                foreach bit {valid 5 4 3 2 1 0} {
                    set node [expr {$bit eq "valid" ? "dvalid" : "dout$bit"}]
                    lappend out [format ".meas tran f%02d_%s find v(%s) at=%s" $n $bit $node [model::ns $t]]
                }
            }
        }
        lappend out $line
    }
    foreach part {source tran end} {
        if {$part ni $found} {
            error "the channel deck has no $part line to replace"
        }
    }
    return [join $out \n]
}

# CODES, frame by frame from the deck's measures
proc sine::codes {log count vdd} {
    set codes {}
    for {set n 1} {$n <= $count} {incr n} {
        set code 0
        foreach bit {valid 5 4 3 2 1 0} {
            set name [format f%02d_%s $n $bit]
            set level [model::value $log $name]
            if {$level > 0.2 * $vdd && $level < 0.8 * $vdd} {
                error [format "%s at %.3f V is mid-level" $name $level]
            }
            set high [expr {$level > 0.5 * $vdd}]
            if {$bit eq "valid"} {
                if {!$high} {
                    error "frame $n: dvalid is low when the code is read"
                }
            } else {
                set code [expr {2 * $code + $high}]
            }
        }
        lappend codes $code
    }
    return $codes
}

# Source values at the openings of frames 1 to count, from the first F0 (s)
proc sine::sources {first count vref} {
    set omega [expr {2 * acos(-1) * [hz]}]
    set result {}
    for {set n 0} {$n < $count} {incr n} {
        set t [expr {$first + 7 * $channel::period * $n}]
        lappend result [expr {$vref / 2 + [amplitude $vref] * sin($omega * $t)}]
    }
    return $result
}

# ERROR POWER
# Code less the ideal code of the source (k from k LSB up, 0 to 63), mean
# square in LSB squared, in dB. Empty when every code is ideal.
proc sine::idealCode {level lsb} {
    return [expr {max(0, min(63, int(floor($level / $lsb))))}]
}

proc sine::errorPowerDb {codes sources lsb} {
    if {[llength $codes] != [llength $sources] || [llength $codes] == 0} {
        error "[llength $codes] codes against [llength $sources] source values"
    }
    set sum 0.0
    foreach code $codes level $sources {
        if {![string is integer -strict $code] || $code < 0 || $code > 63} {
            error "code $code is not 0 to 63"
        }
        set sum [expr {$sum + ($code - [idealCode $level $lsb]) ** 2}]
    }
    if {$sum == 0} {
        return ""
    }
    return [expr {10 * log10($sum / [llength $codes])}]
}

# Both error powers within tolerance dB, or both nil
proc sine::agree {transistor model tolerance} {
    if {$transistor eq "" || $model eq ""} {
        return [expr {$transistor eq $model}]
    }
    return [expr {abs($transistor - $model) <= $tolerance}]
}

# The model must have seen the transistors' samples, one for one.
proc sine::checkSamples {modelSources sources} {
    if {[llength $modelSources] != [llength $sources]} {
        error "[llength $modelSources] model samples against [llength $sources] transistor samples"
    }
    set n 0
    foreach a $modelSources b $sources {
        incr n
        if {abs($a - $b) > 5e-6} {
            error [format "sample %d: the model's source is %.6f V, the transistors' %.6f V" $n $a $b]
        }
    }
}

proc sine::parameterFile {} {
    set path [model::setting SINE_HF_PARAMS \
        [file join $model::root build signoff invar_split spec model ss_cold channel.params]]
    if {![file isfile $path]} {
        error "$path is missing: give SINE_HF_PARAMS or finish a sign-off run"
    }
    figures::readParameters $path
    return $path
}

proc sine::show {value} {
    return [expr {$value eq "" ? "none (every code ideal)" : [format %.3f $value]}]
}

# MAIN
proc sine::main {} {
    variable record
    variable tolerance
    variable modelFirstOpening
    set count [model::setting SINE_HF_CONVERSIONS $record]
    if {![string is integer -strict $count] || $count < 1 || $count > 99} {
        error "SINE_HF_CONVERSIONS must be 1 to 99, not $count"
    }
    set vdd [model::setting SIGNOFF_VDD]
    set vref [model::setting SIGNOFF_VREF 0.9]
    set lsb [expr {$vref / 64.0}]
    set parameters [parameterFile]
    set binary [model::compile]
    set begun [clock seconds]

    # TRANSISTORS
    set log [model::simulate sine_hf [deck $count $vref]]
    set first [model::value $log f0_clk]
    set transistorCodes [codes $log $count $vdd]
    set sources [sources $first $count $vref]

    # MODEL, its source delayed so that its openings see the same values
    set delay [expr {$modelFirstOpening - $first * 1e9}]
    set records [model::runModel $binary model $parameters [list \
        +sine_amplitude_v=[amplitude $vref] +sine_offset_v=[expr {$vref / 2}] \
        +sine_hz=[format %.6f [hz]] +sine_delay_ns=[format %.6f $delay] +conversions=$count]]
    if {abs([lindex $records 0 6] - $modelFirstOpening) > 1e-3} {
        error "the model's first recorded opening is at [lindex $records 0 6] ns, not $modelFirstOpening ns"
    }
    checkSamples [lmap row $records {lindex $row 2}] $sources
    set modelCodes [figures::codes $records]

    set transistorDb [errorPowerDb $transistorCodes $sources $lsb]
    set modelDb [errorPowerDb $modelCodes $sources $lsb]
    set ended [clock seconds]

    # FIGURES
    puts "# [model::setting SIGNOFF_CORNER], model parameters from $parameters"
    puts "conversions = $count"
    puts [format "sine_hz = %.1f" [hz]]
    puts [format "first_f0_ns = %.4f" [expr {$first * 1e9}]]
    set n 0
    foreach level $sources transistor $transistorCodes modelCode $modelCodes {
        incr n
        puts [format "sample_%02d: source %.5f V, ideal %2d, transistors %2d, model %2d" \
            $n $level [idealCode $level $lsb] $transistor $modelCode]
    }
    puts "# error power in dB of LSB squared, code less the ideal code of the source at F0"
    if {$transistorDb ne ""} {
        puts [format "error_power_transistor_db = %.3f" $transistorDb]
    }
    if {$modelDb ne ""} {
        puts [format "error_power_model_db = %.3f" $modelDb]
    }
    set verdict [expr {[agree $transistorDb $modelDb $tolerance] ? "PASS" : "FAIL"}]
    puts [format "%s: error power %s dB on transistors and %s dB in the model, limit %.1f dB apart" \
        $verdict [show $transistorDb] [show $modelDb] $tolerance]
    puts "bench_seconds = [expr {$ended - $begun}]"
}

if {[file tail $argv0] eq [file tail [info script]]} {
    if {[catch {sine::main} message]} {
        puts stderr "sine bench failed: $message"
        exit 1
    }
}
