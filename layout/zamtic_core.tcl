# device sizes, as in spice/zamtic_core.sp
set cap_finger_w 5
set cap_l 4
set cap_fingers 28
set cap_rows 4
set cap_end_dummies 1
set pump_up_w 4
set pump_down_w 2
set pump_l 0.15
set switch_n_w 4
set switch_n_l 0.15
set switch_p_w 8
set switch_p_fingers 2
set switch_p_l 0.35
set dummy_n_w 2
set dummy_p_w 4
set reset_w 1
set reset_l 0.15
set follower_w 168
set follower_l 0.5
set follower_fingers 24
set follower_end_dummies 1
set source_w 20
set source_l 2
set source_fingers 4
set source_end_dummies 1

# spacing
set island_gap 0.5
set cap_ring_clearance 1.0
set device_gap 2.5
set bus_width 0.5
set bus_pitch 1.0
set spine_x 1.0
set spine_width 0.6
set jog_x 2.2
set quad_gap 6.0
set quad_channel 2.5
set rail_width 1.2

units microns
load zamtic_core -silent
box values 0 0 0 0

proc on_grid {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    set left [on_grid [expr {min($x1, $x2)}]]
    set right [on_grid [expr {max($x1, $x2)}]]
    set bottom [on_grid [expr {min($y1, $y2)}]]
    set top [on_grid [expr {max($y1, $y2)}]]
    box values $left $bottom $right $top
    paint $layer
}

