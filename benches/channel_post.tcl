# Figures of the channel bench, from the table its deck writes

source [file join [file dirname [info script]] waveform.tcl]

namespace eval channel {
    # STIMULUS, matching the vin source of the channel deck
    # Frame n (1 to 12) samples code centre (n + 0.5) LSB for the n-th entry,
    # taken alternately from the low and high ends of the range.
    variable codes {2 61 7 56 13 50 18 45 23 40 29 34}

    # FRAME TIMING, matching the clock and reset of the channel deck
    variable period 5e-9
    variable firstF0 10e-9        ;# F0 of the discarded frame 0
    variable readAfter 2.5e-9     ;# dout read this long after the next F0
    variable recoveryAfter 4.5e-9 ;# input recovery read this long after F6

    variable band 3.5e-3         ;# settling band at the top plate, V
    variable gainStep 2e-3       ;# replica input difference, V
}

proc channel::frameStart {n} {
    variable period
    variable firstF0
    return [expr {$firstF0 + 7 * $period * $n}]
}

# Frame n's code is registered at the F0 of the frame after it.
proc channel::readTime {n} {
    variable readAfter
    return [expr {[frameStart [expr {$n + 1}]] + $readAfter}]
}

# CODES
proc channel::codes {table vdd} {
    variable codes
    set times [wave::column $table time]
    set result {}
    for {set n 1} {$n <= [llength $codes]} {incr n} {
        set t [readTime $n]
        if {![wave::bit $times [wave::column $table dvalid] $t $vdd dvalid]} {
            error [format "dvalid is low when frame %d is read at %.2f ns" $n [expr {$t * 1e9}]]
        }
        set code 0
        for {set bit 5} {$bit >= 0} {incr bit -1} {
            set level [wave::bit $times [wave::column $table d$bit] $t $vdd d$bit]
            set code [expr {2 * $code + $level}]
        }
        lappend result $code
    }
    return $result
}

proc channel::codeError {measured} {
    variable codes
    if {[llength $measured] != [llength $codes]} {
        error "[llength $measured] codes read, [llength $codes] expected"
    }
    set worst 0
    foreach got $measured want $codes {
        set worst [expr {max($worst, abs($got - $want))}]
    }
    return $worst
}

# POWER over the twelve judged frames, from vdda and vref
proc channel::power {table vdd vref} {
    variable codes
    variable period
    set from [expr {[frameStart 0] + 6 * $period}]
    set to [expr {[frameStart [llength $codes]] + 6 * $period}]
    set times [wave::column $table time]
    set analog [expr {$vdd * [wave::average $times [wave::column $table i_vdda] $from $to]}]
    set reference [expr {$vref * [wave::average $times [wave::column $table i_vref] $from $to]}]
    return [list [expr {($analog + $reference) * 1e3}] [expr {$analog * 1e3}] [expr {$reference * 1e3}]]
}

# STROBE MARGIN
# For every bit cycle (F to the next F) of every judged frame: the strobe
# time less the last time the top plate is outside 3.5 mV of its value at
# the end of the cycle. The same is taken at the preamplifier output with
# the band scaled by its gain. The strobe time is where its edge leaves 10 %
# of the supply, because the latch kicks the preamplifier output from the
# start of the edge. The output is judged up to that time only, unless it is
# still outside the band there, in which case the whole cycle counts and the
# margin goes negative.
proc channel::strobeMargin {table vdd gain} {
    variable codes
    variable period
    variable band
    set times [wave::column $table time]
    set top [wave::column $table top]
    set pre [wave::column $table pre]
    set strobe [wave::column $table strobe]
    set worst ""
    for {set n 1} {$n <= [llength $codes]} {incr n} {
        for {set k 0} {$k < 6} {incr k} {
            set from [expr {[frameStart $n] + $k * $period}]
            set to [expr {$from + $period}]
            set tStrobe [wave::cross $times $strobe [expr {0.1 * $vdd}] rise $from $to]

            set topEnd [wave::at $times $top $to]
            set topMargin [expr {$tStrobe - [wave::lastExit $times $top $topEnd $band $from $to]}]

            set preEnd [wave::at $times $pre $to]
            set preBand [expr {$band * $gain}]
            set settled [wave::lastExit $times $pre $preEnd $preBand $from $tStrobe]
            if {$settled >= $tStrobe} {
                set settled [wave::lastExit $times $pre $preEnd $preBand $from $to]
            }
            set preMargin [expr {$tStrobe - $settled}]

            foreach {kind margin} [list top $topMargin pre $preMargin] {
                if {$worst eq "" || $margin < [lindex $worst 0]} {
                    set worst [list $margin $n [expr {5 - $k}] $kind]
                }
            }
        }
    }
    return $worst
}

