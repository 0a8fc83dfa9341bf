set output build/dac_core.gds
snap internal

# DRAWING HELPERS
# Coordinates are in um and snapped to the 5 nm grid.

proc grid {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [grid [expr {min($x1, $x2)}]]um [grid [expr {min($y1, $y2)}]]um \
        [grid [expr {max($x1, $x2)}]]um [grid [expr {max($y1, $y2)}]]um
    paint $layer
}

proc hwire {layer x1 x2 y width} {
    rect $layer $x1 [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}]
}

proc vwire {layer x y1 y2 width} {
    rect $layer [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2
}

# Contact areas as Magic draws them: cut plus the enclosure of the lower metal. A via1
# gets 0.085 um of both metals along the wire it sits on (v: vertical, h: horizontal).
proc via1 {x y {along v}} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    set dx [expr {$along eq "h" ? 0.16 : 0.13}]
    set dy [expr {$along eq "h" ? 0.13 : 0.16}]
    foreach layer {m1 m2} {
        rect $layer [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
    }
}

proc via2 {x y {along ""}} {
    set dx [expr {$along eq "v" ? 0.14 : 0.19}]
    rect m2 [expr {$x - $dx}] [expr {$y - 0.19}] [expr {$x + $dx}] [expr {$y + 0.19}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect m3 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
}

proc via3 {x y} {
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m3 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect m4 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
}

proc place {cell x y} {
    box [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    getcell $cell
}

proc pin {name layer x y} {
    box [grid [expr {$x - 0.1}]]um [grid [expr {$y - 0.1}]]um [grid [expr {$x + 0.1}]]um [grid [expr {$y + 0.1}]]um
    label $name FreeSans 0.3 0 0 0 c $layer
}

# TRANSISTORS
# Each device is the kit's generator cell with its own guard ring, placed by the lower left
# corner of the ring's centre line. The ring side given as the source side carries metal 1
# and a metal 2 bar, so source and body meet there. From there:
#   width  = 1.14 + nf * pitch, with pitch = 0.29 + gate length (0.185 at least when nf > 1)
#   height = finger width + 1.57 (NMOS) or 1.66 (PMOS)
#   source and drain columns at 0.57 + i * pitch, gate pads 0.51 inside the ring
# Fingers under 0.26 um long have their gate pads on alternate sides, the first at the
# bottom.

set generated [dict create]

proc mos {type w l nf x y source_side {rail 1}} {
    global generated
    set key [list $type $w $l $nf $source_side]
    if {![dict exists $generated $key]} {
        set finger [expr {$w / double($nf)}]
        set top [expr {$source_side eq "top" ? 100 : 0}]
        set bottom [expr {$source_side eq "bottom" ? 100 : 0}]
        dict set generated $key [magic::gencell_makecell sky130::sky130_fd_pr__$type \
            w [grid $finger] l $l nf $nf viagt $top viagb $bottom]
    }
    place [dict get $generated $key] $x $y

    set half [expr {ceil(($nf > 1 ? max($l, 0.185) : $l) / 0.01 - 1e-9) * 0.005}]
    set pitch [expr {2 * ($half + 0.145)}]
    set finger [expr {$w / double($nf)}]
    set height [expr {$finger + ([string match n* $type] ? 1.57 : 1.66)}]
    set device [dict create x $x y $y nf $nf pitch $pitch \
        width [expr {1.14 + $nf * $pitch}] height $height finger $finger \
        middle [expr {$y + $height / 2.0}] \
        source_y [expr {$source_side eq "top" ? $y + $height : $y}] \
        alternate [expr {$nf > 1 && $l < 0.26}]]

    # Source bar and its taps to the rail
    set source_y [dict get $device source_y]
    set right [expr {$x + [dict get $device width]}]
    hwire m2 [expr {$x + 0.1}] [expr {$right - 0.1}] $source_y 0.4
    hwire m1 [expr {$x + 0.025}] [expr {$right - 0.025}] $source_y 0.32
    foreach end [list [expr {$x + 0.2}] [expr {$right - 0.2}]] {
        via1 $end $source_y h
        if {$rail} {
            via2 $end $source_y
        }
    }
    if {!$rail} {
        return $device
    }
    if {$pitch >= 0.64} {
        for {set i 0} {$i < $nf} {incr i} {
            via2 [expr {$x + 0.57 + ($i + 0.5) * $pitch}] $source_y
        }
    }
    return $device
}

proc column_x {device i} {
    return [expr {[dict get $device x] + 0.57 + $i * [dict get $device pitch]}]
}

proc finger_x {device j} {
    return [expr {[dict get $device x] + 0.57 + ($j + 0.5) * [dict get $device pitch]}]
}

proc pad_y {device side} {
    if {$side eq "bottom"} {
        return [expr {[dict get $device y] + 0.51}]
    }
    return [expr {[dict get $device y] + [dict get $device height] - 0.51}]
}

# Ties column i to the source bar, or carries it to a drain bar at drain_y.
# With end, a single via1 at the top end of the column keeps the metal 2 short.
proc column {device i {drain_y ""} {end ""}} {
    set x [column_x $device $i]
    set finger [dict get $device finger]
    set count [expr {max(1, int($finger / 1.2))}]
    set bottom [expr {[dict get $device middle] - $finger / 2.0}]
    set ys {}
    if {$end ne ""} {
        lappend ys [expr {$bottom + $finger - 0.16}]
        via1 $x [lindex $ys end]
    }
    for {set k 0} {$k < $count && $end eq ""} {incr k} {
        lappend ys [expr {$bottom + ($k + 0.5) * $finger / $count}]
        via1 $x [lindex $ys end]
    }
    set target [expr {$drain_y eq "" ? [dict get $device source_y] : $drain_y}]
    if {$drain_y eq ""} {
        via1 $x $target h
    }
    vwire m2 $x [expr {min($target, [lindex $ys 0])}] [expr {max($target, [lindex $ys end])}] 0.26
}

# Joins the gate pads of the listed fingers, on each side that has them, with metal 1
# bars that run out to exit_x. Returns the bar heights.
proc gate {device fingers exit_x} {
    set rows {}
    foreach side {bottom top} {
        set xs {}
        foreach j $fingers {
            set at_bottom [expr {![dict get $device alternate] || $j % 2 == 0}]
            set at_top [expr {![dict get $device alternate] || $j % 2 == 1}]
            if {($side eq "bottom" && $at_bottom) || ($side eq "top" && $at_top)} {
                lappend xs [finger_x $device $j]
            }
        }
        if {$xs eq {}} continue
        set y [pad_y $device $side]
        set low [expr {min([tcl::mathfunc::min {*}$xs] - 0.16, $exit_x - 0.13)}]
        set high [expr {max([tcl::mathfunc::max {*}$xs] + 0.16, $exit_x + 0.13)}]
        hwire m1 $low $high $y 0.23
        lappend rows $y
    }
    return $rows
}

# UNIT CAPACITORS
# The kit's MIM generator brings the bottom plate up to metal 4 on its right side. Core
# units lose that strip, because the metal 4 row straps of the top plate pass there, and
# take their bottom plate down to metal 2 instead. Dummies keep it and tie top to bottom.

set mim [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] {w 4 l 4}]

load mim_core -force
box values 0 0 0 0
sky130::sky130_fd_pr__cap_mim_m3_1_draw $mim
box 2.2um -2.3um 3.0um 2.3um
erase via3
erase m4
rect m3 2.2 -2.2 2.93 2.2

# The top-plate contact keeps only its middle 0.4 um, so that its metal 4 stays well inside
# the bottom plate and sends little fringe field to the substrate.
foreach band {{0.2 2.0} {-2.0 -0.2}} {
    box -2.73um [lindex $band 0]um 1.27um [lindex $band 1]um
    erase mimcc
    erase m4
    paint mimcap
}

# The plate also reaches 0.84 um to the left, to within 0.4 um of its neighbour, so that
# the top-plate strap crosses the gap over bottom plates rather than over substrate.
rect m3 -3.77 -2.2 -2.93 2.2

load mim_dummy -force
box values 0 0 0 0
sky130::sky130_fd_pr__cap_mim_m3_1_draw $mim
rect m4 0.9 -0.7 2.6 0.7

load dac_core -force

# ARRAY
# Sites are 7.1 x 5.7 um. From a site's lower left corner the capacitor spans 0.2 to 4.2 um
# each way and a core unit's metal 3 plate -0.84 to 5.86 by 0 to 4.4 um. The pitch keeps
# every capacitor 1.34 um from the next plate (capm.11).

set pitch_x 7.1
set pitch_y 5.7

# Weights in the 8 x 8 core, top row first. Every weight but the single units is
# point-symmetric about the centre, and the single units and the core dummy (x) take the
# four centre sites. Both 16-unit groups have eight sites and one corner each on the edge
# of the core.
set core_map {
    {m4 n4 m3 m4 n4 n3 m2 n4}
    {n2 n4 m4 m3 n4 m4 n2 m4}
    {n3 m2 m3 m4 n1 n3 n4 m3}
    {m4 n3 m1 m0 x  n4 m4 n4}
    {n4 m4 n4 n0 mt m1 n3 m4}
    {m3 n4 n3 n1 m4 m3 m2 n3}
    {m4 n2 m4 n4 m3 m4 n4 n2}
    {n4 m2 n3 n4 m4 m3 n4 m4}
}

# Bottom-plate buses below the array, nearest first, 1.1 um apart so that neighbours
# couple little.
set bus_nets {vss bm4 bm3 bm2 bm1 bm0 bmt bn0 bn1 bn2 bn3 bn4}
set bus_top -2.5
foreach net $bus_nets {
    dict set bus_y $net [expr {$bus_top - 1.1 * [lsearch $bus_nets $net]}]
}

proc site_x {column} { global pitch_x; return [expr {$column * $pitch_x}] }
proc site_y {row} { global pitch_y; return [expr {$row * $pitch_y}] }

for {set row 0} {$row < 10} {incr row} {
    for {set column 0} {$column < 10} {incr column} {
        set x [site_x $column]
        set y [site_y $row]
        if {$row == 0 || $row == 9 || $column == 0 || $column == 9} {
            place mim_dummy $x $y
            continue
        }
        set weight [lindex $core_map [expr {8 - $row}] [expr {$column - 1}]]
        # Feed: via2 beside the capacitor, a stub under the plate to this row's track,
        # and the track down under the rows below to the net's bus. A dummy's via2
        # moves off the via3 of its bottom-plate strip.
        if {$weight eq "x"} {
            place mim_dummy $x $y
            set net vss
            set feed_x [expr {$x + 4.6}]
        } else {
            place mim_core $x $y
            set net b$weight
            set feed_x [expr {$x + 5.4}]
        }
        set track [expr {$x + 5.4 - 0.55 * ($row - 1)}]
        set feed_y [expr {$y + 2.2}]
        via2 $feed_x $feed_y v
        hwire m2 [expr {$track - 0.07}] $feed_x $feed_y 0.14
        vwire m2 $track [dict get $bus_y $net] [expr {$feed_y + 0.07}] 0.14
        via2 $track [dict get $bus_y $net] v
        dict lappend bus_taps $net $track
    }
}

# DUMMY RING
# Metal 3 links join the ring on vss. The link between the two lower-left dummies is left
# out, so that no vss metal runs under the top-plate exit.
for {set i 0} {$i < 9} {incr i} {
    foreach row {0 9} {
        if {$row == 0 && $i == 0} continue
        rect m3 [expr {[site_x $i] + 5.8}] [expr {[site_y $row] + 1.2}] \
            [expr {[site_x [expr {$i + 1}]] + 0.06}] [expr {[site_y $row] + 3.2}]
    }
    foreach column {0 9} {
        rect m3 [expr {[site_x $column] + 1.0}] [expr {[site_y $i] + 4.34}] \
            [expr {[site_x $column] + 3.0}] [expr {[site_y [expr {$i + 1}]] + 0.06}]
    }
}
set ring_tap [expr {[site_x 9] + 4.6}]
via2 $ring_tap 2.2
vwire m2 $ring_tap [dict get $bus_y vss] 2.2 0.3
via2 $ring_tap [dict get $bus_y vss]
dict lappend bus_taps vss $ring_tap

# TOP PLATE
# Metal 4 straps along the core rows, each over the whole plate of every unit it passes, and
# one strap up the middle column over the left part of its units, where no feed runs
# below. Where the top plate crosses a metal 2 feed, a bottom plate lies between them, and
# in the gaps between plates no feed runs under it. The first row's strap runs out through
# the gap left of the core and down to the switch. The part of the core dummy's row
# beyond the dummy is tied to the row below in the same way.
set top_exit [expr {[site_x 0] + 6.27}]
set strap_left [expr {[site_x 1] - 0.84}]
set strap_right [expr {[site_x 8] + 5.86}]
for {set row 1} {$row < 9} {incr row} {
    set y [expr {[site_y $row] + 2.2}]
    set left [expr {$row == 1 ? $top_exit : $strap_left}]
    set dummy [lsearch [lindex $core_map [expr {8 - $row}]] x]
    if {$dummy < 0} {
        hwire m4 $left $strap_right $y 0.4
    } else {
        set column [expr {$dummy + 1}]
        hwire m4 $left [expr {[site_x $column] - 1.24}] $y 0.4
        hwire m4 [expr {[site_x $column] + 6.26}] $strap_right $y 0.4
        set link [expr {[site_x [expr {$column + 2}]] + 0.85}]
        vwire m4 $link [expr {$y - [site_y 1]}] $y 0.8
    }
}
set spine [expr {[site_x 4] + 0.85}]
vwire m4 $spine [expr {[site_y 1] + 1.7}] [expr {[site_y 8] + 2.7}] 0.8
set exit_top [expr {[site_y 1] + 2.7}]

# BOTTOM-PLATE DRIVERS
# One column per plate, input at the bottom: the NAND with held, two tapered inverters on
# vdda and the output inverter on vref_drv, each stage an NMOS under a PMOS with the
# shared drain bar between them. Gates leave on metal 1 to the right of the column, and
# each stage's output climbs on metal 2 beside that to the next stage. held comes in on
# the left, and the plate leaves on the left to its bus. Widths are those of the
# schematic, folded into fingers of at most 4 um (8 um at the output), which keeps the
# extracted device count and the simulation time down.

# plate, then NAND NMOS and PMOS finger width, taper N P, drive N P, output N P
set chains {
    {m4 2    1.5  2    4.5  12.5 25   16 80}
    {n4 2    1.5  2    4.5  12.5 25   16 80}
    {m3 1.5  1    1    2.5  8    12.5 8  40}
    {n3 1.5  1    1    2.5  8    12.5 8  40}
    {m2 1    0.84 0.64 1.26 3.2  6.4  4  20}
    {n2 1    0.84 0.64 1.26 3.2  6.4  4  20}
    {m1 0.84 0.84 0.42 0.84 1.6  3.2  2  10}
    {n1 0.84 0.84 0.42 0.84 1.6  3.2  2  10}
    {m0 0.84 0.84 0.42 0.84 0.8  1.6  1  5}
    {mt 0.84 0.84 0.42 0.84 0.8  1.6  1  5}
    {n0 0.84 0.84 0.42 0.84 0.8  1.6  1  5}
}

proc fingers {w limit} {
    return [expr {max(1, int(ceil($w / $limit - 1e-9)))}]
}

# Each stage as {NMOS type w l nf} {PMOS type w l nf}
proc stages {sizes} {
    lassign $sizes plate nand_n nand_p taper_n taper_p drive_n drive_p out_n out_p
    set result [list [list [list nfet_01v8 [expr {2 * $nand_n}] 0.15 2] \
                          [list pfet_01v8 [expr {2 * $nand_p}] 0.15 2]]]
    foreach {n p} [list $taper_n $taper_p $drive_n $drive_p] {
        lappend result [list [list nfet_01v8 $n 0.15 [fingers $n 4]] \
                            [list pfet_01v8 $p 0.15 [fingers $p 4]]]
    }
    lappend result [list [list nfet_01v8 $out_n 0.15 [fingers $out_n 8]] \
                        [list pfet_01v8_lvt $out_p 0.35 [fingers $out_p 8]]]
    return $result
}

proc device_width {spec} {
    lassign $spec type w l nf
    set half [expr {ceil(($nf > 1 ? max($l, 0.185) : $l) / 0.01 - 1e-9) * 0.005}]
    return [expr {1.14 + $nf * 2 * ($half + 0.145)}]
}

proc device_height {spec} {
    lassign $spec type w l nf
    return [expr {$w / double($nf) + ([string match n* $type] ? 1.57 : 1.66)}]
}

# Stage rows, shared by every column so that the rails run straight across
set stage_gap 1.4
set row_gap 1.6
set bank_top [expr {[dict get $bus_y [lindex $bus_nets end]] - 1.9}]
for {set s 3} {$s >= 0} {incr s -1} {
    set n_height 0
    set p_height 0
    foreach sizes $chains {
        lassign [lindex [stages $sizes] $s] n p
        set n_height [expr {max($n_height, [device_height $n])}]
        set p_height [expr {max($p_height, [device_height $p])}]
    }
    dict set rail_p $s [expr {$s == 3 ? $bank_top : [dict get $rail_n [expr {$s + 1}]] - $row_gap}]
    dict set rail_n $s [expr {[dict get $rail_p $s] - $p_height - $stage_gap - $n_height}]
}
set held_y [expr {([dict get $rail_n 0] + [dict get $rail_p 0]) / 2.0}]
set bank_bottom [expr {[dict get $rail_n 0] - 1.5}]

# A riser must clear the array's feeds and the top-plate exit on its way to the bus.
proc riser_clear {x} {
    global top_exit ring_tap
    if {$x > $top_exit - 0.6 && $x < $top_exit + 1.4} { return 0 }
    if {abs($x - $ring_tap) < 0.6} { return 0 }
    for {set column 1} {$column < 9} {incr column} {
        for {set row 1} {$row < 9} {incr row} {
            if {abs($x - ([site_x $column] + 5.4 - 0.55 * ($row - 1))) < 0.6} { return 0 }
        }
    }
    return 1
}

set x0 [expr {$top_exit + 2.0}]
set bank_left [expr {$x0 - 1.5}]
foreach sizes $chains {
    set plate [lindex $sizes 0]
    set spec [stages $sizes]
    while {![riser_clear [expr {$x0 - 0.45}]]} {
        set x0 [expr {$x0 + 0.1}]
    }
    set width 0
    foreach stage $spec {
        foreach device $stage {
            set width [expr {max($width, [device_width $device])}]
        }
    }
    set gate_x [expr {$x0 + $width + 0.45}]
    set rise_x [expr {$x0 + $width + 0.95}]
    set left_x [expr {$x0 - 0.45}]

    for {set s 0} {$s < 4} {incr s} {
        lassign [lindex $spec $s] n_spec p_spec
        lassign $n_spec n_type n_w n_l n_nf
        lassign $p_spec p_type p_w p_l p_nf
        set n [mos $n_type $n_w $n_l $n_nf $x0 [dict get $rail_n $s] bottom]
        set p [mos $p_type $p_w $p_l $p_nf $x0 \
            [expr {[dict get $rail_p $s] - [device_height $p_spec]}] top]
        set drain_y [expr {([dict get $n y] + [dict get $n height] + [dict get $p y]) / 2.0}]

        if {$s == 0} {
            # NAND: NMOS held then the control in series from vss, PMOS side by side
            column $n 0
            column $n 2 $drain_y
            column $p 0
            column $p 2
            column $p 1 $drain_y
            set drains [list [column_x $n 2] [column_x $p 1]]
            set held_rows [concat [gate $n 0 $left_x] [gate $p 0 $left_x]]
            set control_rows [concat [gate $n 1 $gate_x] [gate $p 1 $gate_x]]
            vwire m1 $left_x [expr {[tcl::mathfunc::min {*}$held_rows] - 0.115}] \
                [expr {[tcl::mathfunc::max {*}$held_rows] + 0.115}] 0.26
            via1 $left_x [expr {$held_y - 0.35}]
            vwire m2 $left_x [expr {$held_y - 0.35}] $held_y 0.26
            via2 $left_x $held_y
            set port_y [expr {$bank_bottom + 0.5}]
            vwire m1 $gate_x $port_y [expr {[tcl::mathfunc::max {*}$control_rows] + 0.115}] 0.26
            via1 $gate_x $port_y
            pin c$plate m2 $gate_x $port_y
        } else {
            set drains {}
            foreach device [list $n $p] {
                for {set i 0} {$i <= [dict get $device nf]} {incr i} {
                    if {$i % 2 == 0} {
                        column $device $i
                    } else {
                        column $device $i $drain_y
                        lappend drains [column_x $device $i]
                    }
                }
            }
            set fingers_n {}
            for {set j 0} {$j < [dict get $n nf]} {incr j} { lappend fingers_n $j }
            set fingers_p {}
            for {set j 0} {$j < [dict get $p nf]} {incr j} { lappend fingers_p $j }
            set rows [concat [gate $n $fingers_n $gate_x] [gate $p $fingers_p $gate_x]]

            # Input from the stage below, jogging onto the gate line between the rows
            set jog_y [expr {([dict get $rail_p [expr {$s - 1}]] + [dict get $rail_n $s]) / 2.0}]
            vwire m2 $rise_x $previous_drain_y $jog_y 0.26
            via1 $rise_x $jog_y
            hwire m1 $gate_x $rise_x $jog_y 0.26
            vwire m1 $gate_x [expr {$jog_y - 0.13}] [expr {[tcl::mathfunc::max {*}$rows] + 0.115}] 0.26
        }

        if {$s < 3} {
            hwire m2 [expr {[tcl::mathfunc::min {*}$drains] - 0.13}] [expr {$rise_x + 0.13}] $drain_y 0.3
        } else {
            hwire m2 [expr {$left_x - 0.13}] [expr {[tcl::mathfunc::max {*}$drains] + 0.13}] $drain_y 0.3
            vwire m2 $left_x $drain_y [dict get $bus_y b$plate] 0.26
            via2 $left_x [dict get $bus_y b$plate]
            dict lappend bus_taps b$plate $left_x
        }
        set previous_drain_y $drain_y
    }
    set x0 [expr {$x0 + $width + 2.2}]
}
set bank_right [expr {$x0 - 0.7}]

# REFERENCE DECOUPLING
# 3200 um2 of gate in three devices of seven fingers, 26 um wide and 5.9 um long,
# stacked right of the bank. Sources and bodies go left to a metal 2 vss strap, gates right to a
# metal 3 strap that meets the vref_drv rail. Few, long fingers keep the extracted
# device count low. A finger may not be wider, because no n-diffusion may lie 15 um or
# more from a substrate tap (LU.2).
set decap_x [expr {$bank_right + 4.0}]
set decap_vss [expr {$decap_x - 0.8}]
set decap_y [expr {$bank_bottom + 0.5}]
for {set k 0} {$k < 3} {incr k} {
    set device [mos nfet_01v8 182 5.9 7 $decap_x $decap_y bottom 0]
    for {set i 0} {$i <= 7} {incr i} {
        column $device $i
    }
    hwire m2 [expr {$decap_vss - 0.5}] [expr {$decap_x + 0.3}] [dict get $device source_y] 0.4
    set fingers {}
    for {set j 0} {$j < 7} {incr j} { lappend fingers $j }
    set decap_gate [expr {$decap_x + [dict get $device width] + 0.45}]
    set rows [gate $device $fingers $decap_gate]
    vwire m1 $decap_gate [expr {[lindex $rows 0] - 0.115}] [expr {[lindex $rows end] + 0.115}] 0.26
    set middle [dict get $device middle]
    via1 $decap_gate [expr {$middle - 0.35}]
    vwire m2 $decap_gate [expr {$middle - 0.35}] $middle 0.26
    via2 $decap_gate $middle
    set decap_top [expr {$decap_y + [dict get $device height]}]
    set decap_y [expr {$decap_top + 2.0}]
}
vwire m2 $decap_vss [expr {$bank_bottom + 0.3}] $decap_top 1.0
vwire m3 $decap_gate [expr {$bank_bottom + 0.5}] [expr {max($decap_top, [dict get $rail_p 3] + 0.3)}] 1.0

# SAMPLING SWITCH
# The devices of the schematic in rows of single devices with every source side at the
# bottom: NMOS on the vss rail, PMOS 1.2 um higher on the vdda rail. Each other terminal
# climbs on metal 2 into the channel above its row, where every net has a metal 3 track,
# and nets used in more than one row pass between channels on metal 2 left of the rows.
# The lower rows stack down from just under the array. The top one ends at the top-plate
# exit and holds the switch and the bootstrap, whose capacitors stand over its channel
# against the array. The upper rows sit left of the array, the first beside the
# capacitors. The top plate is a metal 4 bar at the foot of the top channel.

# Isolated p-wells: the kit's deep n-well with its n-well and n-tap ring, which metal 1
# ties to the vdda rail on its left side. Neighbouring p-wells share one deep n-well and
# are split by n-well strips.
proc isolated_well {left bottom right top vdda_y strips} {
    box [grid $left]um [grid $bottom]um [grid $right]um [grid $top]um
    sky130::deep_nwell_draw
    set ring [expr {$left - 0.03}]
    rect mcon [expr {$ring - 0.085}] [expr {$bottom + 0.5}] [expr {$ring + 0.085}] [expr {$top - 0.5}]
    vwire m1 $ring [expr {$bottom + 0.44}] [expr {$top - 0.44}] 0.29
    via1 $ring $vdda_y
    via2 $ring $vdda_y v
    foreach strip $strips {
        rect nwell [expr {$strip - 0.715}] $bottom [expr {$strip + 0.715}] $top
    }
}

# name type w l nf, then the terminals in netlist order (MOS: drain gate source body;
# MIM: top plate, bottom plate)
set switch_devices {
    xswitch_n      nfet_01v8_lvt 24   0.15 4 top            boost          vin            body_n
    xswitch_p      pfet_01v8_lvt 8    0.35 2 top            gate_p_late    vin            body_p
    xcompensate    cap_mim_m3_1  2.3  2.3  1 top            gate_p_late
    xlate_b_n      nfet_01v8     2    0.15 1 gate_p_late_b  gate_p         vss            vss
    xlate_b_p      pfet_01v8     4    0.15 1 gate_p_late_b  gate_p         vdda           vdda
    xlate_n        nfet_01v8     3    0.15 1 gate_p_late    gate_p_late_b  vss            vss
    xlate_p        pfet_01v8     8    0.15 2 gate_p_late    gate_p_late_b  vdda           vdda
    xjoin_n        nfet_01v8_lvt 6    0.15 2 body_n         join           vin            body_n
    xjoin_p        nfet_01v8_lvt 2    0.15 1 body_p         join           vin            body_n
    xjoin_pp       pfet_01v8_lvt 2    0.35 1 body_p         join_b         vin            body_p
    xrail_n        nfet_01v8     0.42 0.3  1 body_n         rail           vss            vss
    xrail_p        pfet_01v8     4    0.15 2 body_p         rail_b         vdda           vdda
    xclk_n         nfet_01v8     3    0.15 1 clk_b          clk            vss            vss
    xclk_p         pfet_01v8     6    0.15 2 clk_b          clk            vdda           vdda
    xarm_n         nfet_01v8     1    0.15 1 arm_b          arm_open       vss            vss
    xarm_p         pfet_01v8     2    0.15 1 arm_b          arm_open       vdda           vdda
    xdecode_nc     nfet_01v8     8    0.15 2 open_request   clk_b          decode_n1      vss
    xdecode_na     nfet_01v8     8    0.15 2 decode_n1      arm_close      vss            vss
    xdecode_ns     nfet_01v8     2    0.15 1 open_request   samp           decode_n2      vss
    xdecode_nb     nfet_01v8     2    0.15 1 decode_n2      arm_b          vss            vss
    xdecode_nk     nfet_01v8     2    0.15 1 decode_n2      clk            vss            vss
    xdecode_pa     pfet_01v8     16   0.15 4 decode_p1      arm_close      vdda           vdda
    xdecode_pc     pfet_01v8     8    0.15 2 decode_p1      clk_b          vdda           vdda
    xdecode_ps     pfet_01v8     4    0.15 2 open_request   samp           decode_p1      vdda
    xdecode_pb     pfet_01v8     16   0.15 4 decode_p2      arm_b          decode_p1      vdda
    xdecode_pk     pfet_01v8     16   0.15 4 open_request   clk            decode_p2      vdda
    xorb_n         nfet_01v8     8    0.15 2 open_request_b open_request   vss            vss
    xorb_p         pfet_01v8     8    0.15 2 open_request_b open_request   vdda           vdda
    xheld_no       nfet_01v8     8    0.15 2 held           open_request_b vss            vss
    xheld_nr       nfet_01v8     3    0.15 2 held           rail_b         vss            vss
    xheld_po       pfet_01v8     24   0.15 6 held_p1        open_request_b vdda           vdda
    xheld_pr       pfet_01v8     24   0.15 6 held           rail_b         held_p1        vdda
    xplate1_n      nfet_01v8     1    0.15 1 plate1         held           vss            vss
    xplate1_p      pfet_01v8     2    0.15 1 plate1         held           vdda           vdda
    xplate2_n      nfet_01v8     3    0.15  1 held_late      plate1         vss            vss
    xplate2_p      pfet_01v8     4    0.15 1 held_late      plate1         vdda           vdda
    xgate_n_no     nfet_01v8     8    0.15 2 gate_n         open_request   vss            vss
    xgate_n_nh     nfet_01v8     3    0.15 1 gate_n         held_late      vss            vss
    xgate_n_po     pfet_01v8     16    0.15 4 gate_n_p1      open_request   vdda           vdda
    xgate_n_ph     pfet_01v8     16    0.15 4 gate_n         held_late      gate_n_p1      vdda
    xgate_p_n      nfet_01v8     6    0.15 2 gate_p         gate_n         vss            vss
    xgate_p_p      pfet_01v8     16    0.15 4 gate_p         gate_n         vdda           vdda
    xcboot         cap_mim_m3_1  16   16   1 cap_top        cap_bottom
    xckick         cap_mim_m3_1  3.5  3.5  1 pass_gate      kick
    xcompensate_boost cap_mim_m3_1  2    2    1 boost          gate_n
    xcharge        pfet_01v8     3    0.15 1 cap_top        boost          vdda           cap_top
    xpass          pfet_01v8     6    0.15 2 boost          pass_gate      cap_top        cap_top
    xpass_off      pfet_01v8     2    0.15 1 pass_gate      boost          cap_top        cap_top
    xpass_cas      nfet_01v8_lvt 3    0.15 1 pass_gate      vdda           pass_mid       cap_bottom
    xpass_on       nfet_01v8_lvt 3    0.15 1 pass_mid       gate_n         cap_bottom     cap_bottom
    xclamp         nfet_01v8_lvt 6    0.15 2 cap_bottom     pass_gate      boost          cap_bottom
    xlift          nfet_01v8_lvt 12   0.15 3 vin            lift           cap_bottom     cap_bottom
    xground        nfet_01v8     12   0.15 3 cap_bottom     ground         vss            vss
    xpull_cas      nfet_01v8_lvt 8     0.15 2 boost          vdda           pull_mid       pull_mid
    xpull          nfet_01v8     4    0.15 1 pull_mid       pull           vss            vss
    xpull_hold     nfet_01v8     2    0.15 1 pull_mid       gate_p_late    vss            vss
    xpull_ng       nfet_01v8     0.42 0.5  1 pull           gate_n         vss            vss
    xpull_nr       nfet_01v8     0.42 0.5  1 pull           held_late      vss            vss
    xpull_pr       pfet_01v8     6     0.15 2 pull_p1        held_late      vdda           vdda
    xpull_pg       pfet_01v8     6     0.15 2 pull           gate_n         pull_p1        vdda
    xkick_ng       nfet_01v8     0.42 0.5  1 kick           gate_n         kick_n1        vss
    xkick_nj       nfet_01v8     0.42 0.5  1 kick_n1        join           vss            vss
    xkick_pg       pfet_01v8     8    0.15 2 kick           gate_n         vdda           vdda
    xkick_pj       pfet_01v8     8    0.15 2 kick           join           vdda           vdda
    xlift_nj       nfet_01v8     2    0.15 1 lift           join_b         vss            vss
    xlift_ng       nfet_01v8     2    0.15 1 lift           gate_p         vss            vss
    xlift_pj       pfet_01v8     8    0.15 2 lift_p1        join_b         vdda           vdda
    xlift_pg       pfet_01v8     8    0.15 2 lift           gate_p         lift_p1        vdda
    xground_nl     nfet_01v8     1    0.15 1 ground         lift           vss            vss
    xground_nj     nfet_01v8     2    0.15 1 ground         join           ground_n1      vss
    xground_ng     nfet_01v8     2    0.15 1 ground_n1      gate_n         vss            vss
    xground_ns     nfet_01v8     2    0.15 1 ground         on_sense       ground_n2      vss
    xground_np     nfet_01v8     2    0.15 1 ground_n2      gate_p         vss            vss
    xground_pl     pfet_01v8     6    0.15 2 ground_p1      lift           vdda           vdda
    xground_pj     pfet_01v8     6    0.15 2 ground_p2      join           ground_p1      vdda
    xground_pg     pfet_01v8     6    0.15 2 ground_p2      gate_n         ground_p1      vdda
    xground_ps     pfet_01v8     6    0.15 2 ground         on_sense       ground_p2      vdda
    xground_pp     pfet_01v8     6    0.15 2 ground         gate_p         ground_p2      vdda
    xsense_n       nfet_01v8     0.42 1    1 off            pull_mid       vss            vss
    xsense_p       pfet_01v8     2    0.15 1 off            pull_mid       vdda           vdda
    xon_n          nfet_01v8     2    0.15 1 on_sense       off            vss            vss
    xon_p          pfet_01v8     4    0.15 1 on_sense       off            vdda           vdda
    xrelease_no    nfet_01v8     2    0.15 1 release        open_request_b vss            vss
    xrelease_ns    nfet_01v8     2    0.15 1 release        on_sense       vss            vss
    xrelease_po    pfet_01v8     8    0.15 2 release_p1     open_request_b vdda           vdda
    xrelease_ps    pfet_01v8     8    0.15 2 release        on_sense       release_p1     vdda
    xdelay1_n      nfet_01v8     3    0.15 1 delay1         gate_n         vss            vss
    xdelay1_p      pfet_01v8     4    0.15 1 delay1         gate_n         vdda           vdda
    xdelay2_n      nfet_01v8     3    0.15 1 delay2         delay1         vss            vss
    xdelay2_p      pfet_01v8     4    0.15 1 delay2         delay1         vdda           vdda
    xdelay3_n      nfet_01v8     3    0.15 1 delay3         delay2         vss            vss
    xdelay3_p      pfet_01v8     4    0.15 1 delay3         delay2         vdda           vdda
    xdelay4_n      nfet_01v8     3    0.15 1 delayed        delay3         vss            vss
    xdelay4_p      pfet_01v8     4    0.15 1 delayed        delay3         vdda           vdda
    xready_nd      nfet_01v8     4    0.15 1 ready_b        delayed        ready_n1       vss
    xready_no      nfet_01v8     4    0.15 1 ready_n1       open_request_b vss            vss
    xready_po      pfet_01v8     12   0.15 3 ready_b        open_request_b vdda           vdda
    xready_pd      pfet_01v8     1    0.15 1 ready_b        delayed        vdda           vdda
    xjoin_no       nfet_01v8     8    0.15 2 join           release        vss            vss
    xjoin_nr       nfet_01v8     1    0.15 1 join           rail           vss            vss
    xjoin_po       pfet_01v8     8    0.15 2 join_p1        release        vdda           vdda
    xjoin_pr       pfet_01v8     8    0.15 2 join           rail           join_p1        vdda
    xjoin_inv_n    nfet_01v8     3    0.15 1 join_b         join           vss            vss
    xjoin_inv_p    pfet_01v8     12   0.15 3 join_b         join           vdda           vdda
    xrail_b_nj     nfet_01v8     12   0.15 3 rail_b         join_b         rail_b_n1      vss
    xrail_b_nr     nfet_01v8     12   0.15 3 rail_b_n1      ready_b        vss            vss
    xrail_b_pj     pfet_01v8     8    0.15 2 rail_b         join_b         vdda           vdda
    xrail_b_pr     pfet_01v8     4    0.15 1 rail_b         ready_b        vdda           vdda
    xrail_inv_n    nfet_01v8     3    0.15 1 rail           rail_b         vss            vss
    xrail_inv_p    pfet_01v8     6    0.15 2 rail           rail_b         vdda           vdda
}

# Rows from the bottom. The first four stand below the array and the rest left of it, the
# first of those beside the capacitors.
set switch_rows {
    {xheld_pr xheld_po xheld_nr xheld_no xorb_n xorb_p xgate_n_no xgate_n_nh xgate_n_po xgate_n_ph xgate_p_n xgate_p_p xplate1_n xplate1_p xplate2_n xplate2_p}
    {xdecode_pk xdecode_ps xdecode_ns xdecode_nc xdecode_nk xdecode_nb xdecode_pb xdecode_pa xdecode_pc xdecode_na xclk_n xclk_p xarm_n xarm_p}
    {xrail_inv_n xrail_inv_p xrail_b_nj xrail_b_nr xrail_b_pj xrail_b_pr xready_nd xready_no xready_po xready_pd xdelay4_p xdelay4_n xdelay3_p xdelay3_n xdelay2_p xdelay2_n xdelay1_p xdelay1_n}
    {xjoin_pp xrail_p xrail_n xlift xpass_on xpass_cas xclamp xpass_off xcharge xpass xpull_cas xjoin_p xjoin_n xswitch_n xswitch_p}
    {xground xpull_hold xkick_nj xkick_ng xkick_pj xkick_pg}
    {xjoin_no xjoin_nr xjoin_po xjoin_pr xjoin_inv_n xjoin_inv_p xlift_nj xlift_ng xlift_pj xlift_pg xground_nl xground_nj xground_ng xground_ns xground_np xground_pl xground_pj xground_pg xground_ps xground_pp}
    {xsense_n xsense_p xon_n xon_p xrelease_no xrelease_ns xrelease_po xrelease_ps xpull xpull_ng xpull_nr xpull_pr xpull_pg xlate_b_n xlate_b_p xlate_n xlate_p}
}
set lower_rows 4
set switch_ports {vin clk samp arm_open arm_close held}

# Devices in p-wells of their own
set isolated {{xlift xpass_on xpass_cas xclamp} {xpull_cas} {xjoin_p xjoin_n xswitch_n}}

# Capacitors over the top channel, left to right, packed against the array
set capacitor_order {xckick xcboot xcompensate_boost xcompensate}

# Tracks on the far side of the top channel from the top-plate bar, in this order
set far_tracks {vin cap_bottom pass_gate boost cap_top}

set switch [dict create]
foreach line [split $switch_devices \n] {
    if {[llength $line] == 0} continue
    set terminals [lassign $line name type w l nf]
    dict set switch $name [list $type $w $l $nf {*}$terminals]
}
set top_row [expr {$lower_rows - 1}]
set band_row $lower_rows

# Plate edges 1.5 um apart, and the rails of the row beside them 1.2 um short of the first
# (capm.11)
set upper_right -1.5 ;# rows left of the array end here
set edge $upper_right
foreach name [lreverse $capacitor_order] {
    lassign [dict get $switch $name] type w
    set edge [expr {$edge - $w - 1.86}]
    dict set plate_left $name $edge
    set edge [expr {$edge - 1.5}]
}
set band_right [expr {$edge + 1.5 - 1.2}]

proc pwell_of {name} {
    global isolated
    for {set k 0} {$k < [llength $isolated]} {incr k} {
        if {$name in [lindex $isolated $k]} { return $k }
    }
    return -1
}

# Nets on a device's columns. The ring carries the body, so a column on the body's net
# ties to the ring bar, and that net goes on the even columns.
proc column_nets {name} {
    global switch
    lassign [dict get $switch $name] type w l nf drain gate source body
    if {$drain eq $body && $source ne $body} {
        return [list $drain $source]
    }
    return [list $source $drain]
}

# Device places along a row from 0, each deep n-well's span with its strips, and the
# right end of the last device
proc row_places {row} {
    global switch isolated
    set x 0
    set places {}
    set wells {}
    set previous ""
    foreach name $row next [lrange $row 1 end] {
        lassign [dict get $switch $name] type w l nf
        set group [pwell_of $name]
        if {$group >= 0 && [lindex $isolated $group 0] eq $name} {
            if {$previous ne "" && [pwell_of $previous] >= 0} {
                # A strip 0.87 um from the rings on either side
                lappend strips [expr {$x - 1.9 + 0.87 + 0.715}]
                set x [expr {$x - 1.9 + 3.17}]
            } else {
                set x [expr {$x + 4.8}]
                set well_left [expr {$x - 1.9}]
                set strips {}
                set members {}
            }
        }
        dict set places $name $x
        if {$group >= 0} {
            lappend members $name
        }
        set right [expr {$x + [device_width [list $type $w $l $nf]]}]
        set x [expr {$right + 1.9}]
        if {$group >= 0 && [lindex $isolated $group end] eq $name} {
            set following [expr {$next eq "" ? -1 : [pwell_of $next]}]
            if {$following < 0 || [lindex $isolated $following 0] ne $next} {
                lappend wells [list $well_left $x $strips $members]
                set x [expr {$x + 4.8}]
            }
        }
        set previous $name
    }
    return [list $places $wells $right]
}

proc device_nets {names} {
    global switch
    set nets {}
    foreach name $names {
        foreach net [lrange [dict get $switch $name] 4 end] {
            if {$net ni {vss vdda} && $net ni $nets} { lappend nets $net }
        }
    }
    return $nets
}

# Bottom plates fed from the row beside the capacitors, the others from the top channel.
# Each feed rises to a higher track than the one left of it.
set band_fed {xckick xcboot}
set cap_nets {}
foreach name $capacitor_order {
    lassign [dict get $switch $name] type w l nf top_net bottom_net
    lappend cap_nets $top_net
    if {$name ni $band_fed} { lappend cap_nets $bottom_net }
}

# Channel nets of each row, the top row's capacitors included
set row_nets {}
foreach row $switch_rows {
    set nets [device_nets $row]
    if {[llength $row_nets] == $top_row} {
        foreach net $cap_nets {
            if {$net ni $nets} { lappend nets $net }
        }
    }
    lappend row_nets $nets
}

# Nets used in more than one row, each on a metal 2 line left of the rows. Lines whose
# rows do not overlap share a slot.
set through_span {}
for {set r 0} {$r < [llength $row_nets]} {incr r} {
    foreach net [lindex $row_nets $r] {
        if {[dict exists $through_span $net]} {
            dict set through_span $net [list [lindex [dict get $through_span $net] 0] $r]
        } else {
            dict set through_span $net [list $r $r]
        }
    }
}
set through {}
set slot_ends {}
dict for {net span} $through_span {
    lassign $span first last
    if {$first == $last} continue
    set slot 0
    while {$slot < [llength $slot_ends] && [lindex $slot_ends $slot] >= $first} {
        incr slot
    }
    if {$slot == [llength $slot_ends]} {
        lappend slot_ends $last
    } else {
        lset slot_ends $slot $last
    }
    dict set through_slot $net $slot
    lappend through $net
}

# The left edge, from the row that reaches furthest. The top row ends at the exit, the
# others start here.
set switch_right [expr {$top_exit - 1.5}]
set switch_left 0
set row_plan {}
for {set r 0} {$r < [llength $switch_rows]} {incr r} {
    set plan [row_places [lindex $switch_rows $r]]
    lappend row_plan $plan
    if {$r < $top_row} {
        set limit [expr {$switch_right - 1.9}]
    } elseif {$r == $top_row} {
        set limit [expr {$switch_right - 1.0}]
    } elseif {$r == $band_row} {
        set limit [expr {$band_right - 0.8}]
    } else {
        set limit [expr {$upper_right - 0.8}]
    }
    set switch_left [expr {min($switch_left, $limit - [lindex $plan 2])}]
}
set strap_vss [expr {$switch_left - 1.0}]
set strap_vdda [expr {$switch_left - 1.7}]
set rail_start [expr {$switch_left - 2.0}]
foreach net $through {
    dict set through_x $net [expr {$switch_left - 2.6 - 0.55 * [dict get $through_slot $net]}]
}

proc channel_tracks {nets} {
    global far_tracks
    set order {}
    if {"top" in $nets} { lappend order top }
    foreach net $nets {
        if {$net ne "top" && $net ni $far_tracks && $net ni $order} { lappend order $net }
    }
    foreach net $far_tracks {
        if {$net in $nets} { lappend order $net }
    }
    return $order
}

# Row heights
set heights {}
foreach row $switch_rows nets $row_nets {
    set tallest 0
    foreach name $row {
        lassign [dict get $switch $name] type w l nf
        set lift [expr {[string match n* $type] ? 0 : 1.2}]
        set tallest [expr {max($tallest, $lift + [device_height [list $type $w $l $nf]])}]
    }
    set count [llength [channel_tracks $nets]]
    lappend heights [expr {$tallest + 1.3 + 0.7 * $count + ("top" in $nets ? 0.2 : 0) + 0.8}]
}
# The top channel ends 1.8 um under the array, so that the compensation capacitor's link
# to the exit passes below the array's bottom row
set lower_top -1.8
set y $lower_top
foreach height [lrange $heights 0 $top_row] {
    set y [expr {$y - $height}]
}

# Metal 2 risers in the top channel, as x and upper end, for the capacitors' feeds
set risers {}

proc clear_x {preferred low high target} {
    global risers
    for {set step 0} {$step < 400} {incr step} {
        foreach x [list [expr {$preferred + 0.05 * $step}] [expr {$preferred - 0.05 * $step}]] {
            if {$x < $low || $x > $high} continue
            set clear 1
            foreach riser $risers {
                lassign $riser riser_x riser_top
                if {abs($x - $riser_x) < 0.55 && $riser_top > $target - 0.4} { set clear 0 }
            }
            if {$clear} { return $x }
        }
    }
    error "no clear feed between $low and $high"
}

# What a track of the top channel reaches so far
proc track_ends {net} {
    global span through through_x
    set xs [expr {[dict exists $span $net] ? [dict get $span $net] : {}}]
    if {$net in $through} {
        lappend xs [dict get $through_x $net]
    }
    return $xs
}

# The point of low to high nearest to any of xs
proc nearest {xs low high} {
    set best ""
    foreach x $xs {
        set point [expr {min(max($x, $low), $high)}]
        if {$best eq "" || abs($point - $x) < $distance} {
            set best $point
            set distance [expr {abs($point - $x)}]
        }
    }
    return $best
}

set generated_caps [dict create]
set switch_rails {}
set all_rails {}
for {set r 0} {$r < [llength $switch_rows]} {incr r} {
    set row [lindex $switch_rows $r]
    set nets [lindex $row_nets $r]
    lassign [lindex $row_plan $r] places wells width
    if {$r == $top_row} {
        set origin [expr {$switch_right - 1.0 - $width}]
    } else {
        set origin $switch_left
    }
    if {$r > $top_row} {
        set vss_end [expr {$origin + $width + 0.8}]
        set vdda_end $vss_end
    } elseif {$r == 0} {
        # The bottom row's rails stop short of the bank's first rails and held, which reach
        # over to the joins, and take their supplies from the straps on the left
        set vss_end [expr {$switch_right - 0.8}]
        set vdda_end $vss_end
    } else {
        set vss_end [expr {$switch_right + 0.8}]
        set vdda_end [expr {$switch_right + 1.5}]
    }
    set taps {}
    set row_top $y
    set device_tops {}
    foreach name $row {
        lassign [dict get $switch $name] type w l nf drain gate source body
        set rail [expr {[string match n* $type] ? "vss" : "vdda"}]
        set rail_y [expr {$rail eq "vss" ? $y : $y + 1.2}]
        set tied [expr {$body eq $rail}]
        set x [expr {$origin + [dict get $places $name]}]
        set device [mos $type $w $l $nf $x $rail_y bottom $tied]
        set top_y [expr {[dict get $device y] + [dict get $device height]}]
        set row_top [expr {max($row_top, $top_y)}]
        set right [expr {$x + [dict get $device width]}]
        dict set device_tops $name $top_y
        if {!$tied} {
            # The ring's bar runs left to a riser into the channel
            set riser [expr {$x - 0.45}]
            hwire m2 [expr {$riser - 0.13}] [expr {$x + 0.3}] [dict get $device source_y] 0.4
            lappend taps [list $body riser $riser [dict get $device source_y]]
        }
        lassign [column_nets $name] even odd
        for {set i 0} {$i <= $nf} {incr i} {
            set net [expr {$i % 2 == 0 ? $even : $odd}]
            if {$net eq $body} {
                column $device $i
            } elseif {$net eq $rail} {
                # The ring carries another body, so the column climbs to metal 3 and drops
                # onto its rail over the device
                set column_x [column_x $device $i]
                set top_via [expr {[dict get $device middle] + [dict get $device finger] / 2.0 - 0.16}]
                via1 $column_x $top_via
                via2 $column_x $top_via v
                vwire m3 $column_x $rail_y $top_via 0.3
            } else {
                lappend taps [list $net column $device $i]
            }
        }
        set fingers {}
        for {set j 0} {$j < $nf} {incr j} { lappend fingers $j }
        set gate_x [expr {$right + 0.45}]
        set rows [gate $device $fingers $gate_x]
        if {$gate in {vss vdda}} {
            # A gate on a supply drops onto its rail beside the device
            set supply_y [expr {$gate eq "vss" ? $y : $y + 1.2}]
            vwire m1 $gate_x [expr {min($supply_y, [tcl::mathfunc::min {*}$rows]) - 0.16}] \
                [expr {max($supply_y, [tcl::mathfunc::max {*}$rows]) + 0.16}] 0.26
            via1 $gate_x $supply_y
            via2 $gate_x $supply_y v
        } else {
            set via_y [expr {$top_y + 0.55}]
            vwire m1 $gate_x [expr {[tcl::mathfunc::min {*}$rows] - 0.115}] [expr {$via_y + 0.16}] 0.26
            via1 $gate_x $via_y
            lappend taps [list $gate riser $gate_x $via_y]
        }
    }
    foreach well $wells {
        lassign $well left right strips members
        set well_top [tcl::mathfunc::max {*}[lmap name $members {dict get $device_tops $name}]]
        isolated_well [expr {$origin + $left}] [expr {$y - 1.9}] [expr {$origin + $right}] \
            [expr {$well_top + 1.9}] [expr {$y + 1.2}] [lmap strip $strips {expr {$origin + $strip}}]
    }
    hwire m3 $rail_start $vss_end $y 0.6
    hwire m3 $rail_start $vdda_end [expr {$y + 1.2}] 0.6
    via2 $strap_vss $y
    via2 $strap_vdda [expr {$y + 1.2}]
    lappend all_rails $y [expr {$y + 1.2}]
    if {$r > 0 && $r <= $top_row} {
        lappend switch_rails $y [expr {$y + 1.2}]
    }

    # Channel tracks, the top-plate bar first
    set track_y [expr {$row_top + 1.3}]
    set tracks {}
    foreach net [channel_tracks $nets] {
        dict set tracks $net $track_y
        set track_y [expr {$track_y + ($net eq "top" ? 0.9 : 0.7)}]
    }
    set span {}
    foreach tap $taps {
        set net [lindex $tap 0]
        set target [dict get $tracks $net]
        if {[lindex $tap 1] eq "column"} {
            lassign $tap net kind device i
            column $device $i $target top
            set tap_x [column_x $device $i]
        } else {
            lassign $tap net kind tap_x from_y
            vwire m2 $tap_x $from_y $target 0.26
        }
        via2 $tap_x $target v
        if {$net eq "top"} {
            via3 $tap_x $target
            rect m3 [expr {$tap_x - 0.25}] [expr {$target - 0.25}] [expr {$tap_x + 0.25}] [expr {$target + 0.25}]
        }
        if {$r == $top_row} {
            lappend risers [list $tap_x $target]
        }
        dict lappend span $net $tap_x
    }
    set channel_top [expr {$track_y + 0.8}]

    if {$r == $top_row} {
        # Capacitors, 0.6 um above the channel. The top plate feeds down on metal 4 to its
        # track, the bottom plate on metal 2 from a metal 3 tab under its edge. The
        # compensation capacitor's top plate runs over to the exit instead.
        set cap_y [expr {$channel_top + 0.6}]
        set upper_bottom $cap_y
        foreach name $capacitor_order {
            lassign [dict get $switch $name] type w l nf top_net bottom_net
            set plate_width [expr {$w + 1.86}]
            set left [dict get $plate_left $name]
            set upper_bottom [expr {max($upper_bottom, $cap_y + $l + 0.4)}]
            set key [list $w $l]
            if {![dict exists $generated_caps $key]} {
                set cell [string map {. p} [format mim_%gx%g $w $l]]
                load $cell -force
                box values 0 0 0 0
                sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] [list w $w l $l]]
                # The bottom plate stays on metal 3 without the generator's metal 4 strip
                box [grid [expr {$w / 2.0 + 0.2}]]um [grid [expr {-$l / 2.0 - 0.3}]]um \
                    [grid [expr {$w / 2.0 + 1.0}]]um [grid [expr {$l / 2.0 + 0.3}]]um
                erase via3
                erase m4
                rect m3 [expr {$w / 2.0 + 0.2}] [expr {-$l / 2.0 - 0.2}] [expr {$w / 2.0 + 0.93}] [expr {$l / 2.0 + 0.2}]
                load dac_core
                dict set generated_caps $key $cell
            }
            place [dict get $generated_caps $key] $left $cap_y
            set center_x [expr {$left + $w / 2.0 + 0.93}]
            set center_y [expr {$cap_y + $l / 2.0 + 0.2}]
            set contact_left [expr {$center_x - $w / 2.0 - 0.535}]
            set contact_right [expr {$center_x + $w / 2.0 - 0.925}]
            set contact_bottom [expr {$center_y - $l / 2.0 + 0.195}]

            if {$top_net eq "top"} {
                set link_y [expr {$contact_bottom + 0.2}]
                hwire m4 [expr {$contact_left + 0.2}] [expr {$top_exit + 0.4}] $link_y 0.4
            } else {
                set target [dict get $tracks $top_net]
                set feed [nearest [track_ends $top_net] [expr {$contact_left + 0.3}] \
                    [expr {$contact_right - 0.3}]]
                vwire m4 $feed [expr {$target - 0.17}] [expr {$contact_bottom + 0.3}] 0.4
                via3 $feed $target
                # Fill the notch between this contact and a close one on the same track
                foreach x [track_ends $top_net] {
                    if {abs($x - $feed) > 0.01 && abs($x - $feed) < 0.8} {
                        rect m3 [expr {min($x, $feed) - 0.19}] [expr {$target - 0.19}] \
                            [expr {max($x, $feed) + 0.19}] [expr {$target + 0.19}]
                    }
                }
                dict lappend span $top_net $feed
            }

            if {$name in $band_fed} continue
            set target [dict get $tracks $bottom_net]
            set low [expr {$left + 0.4}]
            set high [expr {$left + $plate_width - 0.4}]
            set feed [clear_x [nearest [track_ends $bottom_net] $low $high] $low $high $target]
            rect m3 [expr {$feed - 0.19}] [expr {$cap_y - 0.5}] [expr {$feed + 0.19}] [expr {$cap_y + 0.1}]
            via2 $feed [expr {$cap_y - 0.3}] v
            vwire m2 $feed $target [expr {$cap_y - 0.3}] 0.26
            via2 $feed $target v
            lappend risers [list $feed [expr {$cap_y - 0.3}]]
            dict lappend span $bottom_net $feed
        }
    }

    if {$r == $band_row} {
        # Bottom plates fed from this row rise on metal 3 to their tracks
        foreach name $capacitor_order {
            lassign [dict get $switch $name] type w l nf top_net bottom_net
            if {$name ni $band_fed} continue
            set feed [expr {[dict get $plate_left $name] + 0.5}]
            vwire m3 $feed [expr {$cap_y + $l + 0.3}] [dict get $tracks $bottom_net] 0.3
            dict lappend span $bottom_net $feed
        }
    }

    dict for {net xs} $span {
        set target [dict get $tracks $net]
        if {$net in $through} {
            lappend xs [dict get $through_x $net]
            via2 [dict get $through_x $net] $target
            dict lappend through_rows $net $target
        }
        if {$net eq "top"} {
            # Metal 3 joins only neighbouring top-plate columns, so none runs over a vin one
            hwire m4 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {$top_exit + 0.8}] $target 0.6
            set xs [lsort -real $xs]
            foreach a [lrange $xs 0 end-1] b [lrange $xs 1 end] {
                if {$b - $a < 0.7} {
                    hwire m3 $a $b $target 0.5
                }
            }
            set top_bar $target
        } else {
            hwire m3 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] $target 0.3
            dict set net_track $net [list [tcl::mathfunc::min {*}$xs] $target]
        }
    }
    if {$r == $top_row} {
        set y $cap_y
    } elseif {$r == $band_row} {
        set y [expr {max($channel_top, $upper_bottom + 1.5)}]
    } else {
        set y $channel_top
    }
}
dict for {net ys} $through_rows {
    vwire m2 [dict get $through_x $net] [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys] 0.26
}
vwire m2 $strap_vss [tcl::mathfunc::min {*}$all_rails] [tcl::mathfunc::max {*}$all_rails] 0.4
vwire m2 $strap_vdda [tcl::mathfunc::min {*}$all_rails] [tcl::mathfunc::max {*}$all_rails] 0.4
foreach net $switch_ports {
    lassign [dict get $net_track $net] tap_x track_y
    pin $net m3 [expr {$tap_x - 0.1}] $track_y
}

