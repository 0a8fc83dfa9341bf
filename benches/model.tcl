# Model bench: block simulations, parameters, transistor conversion and the real-number model

set here [file dirname [file normalize [info script]]]
source [file join $here model_figures.tcl]
source [file join $here channel_post.tcl]

namespace eval model {
    variable root [pwd]
    variable here [file dirname [file normalize [info script]]]
    variable background {}

    # WEIGHT DECK TIMING
    variable firstToggle 17e-9      ;# first net leaves its hold level, s
    variable toggleHold 4e-9        ;# time at each level, s
    variable settleRead 3.8e-9      ;# top plate read this long after an edge, s
    variable beforeRead 0.05e-9     ;# and this long before it, s

    # MSB subarray first (its hold level is vref), then the main subarray
    variable nets {cm4 cm3 cm2 cm1 cm0 cmt cn4 cn3 cn2 cn1 cn0}
    variable inputs {000 022 045 068 090}

    # OFFSET SEARCH
    variable offsetSpan 20e-3       ;# first bracket either side of vref, V
    variable offsetResolution 0.1e-3
    variable defaultTrim 8          ;# trim code 1000

    # MODEL RUNS
    variable rampSteps 32           ;# ramp levels a code
    variable rampMargin 2           ;# codes of ramp beyond each end
    variable sineConversions 1024
    variable sineCycles 511         ;# odd, so every sample has its own phase
    variable sineDbfs -1.0
    variable wideCycles 3071        ;# 85.69 MHz, the interleaved ADC's Nyquist frequency
    variable energyConversions 256
    variable energyCycles 13
}

# ENVIRONMENT
proc model::setting {name {default ""}} {
    if {[info exists ::env($name)] && $::env($name) ne ""} {
        return $::env($name)
    }
    if {$default ne ""} {
        return $default
    }
    error "$name is not set"
}

proc model::readText {name} {
    set fd [open $name]
    set text [read $fd]
    close $fd
    return $text
}

proc model::writeText {name text} {
    set fd [open $name w]
    puts -nonewline $fd $text
    close $fd
}

proc model::ns {seconds} {
    return [format %.4fn [expr {$seconds * 1e9}]]
}

# DECK TEXT
# Decks written here include signoff's header and netlist themselves, and
# take the path of the project where signoff would write $ROOT.
proc model::fill {text map} {
    variable root
    lappend map @HEADER@ [setting SIGNOFF_HEADER] @NETLIST@ [setting SIGNOFF_NETLIST] @ROOT@ $root
    return [string map $map $text]
}

# A bench deck becomes a script deck: its title line is kept, the header and
# netlist follow it, the includes of cells that the netlist holds are dropped
# and $ROOT is written out.
proc model::fromBench {bench drop} {
    variable root
    set lines [split [readText [file join $root benches $bench]] \n]
    set out [list [lindex $lines 0] ".include [setting SIGNOFF_HEADER]" ".include [setting SIGNOFF_NETLIST]"]
    set found {}
    foreach line [lrange $lines 1 end] {
        set skip 0
        foreach file $drop {
            if {[regexp "^\\.include \\\$ROOT/circuits/$file\\s*\$" $line]} {
                set skip 1
                lappend found $file
            }
        }
        if {!$skip} {
            lappend out [string map [list \$ROOT $root] $line]
        }
    }
    foreach file $drop {
        if {$file ni $found} {
            error "benches/$bench no longer includes circuits/$file"
        }
    }
    return [join $out \n]
}

# SIMULATION
proc model::checkLog {text name} {
    foreach pattern {{^\s*error\M} {timestep too small} {can not be reused} {mismatched xspice}
            {failed\M} {no such vector} {not found}} {
        if {[regexp -nocase -line -- "^.*$pattern.*\$" $text line]} {
            error "$name reports: [string trim $line]"
        }
    }
}

proc model::simulate {name text} {
    set path [file join [setting SIGNOFF_DIR] $name]
    file mkdir $path
    writeText [file join $path $name.sp] $text
    if {[catch {exec ngspice -b [file join $path $name.sp] >& [file join $path $name.log]} message]} {
        error "ngspice failed on $name.sp: $message"
    }
    set log [readText [file join $path $name.log]]
    checkLog $log $name.log
    return $log
}

# Started in the background; finish returns its log once it has ended.
proc model::start {name text} {
    variable background
    set path [file join [setting SIGNOFF_DIR] $name]
    file mkdir $path
    writeText [file join $path $name.sp] $text
    set command [format {ngspice -b %s > %s 2>&1 & echo $! > %s; wait $!; echo $? > %s} \
        [file join $path $name.sp] [file join $path $name.log] \
        [file join $path $name.pid] [file join $path $name.rc]]
    exec sh -c $command &
    dict set background $name [file join $path $name.pid]
}

