source [file join [file dirname [info script]] flow_reports.tcl]

set root [pwd]
if {![info exists env(SIGNOFF_DIR)] || $env(SIGNOFF_DIR) eq ""} {
    puts stderr "flow: SIGNOFF_DIR is not set"
    exit 1
}
set work [file normalize $env(SIGNOFF_DIR)]
set libraries [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib]
set cores [expr {[info exists env(FLOW_CORES)] ? $env(FLOW_CORES) : 2}]

# CLOCK AND DECISION INPUT
set period 5.0

# dec crosses half the supply 0.50 ns plus the register's setup time ahead of
# the falling edge that takes it (channel bench latch_margin_ns 0.50 at
# ss_cold, clean-clone sign-off run of commit 1acca54). The margin is net of
# the larger of the two setup times, so the smaller one, ss_n40C_1v60
# dfxtp_1 setup_rising rise_constraint of 0.086 ns, is added back.
set latchMargin 0.50
set setupLeast 0.086
set cmpAhead [expr {$latchMargin + $setupLeast}]

# CONTROL BUDGET
# With the Liberty estimate of 1.27 ns from the falling edge to cm and cn at
# ss_n40C_1v60 in the co-simulation, the array was settled 0.98 ns ahead of the
# latest strobe (channel bench strobe_margin_ns 0.98 at ss_cold, same run), so
# the controls may arrive up to 2.25 ns after the falling edge.
set controlBudget [expr {1.27 + 0.98}]
set controlDelay [format %.2f [expr {$period / 2 - $controlBudget}]]

# OUTPUT LOADS
# Each control drives the first gates of one block. The load is the gate
# oxide, 8.3 fF/um2 (toxe 4.15 nm) times W x L, plus the two overlaps,
# 0.49 fF/um (cgso + cgdo) times W, plus an estimated 5 fF for about 100 um of
# wire to the block. Gates as W L in um, from the block's netlist.
set cox 8.3
set overlap 0.49
set wire 5.0
set gates {
    cm4       {2 0.15 1.5 0.15}
    cn4       {2 0.15 1.5 0.15}
    cm3       {1.5 0.15 1 0.15}
    cn3       {1.5 0.15 1 0.15}
    cm2       {1 0.15 0.84 0.15}
    cn2       {1 0.15 0.84 0.15}
    cm1       {0.84 0.15 0.84 0.15}
    cn1       {0.84 0.15 0.84 0.15}
    cm0       {0.84 0.15 0.84 0.15}
    cn0       {0.84 0.15 0.84 0.15}
    cmt       {0.84 0.15 0.84 0.15}
    samp      {2 0.15 4 0.15}
    arm_open  {1 0.15 2 0.15}
    arm_close {8 0.15 16 0.15}
    sen       {0.84 0.15 0.84 0.15}
}
# bp_drivers: first NAND, control input, NMOS and PMOS (cm, cn, cmt)
# sample_switch: decode_ns and decode_ps (samp), arm inverter (arm_open),
# decode_na and decode_pa (arm_close)
# strongarm: strobe NAND, sen input (sen)

# dout, dvalid and cmp_q leave the channel for the receiver's own registers,
# and are loaded with one dfxtp_1 D pin and the same wire.
set digitalLoad 6.8

set loads {}
dict for {port sizes} $gates {
    set c $wire
    foreach {w l} $sizes {
        set c [expr {$c + $cox * $w * $l + $overlap * $w}]
    }
    dict set loads $port $c
}

# CONSTRAINTS
set sdc [open [file join $work constraint.sdc] w]
puts $sdc "current_design sar_ctrl
create_clock -name clk -period $period -waveform {0 [expr {$period / 2}]} \[get_ports clk\]
set_clock_uncertainty 0.05 \[get_clocks clk\]
set_input_transition 0.1 \[all_inputs\]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# decision input, registered on the falling edge
set_input_delay -max [format %.3f [expr {$period - $cmpAhead}]] -clock clk -clock_fall \[get_ports cmp\]
set_input_delay -min [format %.3f [expr {$period / 2}]] -clock clk -clock_fall \[get_ports cmp\]