# Top-plate exit from the array down to the switch
rect m4 $top_exit [expr {$top_bar - 0.3}] [expr {$top_exit + 0.8}] $exit_top
pin top m4 [expr {$spine}] [expr {[site_y 4] + 2.2}]

# Supplies and held over to the bank
set join_vss [expr {$switch_right + 0.6}]
set join_vdda [expr {$switch_right + 1.3}]
foreach {vss_y vdda_y} $switch_rails {
    via2 $join_vss $vss_y
    via2 $join_vdda $vdda_y
}
set vss_ys [list [dict get $rail_n 0]]
set vdda_ys [list [dict get $rail_p 0]]
foreach {vss_y vdda_y} $switch_rails {
    lappend vss_ys $vss_y
    lappend vdda_ys $vdda_y
}
vwire m2 $join_vss [tcl::mathfunc::min {*}$vss_ys] [tcl::mathfunc::max {*}$vss_ys] 0.4
vwire m2 $join_vdda [tcl::mathfunc::min {*}$vdda_ys] [tcl::mathfunc::max {*}$vdda_ys] 0.4
via2 $join_vss [dict get $rail_n 0]
via2 $join_vdda [dict get $rail_p 0]
lassign [dict get $net_track held] held_tap held_track
set join_held [expr {$switch_right - 0.1}]
hwire m3 $held_tap $join_held $held_track 0.3
via2 $join_held $held_track
vwire m2 $join_held $held_track $held_y 0.26
via2 $join_held $held_y