proc model::finish {name} {
    variable background
    set path [file join [setting SIGNOFF_DIR] $name]
    set rc [file join $path $name.rc]
    while {![file exists $rc] || [string trim [readText $rc]] eq ""} {
        after 1000
    }
    dict unset background $name
    set status [string trim [readText $rc]]
    if {$status ne "0"} {
        error "ngspice exited with $status on $name.sp"
    }
    set log [readText [file join $path $name.log]]
    checkLog $log $name.log
    return $log
}

# Ends the simulations started here, by their own process ids, after a failure.
proc model::stopBackground {} {
    variable background
    dict for {name pidFile} $background {
        if {![catch {string trim [readText $pidFile]} pid] && [string is integer -strict $pid]} {
            catch {exec kill $pid}
        }
    }
    set background {}
}

# MEASURE VALUES
proc model::value {text name} {
    set pattern "(?n)^\\s*[string tolower $name]\\s*=\\s*(\\S+)"
    if {![regexp $pattern [string tolower $text] -> number]} {
        error "measure $name missing from the simulation log"
    }
    if {![string is double -strict $number] || [string match -nocase *n* $number]} {
        error "measure $name is not a number: $number"
    }
    return $number
}

# WEIGHTS
# Each net leaves its hold level at t and returns at t + hold; the probe is
# stepped last. Each edge is read before it and once settled.
proc model::weightDeck {} {
    variable here
    variable nets
    variable firstToggle
    variable toggleHold
    variable settleRead
    variable beforeRead
    set controls ""
    set measures ""
    set edges {}
    set t $firstToggle
    foreach net $nets {
        set away $t
        set back [expr {$t + $toggleHold}]
        if {[string match cm* $net]} {
            append controls [format "v%s %s_src 0 pwl(0 0 13n 0 13.15n {vdd} %s {vdd} %s 0 %s 0 %s {vdd})\n" \
                $net $net [ns $away] [ns [expr {$away + 0.15e-9}]] [ns $back] [ns [expr {$back + 0.15e-9}]]]
        } else {
            append controls [format "v%s %s_src 0 pwl(0 0 %s 0 %s {vdd} %s {vdd} %s 0)\n" \
                $net $net [ns $away] [ns [expr {$away + 0.15e-9}]] [ns $back] [ns [expr {$back + 0.15e-9}]]]
        }
        append controls [format "r%s %s_src %s 500\n" $net $net $net]
        lappend edges ${net}_away $away ${net}_back $back
        set t [expr {$t + 2 * $toggleHold}]
    }
    set probeUp $t
    set probeDown [expr {$t + $toggleHold}]
    lappend edges probe_up $probeUp probe_down $probeDown
    foreach {edge time} $edges {
        append measures [format ".meas tran %s_before find v(top) at=%s\n" $edge [ns [expr {$time - $beforeRead}]]]
        append measures [format ".meas tran %s_after find v(top) at=%s\n" $edge [ns [expr {$time + $settleRead}]]]
    }
    set stop [expr {$probeDown + $toggleHold}]
    set map [list @CONTROLS@ $controls @MEASURES@ $measures @STOP@ [ns $stop] \
        @PROBE_UP@ [ns $probeUp] @PROBE_UP_END@ [ns [expr {$probeUp + 0.15e-9}]] \
        @PROBE_DOWN@ [ns $probeDown] @PROBE_DOWN_END@ [ns [expr {$probeDown + 0.15e-9}]]]
    return [fill [readText [file join $here model_weights.sp]] $map]
}

# Step sizes in volts, taken positive for either edge of a toggle.
proc model::weights {log} {
    variable nets
    set vref [setting SIGNOFF_VREF 0.9]
    set step {}
    foreach edge [concat [lmap net $nets {list ${net}_away ${net}_back}] {probe_up probe_down}] {
        foreach edge $edge {
            dict set step $edge [expr {abs([value $log ${edge}_after] - [value $log ${edge}_before])}]
        }
    }
    set unitFf [expr {abs([value $log unit_charge]) / 0.9 * 1e15}]
    set probeStep [expr {([dict get $step probe_up] + [dict get $step probe_down]) / 2}]
    if {$probeStep <= 0} {
        error "the probe unit does not move the top plate"
    }
    # everything on the top plate with the probe, then without it
    set totalFf [expr {$unitFf * 0.9 / $probeStep - $unitFf}]
    set result [dict create]
    set switched 0
    foreach net $nets {
        set share [expr {([dict get $step ${net}_away] + [dict get $step ${net}_back]) / 2 / $vref}]
        set ff [expr {$share * ($totalFf + $unitFf)}]
        dict set result cap_${net}_ff $ff
        set switched [expr {$switched + $ff}]
    }
    dict set result cap_fixed_ff [expr {$totalFf - $switched}]
    dict set result unit_ff $unitFf
    return $result
}