proc centered {layer x y width height} {
    set x [on_grid $x]
    set y [on_grid $y]
    rect $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
        [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

# via stacks, each a single cut unless given a height
proc via1 {x y {height 0.26}} {
    centered m1 $x $y 0.26 [expr {$height + 0.06}]
    centered m2 $x $y 0.26 [expr {$height + 0.06}]
    centered via1 $x $y 0.26 $height
}

proc via2 {x y} {
    centered m2 $x $y 0.38 0.38
    centered m3 $x $y 0.38 0.38
    centered via2 $x $y 0.28 0.28
}

proc via3 {x y} {
    centered m3 $x $y 0.44 0.44
    centered m4 $x $y 0.44 0.44
    centered via3 $x $y 0.32 0.32
}

proc label_port {name layer x y} {
    box values [on_grid $x] [on_grid $y] [on_grid $x] [on_grid $y]
    label $name FreeSans 0.5 0 0 0 c $layer
    port make
}

# kit generators: one cell for each set of parameters, placed with its origin at x y
array set prototypes {}
proc device {name type x y orient args} {
    global prototypes
    set key "$type $args"
    if {![info exists prototypes($key)]} {
        box values 0 0 0 0
        magic::gencell sky130::$type ${name}_prototype {*}$args
        set prototypes($key) [instance list celldef ${name}_prototype]
        select cell ${name}_prototype
        delete
    }
    getcell $prototypes($key) $orient child 0 0 parent [on_grid $x] [on_grid $y]
    identify $name
    select clear
    if {[dict exists $args guard] && [dict get $args guard]} {
        return [cellname list property $prototypes($key) FIXED_BBOX]
    }
}

proc finger_pitch {l fingers} {
    set half [expr {$l / 2.0}]
    if {$fingers > 1 && $half < 0.0925} {set half 0.0925}
    return [expr {2 * $half + 0.29}]
}

# x of diffusion strip k or gate i, counted from the left of an unmirrored device
proc strip_x {x l fingers k {mirror 1}} {
    return [expr {$x + $mirror * ($k - $fingers / 2.0) * [finger_pitch $l $fingers]}]
}
proc gate_x {x l fingers i {mirror 1}} {
    return [expr {$x + $mirror * ($i + 0.5 - $fingers / 2.0) * [finger_pitch $l $fingers]}]
}

# half width of the generator's first metal on a gate contact: the cut is l - 0.16, at least 0.17,
# and the metal runs 0.06 past it on each side
proc gate_pad_half {l} {
    return [expr {(max($l - 0.16, 0.17) + 0.12) / 2.0}]
}

# a dummy gate tied to its outer strip: the link reaches the gate pad but stays 0.14 clear of the next strip
proc link_end {sx gx l fingers} {
    set pitch [finger_pitch $l $fingers]
    set reach [expr {min($pitch / 2.0, $pitch - 0.115 - 0.14)}]
    return [expr {$gx > $sx ? $sx + $reach : $sx - $reach}]
}

# the generator centres its cell, so a one-sided gate contact moves the diffusion off the origin
proc contact_reach {type} {
    if {[string match *pfet* $type]} {return 0.32}
    return 0.275
}
proc diffusion_shift {type} {
    return [expr {([contact_reach $type] + 0.035) / 2.0}]
}

proc strap {x y1 y2 {width 0.26}} {
    rect m1 [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2
}

proc hbus {layer x1 x2 y {width 0.5}} {
    rect $layer $x1 [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}]
}

proc vbus {layer x y1 y2 {width 0.6}} {
    rect $layer [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2
}

# p tap ring on a centre line box, with li and first metal; contacts stop short of the corners
proc tap_ring {x1 y1 x2 y2} {
    foreach side [list [list $x1 $y1 $x2 $y1 0.4 -0.085] [list $x1 $y2 $x2 $y2 0.4 -0.085] \
            [list $x1 $y1 $x1 $y2 -0.085 0.4] [list $x2 $y1 $x2 $y2 -0.085 0.4]] {
        lassign $side a b c d inset_x inset_y
        foreach layer {psd li m1} {
            rect $layer [expr {$a - 0.205}] [expr {$b - 0.205}] [expr {$c + 0.205}] [expr {$d + 0.205}]
        }
        foreach layer {psc mcon} {
            rect $layer [expr {$a + $inset_x}] [expr {$b + $inset_y}] [expr {$c - $inset_x}] [expr {$d - $inset_y}]
        }
    }
}

# common-centroid rows: each row is a palindrome, rows mirror about the middle, and a row
# starts with the p side where the rows counted from the nearer edge are even
proc cap_row {count start} {
    set other [expr {$start eq "p" ? "n" : "p"}]
    set sequence {}
    for {set i 0} {$i < $count / 2} {incr i} {
        lappend sequence [expr {(($i + 1) / 2) % 2 == 0 ? $start : $other}]
    }
    set middle {}
    if {$count % 2} {
        set i [expr {$count / 2}]
        set middle [expr {(($i + 1) / 2) % 2 == 0 ? $start : $other}]
    }
    return [concat $sequence $middle [lreverse $sequence]]
}

proc runs {sequence} {
    set result {}
    set previous ""
    foreach letter $sequence {
        if {$letter eq $previous} {
            lset result end 1 [expr {[lindex $result end 1] + 1}]
        } else {
            lappend result [list $letter 1]
            set previous $letter
        }
    }
    return $result
}

set per_row [expr {2 * $cap_fingers / $cap_rows}]
if {$cap_rows % 4 || 2 * $cap_fingers % $cap_rows} {
    error "the capacitor rows must come in fours and share the fingers evenly"
}
set row_patterns {}
set count_p 0
for {set r 0} {$r < $cap_rows} {incr r} {
    set edge [expr {min($r, $cap_rows - 1 - $r)}]
    set pattern [cap_row $per_row [expr {$edge % 2 ? "n" : "p"}]]
    lappend row_patterns $pattern
    incr count_p [llength [lsearch -all $pattern p]]
}
if {$count_p != $cap_fingers} {
    error "the rows hold $count_p p fingers, not $cap_fingers"
}

# geometry that follows from the sizes
set cap_pitch [finger_pitch $cap_l 2]
set cap_shift [diffusion_shift nfet]
set bar_inner [expr {$cap_finger_w / 2.0 + 0.16}]
set bar_outer [expr {$bar_inner + 0.5}]
set row_pitch [on_grid [expr {2 * $bar_outer + 0.7}]]
set cap_width 0
set row_islands {}
foreach pattern $row_patterns {
    set islands [concat [list [list d $cap_end_dummies]] [runs $pattern] [list [list d $cap_end_dummies]]]
    lappend row_islands $islands
    set width [expr {([llength $islands] - 1) * $island_gap}]
    foreach island $islands {
        set width [expr {$width + [lindex $island 1] * $cap_pitch + 0.29}]
    }
    set cap_width [expr {max($cap_width, $width)}]
}
set cap_half [expr {$cap_width / 2.0}]
set ring_x [on_grid [expr {$cap_half + $cap_ring_clearance + 0.205}]]
set pump_x [on_grid [expr {$ring_x + 2.0}]]
set vss_x [on_grid [expr {$pump_x + 2.2}]]
set vdd_x [on_grid [expr {$vss_x + 2.2}]]

# control buses along the bottom
set control_order {p2db rst p1b p1}
set y 1.0
foreach name $control_order {
    set bus_y($name) [on_grid $y]
    hbus m2 [expr {-$vdd_x - 0.6}] [expr {$vdd_x + 0.6}] $y $bus_width
    set y [expr {$y + $bus_pitch}]
}

# switch, reset and pump driver row, p side on the left, mirrored on the right
set row_y [on_grid [expr {$y + 4.5}]]
set row_devices [list \
    [list dummy_n sky130_fd_pr__nfet_01v8 $dummy_n_w $switch_n_l 1 p1b {gp gp} vss] \
    [list switch_n sky130_fd_pr__nfet_01v8 $switch_n_w $switch_n_l 1 p1 {in gp} vss] \
    [list switch_p sky130_fd_pr__pfet_01v8_lvt [expr {$switch_p_w / $switch_p_fingers}] $switch_p_l $switch_p_fingers p1b {in gp in} vdd] \
    [list dummy_p sky130_fd_pr__pfet_01v8_lvt $dummy_p_w $switch_p_l 1 p1 {gp gp} vdd] \
    [list reset sky130_fd_pr__nfet_01v8 $reset_w $reset_l 1 rst {vss in} vss] \
    [list pump_down sky130_fd_pr__nfet_01v8 $pump_down_w $pump_l 1 p2db {vss pump} vss] \
    [list pump_up sky130_fd_pr__pfet_01v8 $pump_up_w $pump_l 1 p2db {vpump pump} vpump] \
]
set upper_order {gp in pump vpump vdd vss}

# first pass places the devices and finds the top of the row
set row_top 0
set cursor [expr {$spine_x + 1.5}]
set placed {}
foreach entry $row_devices {
    lassign $entry role type w l fingers gate strips body
    set guard [list w $w l $l nf $fingers guard 1 topc 0 botc 1 viagl 100 viagr 100]
    foreach side {p n} mirror {1 -1} orient {0 h} {
        if {![info exists half_width($role)]} {
            set box [device probe_$role $type 0 0 0 {*}$guard]
            set half_width($role) [lindex $box 2]
            set half_height($role) [lindex $box 3]
            select cell probe_$role
            delete
        }
        set x [expr {-$mirror * ($cursor + $half_width($role))}]
        set origin_y [expr {$row_y - [diffusion_shift $type]}]
        device ${role}_$side $type $x $origin_y $orient {*}$guard
        lappend placed [list $role $side $mirror $type $w $l $fingers $gate $strips $body $x $origin_y]
    }
    set cursor [expr {$cursor + 2 * $half_width($role) + $device_gap}]
    set row_top [expr {max($row_top, $row_y - [diffusion_shift $type] + $half_height($role))}]
}
set row_end [expr {$cursor - $device_gap}]

# buses above the row
set y [expr {$row_top + 1.2}]
foreach name $upper_order {
    set bus_y($name) [on_grid $y]
    set y [expr {$y + $bus_pitch}]
}

# second pass wires the row
foreach entry $placed {
    lassign $entry role side mirror type w l fingers gate strips body x origin_y
    # gates down to their control bus
    for {set i 0} {$i < $fingers} {incr i} {
        set gx [gate_x $x $l $fingers $i $mirror]
        set pad [expr {$row_y - $w / 2.0 - [contact_reach $type]}]
        strap $gx [expr {$bus_y($gate) - 0.25}] [expr {$pad + 0.1}] 0.3
        via1 $gx $bus_y($gate)
    }
    # strips up to their bus
    for {set k 0} {$k <= $fingers} {incr k} {
        set sx [strip_x $x $l $fingers $k $mirror]
        set bus [lindex $strips $k]
        strap $sx [expr {$row_y - $w / 2.0 + 0.1}] [expr {$bus_y($bus) + 0.25}]
        via1 $sx $bus_y($bus)
        lappend reach($bus) [expr {abs($sx)}]
    }
    # guard ring up to its body bus on the outer side
    set ring [expr {$x - $mirror * $half_width($role)}]
    strap $ring [expr {$origin_y - $half_height($role) + 0.3}] [expr {$bus_y($body) + 0.25}] 0.23
    via1 $ring $bus_y($body)
}

# local buses of the row, mirrored
foreach mirror {-1 1} {
    hbus m2 [expr {$mirror * ($spine_x - 0.3)}] [expr {$mirror * ([tcl::mathfunc::max {*}$reach(gp)] + 0.16)}] $bus_y(gp)
    hbus m2 [expr {$mirror * ([tcl::mathfunc::min {*}$reach(in)] - 0.16)}] [expr {$mirror * ($vdd_x + 0.6)}] $bus_y(in)
    hbus m2 [expr {$mirror * ([tcl::mathfunc::min {*}$reach(pump)] - 0.16)}] [expr {$mirror * ($pump_x + 0.3)}] $bus_y(pump)
    via2 [expr {$mirror * $pump_x}] $bus_y(pump)
}
foreach name {vpump vdd vss} {
    hbus m2 [expr {-$vdd_x - 0.6}] [expr {$vdd_x + 0.6}] $bus_y($name)
}

# capacitor array inside a p tap ring whose bottom side lies on the vss bus
set ring_bottom $bus_y(vss)
set row0_y [on_grid [expr {$ring_bottom + 0.205 + $cap_ring_clearance + $bar_outer}]]
set bar_middle [expr {($bar_inner + $bar_outer) / 2.0}]
set r 0
foreach islands $row_islands {
    set row_y [expr {$row0_y + $r * $row_pitch}]
    set width [expr {([llength $islands] - 1) * $island_gap}]
    foreach island $islands {
        set width [expr {$width + [lindex $island 1] * $cap_pitch + 0.29}]
    }
    set x [expr {-$width / 2.0}]
    set active_left ""
    set strips_p {}
    set strips_n {}
    set count [llength $islands]
    for {set index 0} {$index < $count} {incr index} {
        lassign [lindex $islands $index] letter fingers
        set island_width [expr {$fingers * $cap_pitch + 0.29}]
        set center [expr {$x + $island_width / 2.0}]
        if {$letter eq "n"} {
            set params [list w $cap_finger_w l $cap_l nf $fingers guard 0 topc 0 botc 1]
            set origin [expr {$row_y - $cap_shift}]
        } else {
            set params [list w $cap_finger_w l $cap_l nf $fingers guard 0 topc 1 botc 0]
            set origin [expr {$row_y + $cap_shift}]
        }
        device cap_${r}_$index sky130_fd_pr__nfet_01v8 $center $origin 0 {*}$params
        for {set k 0} {$k <= $fingers} {incr k} {
            set sx [strip_x $center $cap_l $fingers $k]
            if {$letter eq "p"} {
                via1 $sx [expr {$row_y + 1.25}] 1.6
                lappend strips_p $sx
            } elseif {$letter eq "n"} {
                via1 $sx [expr {$row_y - 1.25}] 1.6
                lappend strips_n $sx
            }
        }
        if {$letter eq "d"} {
            # dummy: gate and both sides to the ring through first metal
            set outer [expr {$index == 0 ? -1 : 1}]
            for {set i 0} {$i < $fingers} {incr i} {
                set gx [gate_x $center $cap_l $fingers $i]
                set sx [strip_x $center $cap_l $fingers [expr {$outer < 0 ? $i : $i + 1}]]
                rect m1 [expr {$sx - $outer * 0.115}] [expr {$row_y + $cap_finger_w / 2.0 - 0.2}] \
                    [link_end $sx $gx $cap_l $fingers] [expr {$row_y + $cap_finger_w / 2.0 + 0.39}]
            }
            set inner [strip_x $center $cap_l $fingers [expr {$outer < 0 ? $fingers : 0}]]
            rect m1 [expr {$outer * $ring_x}] [expr {$row_y - 0.3}] [expr {$inner - $outer * 0.115}] [expr {$row_y + 0.3}]
        } else {
            if {$active_left eq ""} {set active_left $x}
            set active_right [expr {$x + $island_width}]
        }
        set x [expr {$x + $island_width + $island_gap}]
    }
    # gate bars: p gates on top, n gates below
    rect m1 $active_left [expr {$row_y + $bar_inner}] $active_right [expr {$row_y + $bar_outer}]
    rect m1 $active_left [expr {$row_y - $bar_inner}] $active_right [expr {$row_y - $bar_outer}]
    via1 [expr {-$spine_x}] [expr {$row_y + $bar_middle}]
    via2 [expr {-$spine_x}] [expr {$row_y + $bar_middle}]
    via1 $spine_x [expr {$row_y - $bar_middle}]
    via2 $spine_x [expr {$row_y - $bar_middle}]
    # pump buses over the fingers
    rect m2 [expr {-$pump_x - 0.3}] [expr {$row_y + 0.3}] [expr {[tcl::mathfunc::max {*}$strips_p] + 0.13}] [expr {$row_y + 2.2}]
    rect m2 [expr {[tcl::mathfunc::min {*}$strips_n] - 0.13}] [expr {$row_y - 0.3}] [expr {$pump_x + 0.3}] [expr {$row_y - 2.2}]
    via2 [expr {-$pump_x}] [expr {$row_y + 1.25}]
    via2 $pump_x [expr {$row_y - 1.25}]
    set last_row_y $row_y
    incr r
}
set ring_top [on_grid [expr {$last_row_y + $bar_outer + $cap_ring_clearance + 0.205}]]
tap_ring [expr {-$ring_x}] $ring_bottom $ring_x $ring_top
# ring vias only where no device strap lands on the vss bus
via1 0 $ring_bottom
for {set x [expr {$row_end + 1.0}]} {$x < $ring_x - 0.5} {set x [expr {$x + 4.0}]} {
    via1 $x $ring_bottom
    via1 [expr {-$x}] $ring_bottom
}
foreach mirror {-1 1} {
    vbus m3 [expr {$mirror * $pump_x}] [expr {$bus_y(pump) - 0.3}] [expr {$last_row_y + $mirror * -1.25 + 0.3}]
}

# follower quad: p groups on one diagonal, n groups on the other, gates facing the channel
if {$follower_fingers % 4} {error "the follower fingers must split into two groups of an even count"}
set group_active [expr {$follower_fingers / 2}]
set group_fingers [expr {$group_active + 2 * $follower_end_dummies}]
set follower_finger_w [expr {double($follower_w) / $follower_fingers}]
set follower_shift [diffusion_shift pfet]
set group_params [list w $follower_finger_w l $follower_l nf $group_fingers guard 1 topc 1 botc 0 viagl 100 viagr 0]
set box [device group_probe sky130_fd_pr__pfet_01v8_lvt 0 0 0 {*}$group_params]
select cell group_probe
delete
set group_half_w [lindex $box 2]
set group_half_h [lindex $box 3]
set group_x [expr {$quad_gap / 2.0 + $group_half_w}]
set lower_y [on_grid [expr {$ring_top + 2.0 + $group_half_h}]]
set upper_y [on_grid [expr {$lower_y + 2 * $group_half_h + $quad_channel}]]
set out_x [on_grid [expr {$group_x + $group_half_w + 2.0}]]
set pad_reach [expr {$follower_finger_w / 2.0 + [contact_reach pfet]}]
set bus_edge [expr {$follower_finger_w / 2.0 - 0.3}]

# name, side, mirror in x, row sign (1 lower, -1 upper), orientation
set groups {
    {lower_p p 1 1 0}
    {lower_n n -1 1 h}
    {upper_n n 1 -1 v}
    {upper_p p -1 -1 180}
}
foreach group $groups {
    lassign $group name side mirror row orient
    set x [expr {-$mirror * $group_x}]
    set y [expr {$row > 0 ? $lower_y : $upper_y}]
    device follower_$name sky130_fd_pr__pfet_01v8_lvt $x $y $orient {*}$group_params
    set diffusion [expr {$y - $row * $follower_shift}]
    set pad [expr {$diffusion + $row * $pad_reach}]
    # source bus on the far half, vss bus on the gate half
    set source_y [expr {$diffusion - $row * ($bus_edge + 0.25) / 2.0}]
    set vss_y [expr {$diffusion + $row * ($bus_edge + 0.25) / 2.0}]
    set bus_height [expr {$bus_edge - 0.25}]
    set ring_outer [expr {$x - $mirror * $group_half_w}]
    for {set k 0} {$k <= $group_fingers} {incr k} {
        set sx [strip_x $x $follower_l $group_fingers $k $mirror]
        set from_dummy [expr {$k - $follower_end_dummies}]
        if {$from_dummy < 0 || $k > $group_fingers - $follower_end_dummies || $from_dummy % 2 == 0} {
            via1 $sx $source_y [expr {$bus_height - 0.3}]
        } else {
            via1 $sx $vss_y [expr {$bus_height - 0.3}]
        }
    }
    # dummy gates to their outer strip
    for {set i 0} {$i < $group_fingers} {incr i} {
        if {$i >= $follower_end_dummies && $i < $group_fingers - $follower_end_dummies} continue
        set gx [gate_x $x $follower_l $group_fingers $i $mirror]
        set outer [expr {$i < $follower_end_dummies ? $i : $i + 1}]
        set sx [strip_x $x $follower_l $group_fingers $outer $mirror]
        rect m1 [expr {$sx - ($gx > $sx ? 0.115 : -0.115)}] [expr {$diffusion + $row * ($follower_finger_w / 2.0 - 0.2)}] \
            [link_end $sx $gx $follower_l $group_fingers] [expr {$pad + $row * 0.115}]
    }
    # gate bar along the active pads
    set first [gate_x $x $follower_l $group_fingers $follower_end_dummies $mirror]
    set last [gate_x $x $follower_l $group_fingers [expr {$group_fingers - $follower_end_dummies - 1}] $mirror]
    set overhang [gate_pad_half $follower_l]
    rect m1 [expr {min($first, $last) - $overhang}] [expr {$pad - 0.115}] [expr {max($first, $last) + $overhang}] [expr {$pad + 0.115}]
    for {set i $follower_end_dummies} {$i < $group_fingers - $follower_end_dummies} {incr i} {
        via1 [gate_x $x $follower_l $group_fingers $i $mirror] $pad
    }
    set inner_end [expr {$mirror > 0 ? max($first, $last) : min($first, $last)}]
    set gate_pad($name) $pad
    set gate_end($name) $inner_end
    # source and vss buses, out through the outer side of the ring
    set inner_strip [expr {[strip_x $x $follower_l $group_fingers $group_fingers $mirror] + $mirror * 0.13}]
    rect m2 [expr {$ring_outer - $mirror * 0.13}] [expr {$source_y - $bus_height / 2.0}] \
        $inner_strip [expr {$source_y + $bus_height / 2.0}]
    via1 $ring_outer $source_y [expr {$bus_height - 0.3}]
    rect m2 [expr {-$mirror * ($vss_x + 0.6)}] [expr {$vss_y - $bus_height / 2.0}] \
        $inner_strip [expr {$vss_y + $bus_height / 2.0}]
    via2 [expr {-$mirror * $vss_x}] $vss_y
    set source_bus($name) $source_y
    set group_center($name) $x
}

# outputs: lower groups straight out, upper groups across in fourth metal
foreach name {lower_p lower_n} mirror {1 -1} {
    rect m2 [expr {-$mirror * ($out_x + 0.3)}] [expr {$source_bus($name) - 0.5}] \
        [expr {-$mirror * ($group_x + $group_half_w)}] [expr {$source_bus($name) + 0.5}]
    via2 [expr {-$mirror * $out_x}] $source_bus($name)
}
foreach name {upper_n upper_p} mirror {1 -1} step {0.7 -0.7} {
    set x $group_center($name)
    set y [expr {$source_bus($name) + $step}]
    via2 $x $source_bus($name)
    vbus m3 $x [expr {min($y, $source_bus($name)) - 0.22}] [expr {max($y, $source_bus($name)) + 0.22}] 0.44
    via3 $x $y
    hbus m4 $x [expr {$mirror * ($out_x + 0.22)}] $y
    via3 [expr {$mirror * $out_x}] $y
}

# gates: lower groups straight to the spines, upper groups cross over a jog in third metal
foreach name {lower_p lower_n} mirror {1 -1} {
    hbus m2 $gate_end($name) [expr {-$mirror * ($spine_x - 0.19)}] $gate_pad($name) 0.38
    via2 [expr {-$mirror * $spine_x}] $gate_pad($name)
}
set crossing(upper_n) [expr {$gate_pad(lower_p) + 1.2}]
set crossing(upper_p) [expr {$gate_pad(lower_p) + 2.2}]
foreach name {upper_n upper_p} mirror {1 -1} {
    hbus m2 $gate_end($name) [expr {-$mirror * ($jog_x - 0.19)}] $gate_pad($name) 0.38
    via2 [expr {-$mirror * $jog_x}] $gate_pad($name)
    vbus m3 [expr {-$mirror * $jog_x}] [expr {$crossing($name) - 0.19}] [expr {$gate_pad($name) + 0.19}] 0.38
    via2 [expr {-$mirror * $jog_x}] $crossing($name)
    hbus m2 [expr {-$mirror * $jog_x}] [expr {$mirror * $spine_x}] $crossing($name) 0.38
    via2 [expr {$mirror * $spine_x}] $crossing($name)
}
set spine_top(gp) [expr {$crossing(upper_p) + 0.3}]
set spine_top(gn) [expr {$crossing(upper_n) + 0.3}]
vbus m3 [expr {-$spine_x}] [expr {$bus_y(gp) - 0.3}] $spine_top(gp) $spine_width
vbus m3 $spine_x [expr {$bus_y(gp) - 0.3}] $spine_top(gn) $spine_width
via2 [expr {-$spine_x}] $bus_y(gp)
via2 $spine_x $bus_y(gp)

# current sources: pairs of fingers share a drain, the pairs in an abba order
if {$source_fingers % 2} {error "the current source fingers must pair up"}
set pairs [cap_row $source_fingers p]
if {[llength [lsearch -all $pairs p]] * 2 != $source_fingers} {
    error "the current source pairs do not split evenly into a common-centroid row"
}
set source_all [expr {2 * $source_fingers + 2 * $source_end_dummies}]
set source_finger_w [expr {double($source_w) / $source_fingers}]
set source_params [list w $source_finger_w l $source_l nf $source_all guard 1 topc 1 botc 0 viagl 100 viagr 100]
set box [device source_probe sky130_fd_pr__pfet_01v8 0 0 0 {*}$source_params]
select cell source_probe
delete
set source_half_h [lindex $box 3]
set source_half_w [lindex $box 2]
set source_y [on_grid [expr {$upper_y + $group_half_h + 2.5 + $source_half_h}]]
device current_source sky130_fd_pr__pfet_01v8 0 $source_y 0 {*}$source_params
set diffusion [expr {$source_y - $follower_shift}]
set pad [expr {$diffusion + $source_finger_w / 2.0 + [contact_reach pfet]}]
set lane_pitch [expr {($source_finger_w - 0.3) / 3.0}]
set lane_width [expr {$lane_pitch - 0.2}]
if {$lane_width < 0.32} {error "the current source fingers are too narrow for three buses"}
set lane(outp) [expr {$diffusion + $lane_pitch}]
set lane(vdd) $diffusion
set lane(outn) [expr {$diffusion - $lane_pitch}]
for {set k 0} {$k <= $source_all} {incr k} {
    set sx [strip_x 0 $source_l $source_all $k]
    set from_dummy [expr {$k - $source_end_dummies}]
    if {$from_dummy < 0 || $k > $source_all - $source_end_dummies || $from_dummy % 2 == 0} {
        set net vdd
    } else {
        set net out[lindex $pairs [expr {$from_dummy / 2}]]
    }
    via1 $sx $lane($net) [expr {$lane_width - 0.06}]
}
for {set i 0} {$i < $source_all} {incr i} {
    if {$i >= $source_end_dummies && $i < $source_all - $source_end_dummies} continue
    set gx [gate_x 0 $source_l $source_all $i]
    set outer [expr {$i < $source_end_dummies ? $i : $i + 1}]
    set sx [strip_x 0 $source_l $source_all $outer]
    rect m1 [expr {$sx - ($gx > $sx ? 0.115 : -0.115)}] [expr {$diffusion + $source_finger_w / 2.0 - 0.2}] \
        [link_end $sx $gx $source_l $source_all] [expr {$pad + 0.115}]
}
set first [gate_x 0 $source_l $source_all $source_end_dummies]
set last [gate_x 0 $source_l $source_all [expr {$source_all - $source_end_dummies - 1}]]
set overhang [gate_pad_half $source_l]
rect m1 [expr {$first - $overhang}] [expr {$pad - 0.115}] [expr {$last + $overhang}] [expr {$pad + 0.115}]
via1 [gate_x 0 $source_l $source_all [expr {$source_all / 2}]] $pad
set vbp_x [gate_x 0 $source_l $source_all [expr {$source_all / 2}]]
set top_y [on_grid [expr {$source_y + $source_half_h + 2.0}]]
vbus m2 $vbp_x $pad $top_y 0.4
set left_strip [strip_x 0 $source_l $source_all 0]
set right_strip [strip_x 0 $source_l $source_all $source_all]
hbus m2 [expr {-$out_x - 0.3}] [expr {$right_strip - 1.0}] $lane(outp) $lane_width
hbus m2 [expr {$left_strip + 1.0}] [expr {$out_x + 0.3}] $lane(outn) $lane_width
hbus m2 [expr {-$vdd_x - 0.6}] [expr {$vdd_x + 0.6}] $lane(vdd) $lane_width
via1 [expr {-$source_half_w}] $lane(vdd) [expr {$lane_width - 0.06}]
via1 $source_half_w $lane(vdd) [expr {$lane_width - 0.06}]
foreach mirror {-1 1} name {outp outn} {
    via2 [expr {$mirror * $out_x}] $lane($name)
    via2 [expr {$mirror * $vdd_x}] $lane(vdd)
    vbus m3 [expr {$mirror * $out_x}] [expr {$source_bus(lower_[string index $name 3]) - 0.5}] $top_y 0.8
}

# supply rails on both edges
foreach mirror {-1 1} {
    vbus m3 [expr {$mirror * $vss_x}] 0 $top_y $rail_width
    vbus m3 [expr {$mirror * $vdd_x}] 0 $top_y $rail_width
    via2 [expr {$mirror * $vss_x}] $bus_y(vss)
    via2 [expr {$mirror * $vdd_x}] $bus_y(vdd)
}

# ports
label_port vdd m3 [expr {-$vdd_x}] [expr {$top_y - 0.5}]
label_port vss m3 [expr {-$vss_x}] [expr {$top_y - 0.5}]
label_port inp m2 [expr {-$vdd_x - 0.3}] $bus_y(in)
label_port inn m2 [expr {$vdd_x + 0.3}] $bus_y(in)
label_port gp m3 [expr {-$spine_x}] [expr {$bus_y(gp) + 1.0}]
label_port gn m3 $spine_x [expr {$bus_y(gp) + 1.0}]
foreach name $control_order {
    label_port $name m2 [expr {-$vdd_x - 0.3}] $bus_y($name)
}
label_port vpump m2 [expr {-$vdd_x - 0.3}] $bus_y(vpump)
label_port vbp m2 $vbp_x [expr {$top_y - 0.3}]
label_port outp m3 [expr {-$out_x}] [expr {$top_y - 0.5}]
label_port outn m3 $out_x [expr {$top_y - 0.5}]

select top cell
gds write build/layout/zamtic_core.gds

quit -noprompt