# RAILS
# Metal 3 along every source side, joined at the right end of the bank by metal 2 straps.
set strap_vss [expr {$bank_right + 0.6}]
set strap_vdda [expr {$bank_right + 1.8}]
# The first vss rail runs on into the switch's first row, and the first vdda rail and the
# held rail reach back to their joins. The others stop short of the top-plate exit.
proc rail_left {y} {
    global rail_n rail_p held_y switch_right join_vss join_vdda join_held top_exit
    if {$y == [dict get $rail_n 0]} { return [expr {$join_vss - 0.2}] }
    if {$y == [dict get $rail_p 0]} { return [expr {$join_vdda - 0.2}] }
    if {$y == $held_y} { return [expr {$join_held - 0.2}] }
    return [expr {$top_exit + 1.3}]
}
proc rail {y strap {right ""}} {
    hwire m3 [rail_left $y] [expr {$right eq "" ? $strap + 0.5 : $right}] $y 0.6
    foreach dx {-0.25 0.25} {
        via2 [expr {$strap + $dx}] $y
    }
}
for {set s 0} {$s < 4} {incr s} {
    rail [dict get $rail_n $s] $strap_vss [expr {$decap_vss + 0.5}]
    foreach dx {-0.25 0.25} {
        via2 [expr {$decap_vss + $dx}] [dict get $rail_n $s]
    }
}
for {set s 0} {$s < 3} {incr s} {
    rail [dict get $rail_p $s] $strap_vdda
}
vwire m2 $strap_vss [expr {[dict get $rail_n 0] - 0.3}] [dict get $bus_y vss] 1.0
vwire m2 $strap_vdda [expr {[dict get $rail_n 0] - 0.3}] [expr {[dict get $rail_p 2] + 0.3}] 1.0
via2 $strap_vss [dict get $bus_y vss]
dict lappend bus_taps vss $strap_vss
hwire m3 [rail_left [dict get $rail_p 3]] [expr {$decap_gate + 0.5}] [dict get $rail_p 3] 0.6
hwire m3 [rail_left $held_y] [expr {$bank_right}] $held_y 0.6
pin vss m3 [expr {[rail_left 0] + 0.5}] [dict get $rail_n 0]
pin vdda m3 [expr {[rail_left 0] + 0.5}] [dict get $rail_p 0]
pin vref m3 [expr {[rail_left 0] + 0.5}] [dict get $rail_p 3]

# BUSES
foreach net $bus_nets {
    set taps [lsort -real [dict get $bus_taps $net]]
    hwire m3 [expr {[lindex $taps 0] - 0.3}] [expr {[lindex $taps end] + 0.3}] [dict get $bus_y $net] 0.4
}

# OUTPUT
select top cell
set area [lmap value [box values] {expr {$value * 0.005}}]
puts "dac_core bounding box (um): $area"
gds write $output
quit -noprompt
