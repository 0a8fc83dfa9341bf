# Short tests of the transistor sine beside the model: deck, codes and error powers

source [file join [file dirname [info script]] harness.tcl]
source [file join [file dirname [info script]] .. benches sine_hf.tcl]

set lsb [expr {0.9 / 64}]
set env(SIGNOFF_HEADER) /header.spice
set env(SIGNOFF_NETLIST) /netlist.spice

# DECK
set deck [sine::deck 4 0.9]
harness::equal "sine replaces the stepped source" {
    list [regexp -line {^vstep} $deck] [regexp -line {^vsine vin_source 0 sin\(0\.450000 0\.401} $deck]
} {0 1}
harness::equal "sine at 159/64 of the conversion rate" {
    regexp -line -inline {^vsine.*$} $deck
} {{vsine vin_source 0 sin(0.450000 0.401063 70982142.857143 0 0 0)}}
harness::equal "run ends a frame after the fourth" {regexp -line -inline {^\.tran.*$} $deck} {{.tran 50p 185.0000n}}
harness::equal "seven measures a frame and the clock edge" {llength [regexp -all -line -inline {^\.meas } $deck]} 29
harness::equal "codes read 2.5 ns after F6" {regexp -line -inline {^\.meas tran f04_0 .*$} $deck} \
    {{.meas tran f04_0 find v(dout0) at=182.5000n}}
harness::equal "trim at 1000" {regexp -line -inline {^\.param trim_code.*$} $deck} {{.param trim_code = 8}}

# CODES
harness::equal "codes of two frames" {sine::codes [harness::readCase sine_hf_two_frames.log] 2 1.62} {43 28}
harness::equal "first F0 from the clock" {model::value [harness::readCase sine_hf_two_frames.log] f0_clk} 4.50273e-08 1e-15
harness::fails "garbled bit fails" {sine::codes [harness::readCase sine_hf_garbled.log] 2 1.62} "*f02_3 is not a number*"
harness::fails "mid-level bit fails" {sine::codes [harness::readCase sine_hf_mid_level.log] 2 1.62} "*mid-level*"
harness::fails "missing dvalid fails" {sine::codes [harness::readCase sine_hf_cut.log] 2 1.62} "*f02_valid missing*"
harness::fails "frame beyond the log fails" {sine::codes [harness::readCase sine_hf_two_frames.log] 3 1.62} "*f03_valid missing*"

# SOURCE SAMPLES
# With the first F0 at time 0, sample n has phase 2 pi 159 n / 64.
set values [sine::sources 0.0 3 0.9]
harness::equal "first sample at the offset" {lindex $values 0} 0.45 1e-9
harness::equal "second sample a turn and a fraction on" {lindex $values 1} \
    [expr {0.45 + [sine::amplitude 0.9] * sin(2 * acos(-1) * 159 / 64.0)}] 1e-9
harness::fails "model samples off by 0.1 mV fail" {sine::checkSamples {0.45 0.5001} {0.45 0.5}} "*sample 2*"
harness::fails "fewer model samples fail" {sine::checkSamples {0.45} {0.45 0.5}} "*against*"

# ERROR POWER
harness::equal "ideal code at a transition" {sine::idealCode [expr {20 * $lsb + 1e-9}] $lsb} 20
harness::equal "ideal code below a transition" {sine::idealCode [expr {20 * $lsb - 1e-9}] $lsb} 19
harness::equal "ideal code clamped at full scale" {sine::idealCode 0.95 $lsb} 63
harness::equal "ideal code clamped at zero" {sine::idealCode -0.01 $lsb} 0
set levels [lmap k {10.5 20.5 30.5 40.5} {expr {$k * $lsb}}]
harness::equal "errors 1, -1, 0, 0 give half an LSB squared" {sine::errorPowerDb {11 19 30 40} $levels $lsb} \
    [expr {10 * log10(0.5)}] 1e-9
harness::equal "an error of 2 LSB counts four times" {sine::errorPowerDb {12 20 30 40} $levels $lsb} \
    [expr {10 * log10(1.0)}] 1e-9
harness::equal "no error gives no power" {sine::errorPowerDb {10 20 30 40} $levels $lsb} ""
harness::fails "unequal lists fail" {sine::errorPowerDb {10 20 30} $levels $lsb} "*against*"
harness::fails "garbled code fails" {sine::errorPowerDb {10 2O 30 40} $levels $lsb} "*not 0 to 63*"

# VERDICT
harness::equal "0.4 dB apart agree" {sine::agree 2.0 2.4 0.5} 1
harness::equal "0.4 dB apart agree, other order" {sine::agree 2.4 2.0 0.5} 1
harness::equal "0.6 dB apart disagree" {sine::agree 2.0 2.6 0.5} 0
harness::equal "0.6 dB apart disagree, other order" {sine::agree 2.6 2.0 0.5} 0
harness::equal "both without error agree" {sine::agree "" "" 0.5} 1
harness::equal "one without error disagrees" {sine::agree "" -8.0 0.5} 0
harness::equal "the other without error disagrees" {sine::agree -8.0 "" 0.5} 0

harness::finish
