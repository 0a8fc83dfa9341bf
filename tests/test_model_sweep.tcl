# Short tests of the frequency sweep's figures

source [file join [file dirname [info script]] harness.tcl]
source [file join [file dirname [info script]] .. benches model_sweep.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases]
set scratch [file join [file dirname [file dirname [file normalize [info script]]]] build sweep_tests]

# FREQUENCIES
harness::equal "3071 cycles in 1024 conversions" {expr {[sweep::hz 3071] / 1e6}} 85.687 0.001
harness::equal "37 cycles in 1024 conversions" {expr {[sweep::hz 37] / 1e6}} 1.0324 0.0001

# FALL FREQUENCY
harness::equal "3 dB fall between the third and fourth points" {
    sweep::fallFrequency {1 10 20 30} {37 36.5 35 33} 3
} 25.0 1e-9
harness::equal "fall at a point" {sweep::fallFrequency {1 10 20} {37 34 30} 3} 10.0 1e-9
harness::equal "no fall by the last point" {sweep::fallFrequency {1 10 20} {37 35 34.5} 3} ""
harness::equal "first fall taken when the SNDR recovers" {
    sweep::fallFrequency {1 10 20 30} {37 33 36 30} 3
} 7.75 1e-9
harness::equal "rise before the fall" {sweep::fallFrequency {1 10 20} {36 37 31} 3} [expr {10 + 10 * 4 / 6.0}] 1e-9
harness::fails "unequal lists" {sweep::fallFrequency {1 10 20} {37 35} 3} "*against*"
harness::fails "garbled figure" {sweep::fallFrequency {1 10 20} {37 3S 30} 3} "*not a number*"
harness::fails "frequencies out of order" {sweep::fallFrequency {1 20 10} {37 35 30} 3} "*must rise*"

# PARAMETERS FROM A RUN
file delete -force $scratch
file mkdir [file join $scratch spec model tt] [file join $scratch spec model ss_cold]
file copy [file join $cases model_params_good.params] [file join $scratch spec model tt channel.params]
file copy [file join $cases model_params_garbled.params] [file join $scratch spec model ss_cold channel.params]
harness::equal "parameters of a corner found" {file tail [sweep::parameters $scratch tt]} channel.params
harness::fails "corner without parameters" {sweep::parameters $scratch ff_hot} "*missing*make signoff*"
harness::fails "garbled parameters" {sweep::parameters $scratch ss_cold} "*not a number*"

harness::finish
