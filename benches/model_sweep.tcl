# SNDR of the real-number model against input frequency at three corners (make sweep)

source [file join [file dirname [file normalize [info script]]] model.tcl]

namespace eval sweep {
    variable corners {tt ss_cold ff_hot}
    variable cycles {37 511 1023 1535 2047 2559 3071}   ;# odd, in 1024 conversions
    variable conversions 1024
    variable dbfs -1.0
    variable drop 3.0               ;# dB below the lowest frequency's SNDR
    variable jobs 3
    variable rate [expr {1.0 / (7 * 5e-9)}]
}

proc sweep::hz {cycles} {
    variable rate
    variable conversions
    return [expr {$rate * $cycles / $conversions}]
}

# The parameter file that the model bench leaves in its run folder
proc sweep::parameters {run corner} {
    set path [file join $run spec model $corner channel.params]
    if {![file isfile $path]} {
        error "$path is missing: the sweep needs a finished sign-off run (make signoff)"
    }
    figures::readParameters $path
    return $path
}

# FALL FREQUENCY
# The first frequency at which the SNDR lies drop dB below its value at the
# lowest frequency, linear between sweep points. Empty if it never does.
proc sweep::fallFrequency {frequencies sndrs drop} {
    if {[llength $frequencies] != [llength $sndrs] || [llength $frequencies] < 2} {
        error "[llength $frequencies] frequencies against [llength $sndrs] SNDR figures"
    }
    foreach value [concat $frequencies $sndrs] {
        if {![string is double -strict $value] || [string match -nocase *n* $value]} {
            error "$value is not a number"
        }
    }
    foreach low [lrange $frequencies 0 end-1] high [lrange $frequencies 1 end] {
        if {$high <= $low} {
            error "frequencies must rise: $low then $high"
        }
    }
    set floor [expr {[lindex $sndrs 0] - $drop}]
    for {set i 1} {$i < [llength $sndrs]} {incr i} {
        set below [lindex $sndrs $i]
        if {$below <= $floor} {
            set above [lindex $sndrs [expr {$i - 1}]]
            set low [lindex $frequencies [expr {$i - 1}]]
            set high [lindex $frequencies $i]
            return [expr {$low + double($high - $low) * ($above - $floor) / ($above - $below)}]
        }
    }
    return ""
}

# MODEL RUNS
# Each run is a background vvp, at most jobs at a time.
proc sweep::start {binary parameters directory cycles} {
    variable conversions
    variable dbfs
    set vref [dict get [figures::readParameters $parameters] vref_v]
    set amplitude [expr {$vref / 2 * pow(10, $dbfs / 20.0)}]
    file mkdir $directory
    file delete [file join $directory rc] [file join $directory record.txt]
    set command [format {vvp -n %s +params=%s +record=%s +sine_amplitude_v=%s +sine_offset_v=%s +sine_hz=%s +conversions=%d > %s 2>&1; echo $? > %s} \
        $binary $parameters [file join $directory record.txt] $amplitude [expr {$vref / 2}] \
        [format %.6f [hz $cycles]] $conversions [file join $directory vvp.log] [file join $directory rc]]
    exec sh -c $command &
}

proc sweep::finished {directory} {
    set rc [file join $directory rc]
    if {![file exists $rc]} {
        return 0
    }
    set fd [open $rc]
    set status [string trim [read $fd]]
    close $fd
    if {$status eq ""} {
        return 0
    }
    if {$status ne "0"} {
        error "the model run in $directory failed (see [file join $directory vvp.log])"
    }
    return 1
}

proc sweep::runAll {run out} {
    variable corners
    variable cycles
    variable jobs
    file mkdir $out
    set ::env(SIGNOFF_DIR) $out
    set binary [model::compile]
    set waiting {}
    foreach corner $corners {
        set parameters [parameters $run $corner]
        foreach count $cycles {
            lappend waiting [list $parameters [file join $out $corner $count] $count]
        }
    }
    set running {}
    while {[llength $waiting] > 0 || [llength $running] > 0} {
        set still {}
        foreach directory $running {
            if {![finished $directory]} {
                lappend still $directory
            }
        }
        set running $still
        while {[llength $running] < $jobs && [llength $waiting] > 0} {
            lassign [lindex $waiting 0] parameters directory count
            set waiting [lrange $waiting 1 end]
            start $binary $parameters $directory $count
            lappend running $directory
        }
        after 200
    }
}

# SNDR a corner, in the order of the cycles
proc sweep::sndrs {out corner} {
    variable cycles
    return [lmap count $cycles {
        figures::sndr [figures::codes [figures::readRecord [file join $out $corner $count record.txt]]] $count
    }]
}

# PLOT
proc sweep::plot {table image source} {
    if {[catch {exec gnuplot << "
set terminal pngcairo size 900,420 font ',10' noenhanced
set output '$image'
set title 'real-number model, -1 dBFS, 1024 conversions, parameters from $source'
set xlabel 'input frequency (MHz)'
set ylabel 'SNDR (dB)'
set grid
set key bottom left
set xrange \[0:90\]
plot '$table' using 1:2 with linespoints pt 7 title 'tt', \\
     '' using 1:3 with linespoints pt 5 title 'ss_cold', \\
     '' using 1:4 with linespoints pt 9 title 'ff_hot', \\
     35.5 with lines dt 2 lc rgb 'black' title 'sndr_wideband limit'
"} message]} {
        error "gnuplot failed: $message"
    }
}

proc sweep::main {run out image} {
    variable corners
    variable cycles
    variable drop
    runAll $run $out
    set frequencies [lmap count $cycles {expr {[hz $count] / 1e6}}]
    set results [dict create]
    foreach corner $corners {
        dict set results $corner [sndrs $out $corner]
    }

    # TABLE
    puts [format "%-10s %8s %8s %8s" input_mhz {*}$corners]
    set table [file join $out sndr_frequency.dat]
    set fd [open $table w]
    for {set i 0} {$i < [llength $cycles]} {incr i} {
        set row [lmap corner $corners {lindex [dict get $results $corner] $i}]
        puts [format "%-10.2f %8.2f %8.2f %8.2f" [lindex $frequencies $i] {*}$row]
        puts $fd [join [concat [lindex $frequencies $i] $row]]
    }
    close $fd
    foreach corner $corners {
        set fall [fallFrequency $frequencies [dict get $results $corner] $drop]
        if {$fall eq ""} {
            puts [format "%s: SNDR has not fallen %.0f dB from %.2f MHz by %.2f MHz" \
                $corner $drop [lindex $frequencies 0] [lindex $frequencies end]]
        } else {
            puts [format "%s: SNDR %.0f dB below its %.2f MHz value at %.1f MHz" \
                $corner $drop [lindex $frequencies 0] $fall]
        }
    }
    plot $table $image $run
    puts "plot written to $image"
}

if {[file tail $argv0] eq [file tail [info script]]} {
    if {[llength $argv] != 3} {
        puts stderr "usage: tclsh benches/model_sweep.tcl RUN OUT IMAGE"
        exit 2
    }
    if {[catch {sweep::main {*}$argv} message]} {
        puts stderr "sweep failed: $message"
        exit 1
    }
}