# SWITCH
# The switch bench's deck on the extracted core, as it stands.
proc model::switchDeck {} {
    return [fromBench switch.sp {dac_core.spice}]
}

proc model::switchParameters {log} {
    variable inputs
    set result [dict create]
    foreach input $inputs {
        dict set result tau_in${input}_ns [value $log tau_ns_in$input]
    }
    foreach input $inputs {
        dict set result pedestal_in${input}_mv [value $log pedestal_mv_in$input]
    }
    foreach input $inputs {
        dict set result aperture_in${input}_ps [value $log aperture_ps_in$input]
    }
    return $result
}

# NOISE
# The noise bench's deck; ngspice has no periodic noise analysis, so its
# .noise figure is an estimate of the noise at each decision.
proc model::noiseDeck {} {
    return [fromBench noise.sp {}]
}

# COMPARATOR OFFSET
# The decision at the second strobe is 1 above the threshold. The top plate
# is set directly, so the pedestal is left out, and the threshold is read as
# the top-plate level at the strobe.
proc model::offsetDeck {level code} {
    variable here
    set vdd [setting SIGNOFF_VDD]
    set map [list @LEVEL@ [format %.7f $level] @TRIM@ [format %04b $code]]
    for {set bit 0} {$bit < 4} {incr bit} {
        lappend map @TRIM$bit@ [expr {(($code >> $bit) & 1) ? $vdd : 0}]
    }
    return [fill [readText [file join $here model_offset.sp]] $map]
}

proc model::offsetDecision {level code count} {
    set log [simulate [format offset%02d $count] [offsetDeck $level $code]]
    set vdd [setting SIGNOFF_VDD]
    set decision [value $log q2]
    if {$decision > 0.2 * $vdd && $decision < 0.8 * $vdd} {
        error [format "decision at %.4f V is mid-level" $level]
    }
    return [list [expr {$decision > 0.5 * $vdd}] [value $log top_level]]
}

proc model::offset {} {
    variable offsetSpan
    variable offsetResolution
    variable defaultTrim
    set vref [setting SIGNOFF_VREF 0.9]
    set low [expr {$vref - $offsetSpan}]
    set high [expr {$vref + $offsetSpan}]
    set count 0
    lassign [offsetDecision $low $defaultTrim [incr count]] lowDecision lowTop
    lassign [offsetDecision $high $defaultTrim [incr count]] highDecision highTop
    if {$lowDecision != 0 || $highDecision != 1} {
        error [format "no decision flip between %.1f and %.1f mV about vref" \
            [expr {-$offsetSpan * 1e3}] [expr {$offsetSpan * 1e3}]]
    }
    while {$high - $low > $offsetResolution * 1.001} {
        set middle [expr {($low + $high) / 2}]
        lassign [offsetDecision $middle $defaultTrim [incr count]] decision top
        if {$decision} {
            set high $middle
            set highTop $top
        } else {
            set low $middle
            set lowTop $top
        }
    }
    return [list [expr {(($lowTop + $highTop) / 2 - $vref) * 1e3}] $count]
}

# TRANSISTOR CONVERSION
# The channel bench's deck at the default trim code, with its waveform dump
# replaced by measures of the output bits, read as its post step reads them.
proc model::channelDeck {code} {
    variable root
    set text [fromBench channel.sp {dac_core.spice}]
    set out {}
    set skip 0
    set trimSet 0
    foreach line [split $text \n] {
        if {[regexp {^\.control} $line]} {
            set skip control
            continue
        }
        if {$skip eq "control"} {
            if {[regexp {^\.endc} $line]} {
                set skip 0
            }
            continue
        }
        if {[regexp {^\.save} $line]} {
            set skip save
            continue
        }
        if {$skip eq "save"} {
            if {[string match +* $line]} {
                continue
            }
            set skip 0
        }
        if {[regexp {^\.param trim_code\s*=} $line]} {
            set line ".param trim_code = $code"
            set trimSet 1
        }
        if {[regexp {^\.end\s*$} $line]} {
            continue
        }
        lappend out $line
    }
    if {!$trimSet} {
        error "benches/channel.sp no longer sets trim_code"
    }
    if {$skip ne "0"} {
        error "benches/channel.sp has an unterminated .control block"
    }
    lappend out ".save v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0) v(dvalid)"
    for {set n 1} {$n <= [llength $channel::codes]} {incr n} {
        set t [channel::readTime $n]
        foreach bit {valid 5 4 3 2 1 0} {
            set node [expr {$bit eq "valid" ? "dvalid" : "dout$bit"}]
            lappend out [format ".meas tran f%02d_%s find v(%s) at=%s" $n $bit $node [ns $t]]
        }
    }
    lappend out .end
    return [join $out \n]\n
}

