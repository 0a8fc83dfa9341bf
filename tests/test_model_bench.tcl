# Short tests of the model bench's reading of the switch log and its parameter file

source [file join [file dirname [info script]] harness.tcl]
source [file join [file dirname [info script]] .. benches model.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases]
set scratch [file join [file dirname [file dirname [file normalize [info script]]]] build model_bench_tests]
file mkdir $scratch

proc switchCase {name} {
    return [model::switchParameters [harness::readCase $name]]
}

# SWITCH LOG
set switch [switchCase switch_apertures.log]
harness::equal "tau at 0.675 V" {dict get $switch tau_in068_ns} 0.28174 1e-9
harness::equal "pedestal at 0 V keeps its sign" {dict get $switch pedestal_in000_mv} -1.48141 1e-9
harness::equal "aperture at 0 V" {dict get $switch aperture_in000_ps} 312.1 1e-9
harness::equal "aperture at 0.9 V" {dict get $switch aperture_in090_ps} 301.1 1e-9
harness::equal "fifteen switch terms" {dict size $switch} 15
harness::fails "garbled aperture fails" {switchCase switch_apertures_garbled.log} "*aperture_ps_in045 is not a number*"
harness::fails "missing aperture fails" {switchCase switch_apertures_missing.log} "*aperture_ps_in068 missing*"

# PARAMETER FILE
# Written as the bench writes it and read back as the model's figures read it
set parameters [dict merge [figures::readParameters [file join $cases model_params_good.params]] $switch]
set path [file join $scratch written.params]
model::writeParameters $path $parameters
set back [figures::readParameters $path]
harness::equal "aperture written and read back" {dict get $back aperture_in045_ps} 306.2 1e-6
harness::equal "every key written" {dict size $back} 32
harness::fails "unmeasured aperture is not written" {
    model::writeParameters $path [dict remove $parameters aperture_in022_ps]
} "*aperture_in022_ps was not measured*"

harness::finish