# The tester changes its pins on a falling edge, a whole cycle ahead of the F0
# that takes them, and releases reset 1 ns after a falling edge, so 1.5 ns
# ahead of the rising edge that sets arm_close.
set_input_delay 0 -clock clk -clock_fall \[get_ports {test tcode\[*\]}\]
set_input_delay 1.0 -clock clk -clock_fall \[get_ports rst_n\]
"
puts $sdc "# Every output is launched on one edge and must settle before the next
# edge of the other polarity, where the analog blocks act on it. cm, cn and cmt
# must reach the pre-drivers [format %.2f $controlBudget] ns after the falling edge."
foreach port {samp arm_open arm_close sen dout* dvalid cmp_q} {
    puts $sdc "set_output_delay 0 -clock clk \[get_ports {$port}\]"
    puts $sdc "set_output_delay 0 -clock clk -clock_fall -add_delay \[get_ports {$port}\]"
}
foreach port {cm[*] cn[*] cmt} {
    puts $sdc "set_output_delay $controlDelay -clock clk \[get_ports {$port}\]"
    puts $sdc "set_output_delay $controlDelay -clock clk -clock_fall -add_delay \[get_ports {$port}\]"
}
dict for {port c} $loads {
    set bus [regsub {^(c[mn])(\d)$} $port {\1[\2]}]
    puts $sdc [format "set_load %.4f \[get_ports {%s}\]" [expr {$c / 1000.0}] $bus]
}
puts $sdc [format "set_load %.4f \[get_ports {dout\[*\] dvalid cmp_q}\]" [expr {$digitalLoad / 1000.0}]]
close $sdc

# FLOW SETTINGS
# Ports are buffered with buf_4. The flow's own pick for the outputs was a delay
# cell (clkdlybuf4s18_2 or dlymetal6s2s_1), which put about 0.2 ns more at the
# slow corner between the control registers and the pre-drivers.
set config [open [file join $work config.mk] w]
puts $config "export DESIGN_NAME = sar_ctrl
export PLATFORM = sky130hd
export VERILOG_FILES = [file join $root rtl sar_ctrl.sv]
export SDC_FILE = [file join $work constraint.sdc]
export SYNTH_HDL_FRONTEND = slang
export CORNERS = slow fast
export SLOW_LIB_FILES = [file join $libraries sky130_fd_sc_hd__ss_n40C_1v60.lib]
export FAST_LIB_FILES = [file join $libraries sky130_fd_sc_hd__ff_100C_1v95.lib]
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.6
export OR_SEED = 1
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.05
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_4"
close $config

# FLOW
set env(TMPDIR) /tmp
set make [list make -f [file join $env(FLOW_HOME) Makefile] DESIGN_CONFIG=[file join $work config.mk] \
    WORK_HOME=$work NUM_CORES=$cores finish]
if {[catch {exec {*}$make >& [file join $work flow.log]} message]} {
    puts stderr "flow failed, see [file join $work flow.log]: $message"
    exit 1
}

# TIMING
# Both Liberty corners in one session, the final database, and the parasitics
# extracted by the flow.
set results [file join $work results sky130hd sar_ctrl base]
set sta [open [file join $work slack.tcl] w]
puts $sta "define_corners slow fast
read_liberty -corner slow [file join $libraries sky130_fd_sc_hd__ss_n40C_1v60.lib]
read_liberty -corner fast [file join $libraries sky130_fd_sc_hd__ff_100C_1v95.lib]
read_db [file join $results 6_final.odb]
read_sdc [file join $results 6_final.sdc]
set_propagated_clock \[all_clocks\]
read_spef [file join $results 6_final.spef]
foreach scene {slow fast} {
    foreach kind {max min} {
        puts \"scene \$scene \$kind\"
        report_checks -path_delay \$kind -scenes \$scene -format slack_only -digits 3
    }
}
foreach scene {slow fast} {
    report_checks -path_delay max -scenes \$scene -group_path_count 3 -fields {cap slew} >> [file join $work paths.rpt]
    report_checks -path_delay min -scenes \$scene -group_path_count 3 >> [file join $work paths.rpt]
}"
close $sta
if {[catch {exec openroad -no_init -exit [file join $work slack.tcl] > [file join $work slack.rpt] 2>@1} message]} {
    puts stderr "timing failed, see [file join $work slack.rpt]: $message"
    exit 1
}

# FIGURES
if {[catch {
    set slackText [flowreport::readFile [file join $work slack.rpt]]
    set setup [flowreport::worstSlack $slackText max {slow fast}]
    set hold [flowreport::worstSlack $slackText min {slow fast}]
    set routeLog [file join $work logs sky130hd sar_ctrl base 5_2_route.log]
    set violations [flowreport::routeViolations [flowreport::readFile $routeLog]]
} message]} {
    puts stderr "flow reports: $message"
    exit 1
}
puts "setup_slack_ns = $setup"
puts "hold_slack_ns = $hold"
puts "route_violations = $violations"