proc model::channelCodes {log} {
    set vdd [setting SIGNOFF_VDD]
    set codes {}
    for {set n 1} {$n <= [llength $channel::codes]} {incr n} {
        set code 0
        foreach bit {valid 5 4 3 2 1 0} {
            set level [value $log [format f%02d_%s $n $bit]]
            if {$level > 0.2 * $vdd && $level < 0.8 * $vdd} {
                error [format "frame %d: %s at %.3f V is mid-level" $n $bit $level]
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

# PARAMETER FILE
proc model::writeParameters {name parameters} {
    set text ""
    foreach key $figures::parameterKeys {
        if {![dict exists $parameters $key]} {
            error "parameter $key was not measured"
        }
        set number [dict get $parameters $key]
        if {$key eq "seed"} {
            append text "$key $number\n"
        } else {
            append text [format "%s %.6g\n" $key $number]
        }
    }
    writeText $name $text
}

# REAL-NUMBER MODEL
proc model::compile {} {
    variable root
    set binary [file join [setting SIGNOFF_DIR] channel_model]
    set sources [lmap file {rtl/sar_ctrl.sv model/channel_model.sv model/channel_model_tb.sv} {
        file join $root $file
    }]
    if {[catch {exec iverilog -g2012 -s channel_model_tb -o $binary {*}$sources 2>@1} message]} {
        error "the model does not compile: $message"
    }
    return $binary
}

proc model::runModel {binary name parameters arguments} {
    set dir [file join [setting SIGNOFF_DIR] $name]
    file mkdir $dir
    set record [file join $dir record.txt]
    set status [catch {exec vvp -n $binary +params=$parameters +record=$record {*}$arguments \
        > [file join $dir vvp.log] 2>@1} message]
    if {$status} {
        error "the model run $name failed: $message (see [file join $dir vvp.log])"
    }
    return [figures::readRecord $record]
}

proc model::stepsFile {name levels} {
    set path [file join [setting SIGNOFF_DIR] $name]
    writeText $path [join [lmap level $levels {format %.7f $level}] \n]\n
    return $path
}

# MAIN
proc model::main {} {
    variable root
    variable defaultTrim
    variable rampSteps
    variable rampMargin
    variable sineConversions
    variable sineCycles
    variable sineDbfs
    variable wideCycles
    variable energyConversions
    variable energyCycles
    if {![file exists [file join $root build sar_ctrl]]} {
        error "build/sar_ctrl is missing: run make ctrl first"
    }
    set vref [setting SIGNOFF_VREF 0.9]
    set lsb [expr {$vref / 64.0}]
    set begun [clock seconds]

    # transistor conversion first, in the background
    start channel [channelDeck $defaultTrim]

    # Block simulations beside it. The switch deck runs in the background too,
    # because the weights and the switch together take longer than the
    # conversion.
    start switch [switchDeck]
    set parameters [dict create vref_v $vref lsb_v $lsb]
    set weights [weights [simulate weights [weightDeck]]]
    set parameters [dict merge $parameters [dict remove $weights unit_ff]]
    lassign [offset] offsetMv offsetRuns
    dict set parameters offset_mv $offsetMv
    set noiseLog [simulate noise [noiseDeck]]
    dict set parameters noise_mv [value $noiseLog noise_mv]
    set parameters [dict merge $parameters [switchParameters [finish switch]]]
    dict set parameters seed [expr {1 + [setting SIGNOFF_SEED 0]}]
    set blocksDone [clock seconds]

    set params [file join [setting SIGNOFF_DIR] channel.params]
    writeParameters $params $parameters
    figures::readParameters $params
    set binary [compile]

    # model of the twelve conversions
    set levels [list [expr {32.5 * $lsb}]]
    foreach code $channel::codes {
        lappend levels [expr {($code + 0.5) * $lsb}]
    }
    set steps [runModel $binary steps $params [list +steps=[stepsFile steps.txt $levels]]]
    set modelCodes [figures::codes $steps]

    # ramp over the full range and past each end
    set levels {}
    set first [expr {-$rampMargin * $rampSteps}]
    set last [expr {(64 + $rampMargin) * $rampSteps}]
    for {set k $first} {$k <= $last} {incr k} {
        lappend levels [expr {$k * $lsb / $rampSteps}]
    }
    set ramp [runModel $binary ramp $params [list +steps=[stepsFile ramp.txt $levels]]]
    lassign [figures::linearity [figures::codes $ramp] 64] dnl inl dnlCode inlCode

    # coherent sines near fs/2 and at 85.69 MHz, and the full-scale sine for
    # the energy
    set fs [expr {1.0 / (7 * 5e-9)}]
    set amplitude [expr {$vref / 2 * pow(10, $sineDbfs / 20.0)}]
    set sineHz [expr {$fs * $sineCycles / $sineConversions}]
    set sine [runModel $binary sine $params [list +sine_amplitude_v=$amplitude \
        +sine_offset_v=[expr {$vref / 2}] +sine_hz=[format %.6f $sineHz] +conversions=$sineConversions]]
    set sndr [figures::sndr [figures::codes $sine] $sineCycles]
    set wideHz [expr {$fs * $wideCycles / $sineConversions}]
    set wide [runModel $binary sine_wideband $params [list +sine_amplitude_v=$amplitude \
        +sine_offset_v=[expr {$vref / 2}] +sine_hz=[format %.6f $wideHz] +conversions=$sineConversions]]
    set sndrWide [figures::sndr [figures::codes $wide] $wideCycles]
    set energyHz [expr {$fs * $energyCycles / $energyConversions}]
    set full [runModel $binary energy $params [list +sine_amplitude_v=[expr {$vref / 2}] \
        +sine_offset_v=[expr {$vref / 2}] +sine_hz=[format %.6f $energyHz] +conversions=$energyConversions]]
    set ratio [figures::energyRatio $full]
    set splitCharge 0.0
    set binaryCharge 0.0
    foreach record $full {
        set splitCharge [expr {$splitCharge + [lindex $record 3] / [llength $full]}]
        set binaryCharge [expr {$binaryCharge + [lindex $record 4] / [llength $full]}]
    }

    set transistorCodes [channelCodes [finish channel]]
    set agreement [figures::agreement $modelCodes $transistorCodes]
    set ended [clock seconds]

    # FIGURES
    puts "# block parameters, [setting SIGNOFF_CORNER]"
    dict for {key number} $parameters {
        if {$key eq "seed"} {
            puts "$key = $number"
        } else {
            puts [format "%s = %.4f" $key $number]
        }
    }
    puts [format "unit_ff = %.4f" [dict get $weights unit_ff]]
    puts "offset_trim_code = $defaultTrim"
    puts "offset_runs = $offsetRuns"
    puts "# noise_mv is an estimate from .noise of the preamplifier: ngspice has no periodic noise analysis"
    set n 0
    foreach transistor $transistorCodes modelCode $modelCodes want $channel::codes {
        incr n
        puts [format "transistor_code_%02d = %d" $n $transistor]
        puts [format "model_code_%02d = %d" $n $modelCode]
    }
    puts "# from the real-number model with the parameters above"
    puts [format "agreement_lsb = %d" $agreement]
    puts [format "dnl_lsb = %.4f" $dnl]
    puts [format "dnl_worst_code = %d" $dnlCode]
    puts [format "inl_lsb = %.4f" $inl]
    puts [format "inl_worst_code = %d" $inlCode]
    puts [format "sndr_db = %.3f" $sndr]
    puts [format "sine_hz = %.1f" $sineHz]
    puts [format "sndr_wideband_db = %.3f" $sndrWide]
    puts [format "sine_wideband_hz = %.1f" $wideHz]
    puts [format "energy_ratio = %.4f" $ratio]
    puts [format "charge_split_fc = %.2f" $splitCharge]
    puts [format "charge_binary_fc = %.2f" $binaryCharge]
    puts "block_seconds = [expr {$blocksDone - $begun}]"
    puts "bench_seconds = [expr {$ended - $begun}]"
}

if {[file tail $argv0] eq [file tail [info script]]} {
    if {[catch {model::main} message]} {
        model::stopBackground
        puts stderr "model bench failed: $message"
        exit 1
    }
}
