# Figures of the power-up bench, from the table its deck writes

source [file join [file dirname [info script]] waveform.tcl]

namespace eval powerup {
    # matching the input, clock and reset of the power-up deck
    variable level 0.3        ;# vin, V
    variable firstF0 610e-9   ;# F0 of the first frame after release
    variable period 5e-9
    variable readAfter 2.5e-9 ;# dout read this long after the next F0
}

proc powerup::readTime {} {
    variable firstF0
    variable period
    variable readAfter
    return [expr {$firstF0 + 7 * $period + $readAfter}]
}

# CODE of the first frame after release
proc powerup::code {table vdd} {
    set times [wave::column $table time]
    set t [readTime]
    if {![wave::bit $times [wave::column $table dvalid] $t $vdd dvalid]} {
        error [format "dvalid is low when the first code is read at %.2f ns" [expr {$t * 1e9}]]
    }
    set code 0
    for {set bit 5} {$bit >= 0} {incr bit -1} {
        set code [expr {2 * $code + [wave::bit $times [wave::column $table d$bit] $t $vdd d$bit]}]
    }
    return $code
}

proc powerup::figures {table vdd vref} {
    variable level
    set ideal [expr {int(floor($level * 64 / $vref))}]
    set code [code $table $vdd]
    return [dict create first_code $code first_code_error_lsb [expr {abs($code - $ideal)}]]
}

# MAIN, when run as the bench's post step
if {[file tail $argv0] eq [file tail [info script]]} {
    if {![info exists env(SIGNOFF_DIR)] || ![info exists env(SIGNOFF_VDD)]} {
        puts stderr "SIGNOFF_DIR and SIGNOFF_VDD must be set"
        exit 1
    }
    set vref [expr {[info exists env(SIGNOFF_VREF)] ? $env(SIGNOFF_VREF) : 0.9}]
    if {[catch {
        set table [wave::load [file join $env(SIGNOFF_DIR) powerup.dat]]
        set result [powerup::figures $table $env(SIGNOFF_VDD) $vref]
    } message]} {
        puts stderr "power-up figures failed: $message"
        exit 1
    }
    dict for {name value} $result {
        puts "$name = $value"
    }
}