# LATCH-SIDE MARGIN
# For every bit cycle of every judged frame in which dec changes: the
# falling clock edge that registers the decision, less the last crossing of
# vdd/2 by dec after the strobe, less the register's setup time for that
# direction (Liberty, written by the deck). A cycle in which dec keeps its
# level sets no bound. A crossing after the edge is searched up to the next
# rising edge and gives a negative margin.
proc channel::latchMargin {table vdd} {
    variable codes
    variable period
    set times [wave::column $table time]
    set clock [wave::column $table clock]
    set decision [wave::column $table decision]
    set strobe [wave::column $table strobe]
    set setupRise [lindex [wave::column $table setup_r] 0]
    set setupFall [lindex [wave::column $table setup_f] 0]
    set worst ""
    for {set n 1} {$n <= [llength $codes]} {incr n} {
        for {set k 0} {$k < 6} {incr k} {
            set from [expr {[frameStart $n] + $k * $period}]
            set edgeSearch [expr {$from + $period - 0.5 * $period}]
            set tEdge [wave::cross $times $clock [expr {0.5 * $vdd}] fall \
                $edgeSearch [expr {$from + 1.5 * $period}]]
            set tStrobe [wave::cross $times $strobe [expr {0.5 * $vdd}] rise $from $tEdge]
            set last [wave::lastCross $times $decision [expr {0.5 * $vdd}] \
                $tStrobe [expr {$tEdge + 0.45 * $period}]]
            if {[llength $last] == 0} {
                continue
            }
            lassign $last tDecision direction
            set setup [expr {$direction eq "rise" ? $setupRise : $setupFall}]
            set margin [expr {$tEdge - $tDecision - $setup}]
            if {$worst eq "" || $margin < [lindex $worst 0]} {
                set worst [list $margin $n [expr {5 - $k}]]
            }
        }
    }
    if {$worst eq ""} {
        error "dec never changes in the judged frames"
    }
    return $worst
}

# INPUT RECOVERY
# |vin - source| across the 50 ohm source, 4.5 ns after every F6 from the one
# that starts the first judged sample (frame 0's) to the one that ends the
# last judged conversion. Returns the worst and the frame whose F6 it follows.
proc channel::inputRecovery {table} {
    variable codes
    variable period
    variable recoveryAfter
    set times [wave::column $table time]
    set input [wave::column $table input]
    set source [wave::column $table source]
    set worst ""
    for {set n 0} {$n <= [llength $codes]} {incr n} {
        set t [expr {[frameStart $n] + 6 * $period + $recoveryAfter}]
        set error [expr {abs([wave::at $times $input $t] - [wave::at $times $source $t])}]
        if {$worst eq "" || $error > [lindex $worst 0]} {
            set worst [list $error $n]
        }
    }
    return $worst
}

proc channel::replicaGain {table} {
    variable gainStep
    set high [lindex [wave::column $table gain_p] 0]
    set low [lindex [wave::column $table gain_m] 0]
    set gain [expr {($high - $low) / $gainStep}]
    if {$gain < 1} {
        error [format "replica preamplifier gain %.2f is below 1" $gain]
    }
    return $gain
}

proc channel::figures {table vdd vref} {
    set measured [codes $table $vdd]
    set gain [replicaGain $table]
    lassign [power $table $vdd $vref] total analog reference
    lassign [strobeMargin $table $vdd $gain] margin frame bit kind
    lassign [latchMargin $table $vdd] latch latchFrame latchBit
    lassign [inputRecovery $table] recovery recoveryFrame
    set result [dict create \
        code_error_lsb [codeError $measured] \
        power_mw $total \
        power_vdda_mw $analog \
        power_vref_mw $reference \
        strobe_margin_ns [expr {$margin * 1e9}] \
        strobe_worst_frame $frame \
        strobe_worst_bit $bit \
        strobe_worst_at_preamp [expr {$kind eq "pre"}] \
        latch_margin_ns [expr {$latch * 1e9}] \
        latch_worst_frame $latchFrame \
        latch_worst_bit $latchBit \
        input_recovery_mv [expr {$recovery * 1e3}] \
        input_recovery_frame $recoveryFrame \
        preamp_gain $gain]
    set n 0
    foreach code $measured {
        dict set result [format "code_%02d" [incr n]] $code
    }
    return $result
}

# MAIN, when run as the bench's post step
if {[file tail $argv0] eq [file tail [info script]]} {
    if {![info exists env(SIGNOFF_DIR)] || ![info exists env(SIGNOFF_VDD)]} {
        puts stderr "SIGNOFF_DIR and SIGNOFF_VDD must be set"
        exit 1
    }
    set vref [expr {[info exists env(SIGNOFF_VREF)] ? $env(SIGNOFF_VREF) : 0.9}]
    if {[catch {
        set table [wave::load [file join $env(SIGNOFF_DIR) channel.dat]]
        set result [channel::figures $table $env(SIGNOFF_VDD) $vref]
    } message]} {
        puts stderr "channel figures failed: $message"
        exit 1
    }
    dict for {name value} $result {
        if {[string is integer -strict $value]} {
            puts "$name = $value"
        } else {
            puts [format "%s = %.4f" $name $value]
        }
    }
}
