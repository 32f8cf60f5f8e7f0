drc off
units internal
snap internal

proc um {value} { expr {round($value * 200.0)} }

# x is negated while the mirrored half of a block is drawn
set mirror 1

proc rect {layer x1 y1 x2 y2} {
    set x1 [expr {$::mirror * $x1}]
    set x2 [expr {$::mirror * $x2}]
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc ring {layer x1 y1 x2 y2 width} {
    rect $layer $x1 $y1 $x2 [expr {$y1 + $width}]
    rect $layer $x1 [expr {$y2 - $width}] $x2 $y2
    rect $layer $x1 $y1 [expr {$x1 + $width}] $y2
    rect $layer [expr {$x2 - $width}] $y1 $x2 $y2
}

proc pin {name layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make
}

proc place {cell x y {orientation 0}} {
    if {$::mirror < 0} {
        set x [expr {-$x}]
        set orientation [dict get {0 0h 0h 0} $orientation]
    }
    box [um $x] [um $y] [um $x] [um $y]
    getcell $cell $orientation child 0 0
}

# kit device through its own generator, kept as a cell of its own
proc device {type args} {
    box 0 0 0 0
    magic::gencell sky130::$type probe {*}$args
    set cell [instance list celldef probe]
    select cell probe
    delete
    return $cell
}

# m1 to m2 and m2 to m3 via stacks
proc via12 {x y} {
    square metal1 $x $y 0.4
    square via1 $x $y 0.26
    square metal2 $x $y 0.4
}

proc via23 {x y} {
    square metal2 $x $y 0.5
    square via2 $x $y 0.3
    square metal3 $x $y 0.5
}

proc via34 {x y} {
    square metal3 $x $y 0.5
    square via3 $x $y 0.34
    square metal4 $x $y 0.5
}

proc via13 {x y} {
    via12 $x $y
    via23 $x $y
}

set build [file normalize build/layout]
file mkdir $build

# hold capacitor array
load hold_caps -silent
set unit [device sky130_fd_pr__cap_mim_m3_1 w 10.5 l 10.5]
load hold_caps -silent

set pitch_x 13.6
set pitch_y 17.6
set plan {
    {AP AN BN BP}
    {BP BN AN AP}
    {BN BP AP AN}
    {AN AP BP BN}
}
set trunk_x_plate {AP -43.2 AN -41.6 BP 43.2 BN 41.6}
# each lift trunk runs outside both of its pair's plate trunks, so that every lift line crosses the two alike
set trunk_x_lift {A -46.4 B 46.4}
set trunk_x_vss 43.2
set shield_x 44.35

proc column_x {column} { expr {($column - 2.5) * $::pitch_x} }
proc row_y {row} { expr {(2.5 - $row) * $::pitch_y} }

# local x of a unit feature, mirrored in the right half
proc unit_x {column local} {
    if {$column >= 3} { return [expr {[column_x $column] - $local}] }
    return [expr {[column_x $column] + $local}]
}

set lift_reach {A -1e9 B 1e9}
set lift_rows {}
set track_bottom 0
for {set row 0} {$row < 6} {incr row} {
    set y [row_y $row]
    for {set column 0} {$column < 6} {incr column} {
        set orientation [expr {$column >= 3 ? "0h" : "0"}]
        place $unit [column_x $column] $y $orientation
        set via_x [unit_x $column 4.9]
        if {$row == 0 || $row == 5 || $column == 0 || $column == 5} {
            # dummy unit: plates shorted and tied to VSS
            set bridge_a [unit_x $column 4.2]
            set bridge_b [unit_x $column 5.8]
            rect metal4 [expr {min($bridge_a, $bridge_b)}] [expr {$y - 0.5}] [expr {max($bridge_a, $bridge_b)}] [expr {$y + 0.5}]
            via23 $via_x [expr {$y - 2.0}]
            continue
        }
        set net [lindex $plan [expr {$row - 1}] [expr {$column - 1}]]
        set pair [string index $net 0]
        set side [string index $net 1]

        # lift line under the row, pair A and B swap levels from row to row
        set level [expr {($row % 2 == ($pair eq "A" ? 1 : 0)) ? 2.0 : 0.0}]
        via23 $via_x [expr {$y + $level}]
        dict lappend lift_rows $pair [list [expr {$y + $level}] $via_x]

        # top plate stub down to its track in the gap below the row
        set order [expr {$row % 2 ? [list AP BP AN BN] : [list BP AP BN AN]}]
        set track [lsearch $order $net]
        set track_top [expr {$y - 7.2 - $track * 0.9}]
        set track_y [expr {$track_top - 0.25}]
        set stub_x [unit_x $column -0.73]
        rect metal4 [expr {$stub_x - 0.25}] [expr {$track_y - 0.25}] [expr {$stub_x + 0.25}] [expr {$y - 4.9}]
        via34 $stub_x $track_y
        set trunk [dict get $trunk_x_plate $net]
        if {$pair eq "A"} {
            rect metal3 [expr {$trunk - 0.4}] [expr {$track_y - 0.25}] [expr {$stub_x + 0.25}] [expr {$track_y + 0.25}]
        } else {
            rect metal3 [expr {$stub_x - 0.25}] [expr {$track_y - 0.25}] [expr {$trunk + 0.4}] [expr {$track_y + 0.25}]
        }
        via34 $trunk $track_y
        set track_bottom [expr {min($track_bottom, $track_y - 0.25)}]
    }

    # VSS shields between the plate tracks and the bottom plates of the rows above and below
    if {$row >= 1 && $row <= 4} {
        foreach shield_y [list [expr {$y - 6.75}] [expr {$y - 10.85}]] {
            rect metal3 -$shield_x [expr {$shield_y - 0.15}] $shield_x [expr {$shield_y + 0.15}]
            set shield_low $shield_y
        }
    }
}

# shields joined outside the plate trunks and tied to VSS in the gap above the first plate tracks
set shield_top [expr {[row_y 1] + $pitch_y / 2.0}]
foreach x [list -$shield_x $shield_x] {
    set inner [expr {$x < 0 ? $x + 0.3 : $x - 0.3}]
    rect metal3 [expr {min($x, $inner)}] [expr {$shield_low - 0.15}] [expr {max($x, $inner)}] [expr {$shield_top + 0.25}]
}
foreach {x end} [list -$trunk_x_vss -$shield_x $trunk_x_vss $shield_x] {
    rect metal3 [expr {min($x, $end)}] [expr {$shield_top - 0.25}] [expr {max($x, $end)}] [expr {$shield_top + 0.25}]
    via13 $x $shield_top
}

# lift lines out to the side trunks, A to the left and B to the right
set lift_low 1e9
set lift_high -1e9
foreach pair {A B} {
    set trunk [dict get $trunk_x_lift $pair]
    set lines {}
    foreach entry [dict get $lift_rows $pair] {
        lassign $entry line_y via_x
        if {[dict exists $lines $line_y]} {
            set reach [dict get $lines $line_y]
            set reach [expr {$pair eq "A" ? max($reach, $via_x) : min($reach, $via_x)}]
        } else {
            set reach $via_x
        }
        dict set lines $line_y $reach
    }
    dict for {line_y reach} $lines {
        rect metal2 [expr {min($trunk, $reach) - 0.3}] [expr {$line_y - 0.3}] [expr {max($trunk, $reach) + 0.3}] [expr {$line_y + 0.3}]
        via12 $trunk $line_y
        set lift_low [expr {min($lift_low, $line_y)}]
        set lift_high [expr {max($lift_high, $line_y)}]
    }
}

# dummy lines and VSS trunks on both sides
for {set row 0} {$row < 6} {incr row} {
    set line_y [expr {[row_y $row] - 2.0}]
    rect metal2 [expr {-$trunk_x_vss - 0.4}] [expr {$line_y - 0.3}] [expr {$trunk_x_vss + 0.4}] [expr {$line_y + 0.3}]
    via12 -$trunk_x_vss $line_y
    via12 $trunk_x_vss $line_y
}
set vss_low [expr {[row_y 5] - 2.3}]
set vss_high [expr {[row_y 0] - 1.7}]
foreach x [list -$trunk_x_vss $trunk_x_vss] {
    rect metal1 [expr {$x - 0.4}] $vss_low [expr {$x + 0.4}] $vss_high
}
foreach pair {A B} {
    set x [dict get $trunk_x_lift $pair]
    rect metal1 [expr {$x - 0.4}] [expr {$lift_low - 0.3}] [expr {$x + 0.4}] [expr {$lift_high + 0.3}]
}

# hold node trunks
set array_top [expr {[row_y 0] + 5.45}]
dict for {net x} $trunk_x_plate {
    rect metal4 [expr {$x - 0.4}] [expr {$track_bottom}] [expr {$x + 0.4}] $array_top
}

dict for {net x} $trunk_x_plate {
    pin H$net metal4 [expr {$x - 0.4}] [expr {$array_top - 1}] [expr {$x + 0.4}] $array_top
}
foreach {net pair} {LIFTA A LIFTB B} {
    set x [dict get $trunk_x_lift $pair]
    pin $net metal1 [expr {$x - 0.4}] [expr {$lift_low - 0.3}] [expr {$x + 0.4}] [expr {$lift_low + 0.3}]
}
pin VSS metal1 -43.6 $vss_low -42.8 [expr {$vss_low + 1}]
set caps_low [expr {min($track_bottom, $vss_low, $lift_low - 0.3)}]

# switch with its dummy and body transistor in a p-well of its own over deep n-well
load dbb_switch -silent
set switch_cell [device sky130_fd_pr__nfet_01v8_lvt w 4 l 0.15 nf 6 guard 1 full_metal 0]
set dummy_cell [device sky130_fd_pr__nfet_01v8_lvt w 4 l 0.15 nf 3 guard 1 full_metal 0]
set body_cell [device sky130_fd_pr__nfet_01v8_lvt w 1 l 0.15 nf 1 guard 1 full_metal 0 botc 0]
set body_cap_w 4.4
set body_cap_cell [device sky130_fd_pr__cap_mim_m3_1 w $body_cap_w l $body_cap_w]
load dbb_switch -silent

place $switch_cell 0 0
place $dummy_cell 4.23 0
place $body_cell -3.73 -1.655

# isolated well: n-well ring over the deep n-well edge, tapped all round
set inner {-5.4 -3.65 6.8 3.65}
lassign $inner wx1 wy1 wx2 wy2
rect dnwell [expr {$wx1 - 1.03}] [expr {$wy1 - 1.03}] [expr {$wx2 + 1.03}] [expr {$wy2 + 1.03}]
ring nwell [expr {$wx1 - 1.43}] [expr {$wy1 - 1.43}] [expr {$wx2 + 1.43}] [expr {$wy2 + 1.43}] 1.43
rect pwell $wx1 $wy1 $wx2 $wy2
proc tap_ring {layer from to} {
    lassign $::inner x1 y1 x2 y2
    ring $layer [expr {$x1 - $to}] [expr {$y1 - $to}] [expr {$x2 + $to}] [expr {$y2 + $to}] [expr {$to - $from}]
}
tap_ring nsubdiff 0.45 0.95
tap_ring nsubdiffcont 0.57 0.83
tap_ring locali 0.45 0.95
tap_ring viali 0.57 0.83
tap_ring metal1 0.45 0.95

# hold side: switch sources and every dummy terminal
rect metal2 -1.6 0.9 5.1 1.4
foreach x {-1.44 -0.48 0.48 1.44 3.51 3.99 4.47 4.95} {
    rect metal1 [expr {$x - 0.16}] 0.97 [expr {$x + 0.16}] 1.33
    square via1 $x 1.15 0.26
}

# input side: switch drains and the body transistor drain
rect metal2 -4.2 -1.85 1.2 -1.35
foreach x {-0.96 0 0.96 -3.95} {
    rect metal1 [expr {$x - 0.16}] -1.78 [expr {$x + 0.16}] -1.42
    square via1 $x -1.6 0.26
}

# body transistor source to its tap ring
rect locali -3.595 -2.755 -3.425 -2.255

# switch and body transistor gates
rect metal1 -3.875 -1.15 -3.585 2.39
rect metal1 -3.875 2.16 2.35 2.39
rect metal1 -1.35 -2.39 2.35 -2.16
via13 2.1 2.275
via13 2.1 -2.275
rect metal3 1.9 -2.6 2.3 2.6

# dummy gates
rect metal1 4.085 2.16 6.35 2.39
rect metal1 3.55 -2.39 6.35 -2.16
via13 6.1 2.275
via13 6.1 -2.275
rect metal3 5.9 -2.6 6.3 2.6

# body capacitor left of the switch, clear of the hold strap: bottom plate on the body, top plate on the input
set body_cap_x [expr {-2.83 - $body_cap_w / 2.0}]
set body_cap_y [expr {0.2 + $body_cap_w / 2.0}]
place $body_cap_cell $body_cap_x $body_cap_y
square viali -4.52 -1.2 0.17
rect metal1 -4.67 -1.35 -4.37 -0.1
via13 -4.52 -0.3
rect metal3 -4.77 -0.55 -4.27 0.05
set top_x [expr {$body_cap_x - 1.2}]
rect metal4 [expr {$top_x - 0.3}] -1.9 [expr {$top_x + 0.3}] $body_cap_y
rect metal4 [expr {$top_x - 0.3}] -1.9 -0.23 -1.3
via23 -0.48 -1.6
via34 -0.48 -1.6

pin IN metal2 -4.2 -1.85 -3.7 -1.35
pin OUT metal2 4.6 0.9 5.1 1.4
pin PHI metal3 1.9 2.1 2.3 2.6
pin PHIB metal3 5.9 2.1 6.3 2.6
pin DNW metal1 [expr {$wx1 - 0.95}] -0.5 [expr {$wx1 - 0.45}] 0.5
pin BODY metal3 -4.77 -0.55 -4.27 0.05

# rectangles of a generated device, by layer, in um
proc shapes {cell} {
    load $cell
    set here [pwd]
    cd $::build
    save $cell
    cd $here
    set file [open $::build/$cell.mag]
    set layer ""
    set found {}
    set scale 100.0
    foreach line [split [read $file] \n] {
        if {[lindex $line 0] eq "magscale"} { set scale [expr {100.0 * [lindex $line 2] / [lindex $line 1]}] }
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[lindex $line 0] eq "rect"} {
            dict lappend found $layer [lmap v [lrange $line 1 4] {expr {$v / $scale}}]
        }
    }
    close $file
    return $found
}

proc span {rects index} {
    set values [lmap r $rects {lindex $r $index}]
    list [tcl::mathfunc::min {*}$values] [tcl::mathfunc::max {*}$values]
}

# strap rails, channel tracks and ring tops, from the top edge of the driver down
set rail_vdd -4.2
set rail_vss -40.4
set top_p -5.2
set top_n -22.6
set tracks {NREF -16.2 GREP -17.1 SREP -18.0 TRACK -18.9 FEED -19.8 LIFT -20.7 PHAB -21.6}
set taps {}

proc target {net} {
    if {$net in {VDD VSS}} { return [set ::rail_[string tolower $net]] }
    return [dict get $::tracks $net]
}

# vertical m3 from a strap or gate to its rail or track
proc riser {net x y} {
    set end [target $net]
    rect metal3 [expr {$x - 0.25}] [expr {min($y, $end)}] [expr {$x + 0.25}] [expr {max($y, $end)}]
    via23 $x $y
    if {$net in {VDD VSS}} {
        via13 $x $end
    } else {
        via23 $x $end
        dict lappend ::taps $net [expr {$::mirror * $x}]
    }
}

# one transistor with its nets per diffusion column, tapped to its rail, gate comb on the +x side
proc transistor {device x row nets gate} {
    lassign $device cell found
    set contacts [concat {*}[lmap layer {ndiffc pdiffc} {expr {[dict exists $found $layer] ? [dict get $found $layer] : {}}}]]
    set columns [lsort -real [lmap r $contacts {expr {([lindex $r 0] + [lindex $r 2]) / 2.0}}]]
    lassign [span $contacts 1] diff_low
    lassign [span $contacts 3] - diff_high
    lassign [span [dict get $found locali] 2] - ring_x
    lassign [span [dict get $found locali] 1] ring_low
    lassign [span [dict get $found locali] 3] - ring_top
    set y [expr {[set ::top_$row] - $ring_top}]
    set rail [expr {$row eq "n" ? $::rail_vss : $::rail_vdd}]
    set toward [expr {$row eq "n" ? 1 : -1}]
    place $cell $x $y

    # ring to its rail
    set mid [expr {($diff_low + $diff_high) / 2.0}]
    set ring_row {}
    foreach r [dict get $found viali] {
        if {([lindex $r 1] - $mid) * $toward < -($diff_high - $mid) - 0.3} { lappend ring_row $r }
    }
    lassign [span $ring_row 0] ring_left
    lassign [span $ring_row 2] - ring_right
    lassign [span $ring_row 1] ring_y
    rect metal1 [expr {$x + $ring_left}] [expr {$y + $ring_y}] [expr {$x + $ring_right}] $rail

    # source and drain straps
    set outside [expr {[llength $columns] == 2 || $diff_high - $diff_low < 1.9}]
    set offset [expr {$diff_high - $diff_low < 1.9 ? 0.27 : 0.45}]
    set height [expr {$diff_high - $diff_low < 1.9 ? 0.4 : 0.5}]
    set pad 0.16
    set reach 0.2
    # a device under 0.8 um keeps both straps level and short, clear of its gate rows
    if {$diff_high - $diff_low < 0.8} {
        lassign {0.0 0.32 0.13 0.13} offset height pad reach
    }
    set order [lsort -unique $nets]
    if {[lindex $order 0] ne [lindex $nets 0]} { set order [lreverse $order] }
    foreach net $order side {-1 1} {
        set strap_y [expr {$y + $mid + $side * $toward * $offset}]
        set xs {}
        foreach column $columns name $nets {
            if {$name ne $net} continue
            set column_x [expr {$x + $column}]
            lappend xs $column_x
            rect metal1 [expr {$column_x - $pad}] [expr {$strap_y - 0.18}] [expr {$column_x + $pad}] [expr {$strap_y + 0.18}]
            square via1 $column_x $strap_y 0.26
        }
        if {$outside} {
            set riser_x [expr {$x + ($side < 0 ? -$ring_x - 0.9 : $ring_x + 1.3)}]
        } else {
            set riser_x [expr {$side < 0 ? [lindex $xs 0] : [lindex $xs end]}]
        }
        lappend xs $riser_x
        rect metal2 [expr {[tcl::mathfunc::min {*}$xs] - $reach}] [expr {$strap_y - $height / 2}] [expr {[tcl::mathfunc::max {*}$xs] + $reach}] [expr {$strap_y + $height / 2}]
        riser $net $riser_x $strap_y
    }

    # gate comb
    set comb [expr {$x + $ring_x + 0.45}]
    set rows {}
    foreach pad [dict get $found polycont] {
        dict lappend rows [expr {[lindex $pad 1] > $mid ? "top" : "bottom"}] $pad
    }
    set ends {}
    dict for {key pads} $rows {
        lassign [span $pads 0] pad_left
        lassign [span $pads 1] pad_low
        lassign [span $pads 3] - pad_high
        set low [expr {$y + $pad_low - 0.03}]
        set high [expr {$y + $pad_high + 0.03}]
        rect metal1 [expr {$x + $pad_left - 0.06}] $low [expr {$comb + 0.15}] $high
        dict set ends $key [expr {($low + $high) / 2.0}]
    }
    # the comb's via sits just past the ring, clear of the straps and gate rows
    set gate_y [expr {$toward > 0 ? $y + $ring_top + 0.3 : $y + $ring_low - 0.3}]
    set gate_ys [concat [dict values $ends] $gate_y]
    rect metal1 [expr {$comb - 0.15}] [tcl::mathfunc::min {*}$gate_ys] [expr {$comb + 0.15}] [tcl::mathfunc::max {*}$gate_ys]
    via12 $comb $gate_y

    # the bias input leaves through the top edge, not through a track
    if {$gate eq "VBP"} {
        via23 $comb $gate_y
        rect metal3 [expr {$comb - 0.2}] $gate_y [expr {$comb + 0.2}] 0
        return
    }
    riser $gate $comb $gate_y
}

proc kit {type args} {
    set cell [device $type viagt 100 viagb 100 {*}$args]
    return [list $cell [shapes $cell]]
}

# lift driver devices
set switch_n [kit sky130_fd_pr__nfet_01v8 w 1 l 0.15 nf 1]
set pull_down [kit sky130_fd_pr__nfet_01v8 w 10 l 0.15 nf 4]
set follower [kit sky130_fd_pr__nfet_01v8 w 15 l 0.5 nf 4]
set sink [kit sky130_fd_pr__nfet_01v8 w 1 l 1 nf 2]
set mirror_n [kit sky130_fd_pr__nfet_01v8 w 8 l 1 nf 2]
set switch_p [kit sky130_fd_pr__pfet_01v8 w 2 l 0.2 nf 1]
set feed [kit sky130_fd_pr__pfet_01v8 w 8 l 0.2 nf 1]
# the 26 um reference source is folded into four fingers to fit the row height
set source_p [kit sky130_fd_pr__pfet_01v8 w 6.5 l 0.5 nf 4]
set replica [kit sky130_fd_pr__pfet_01v8_lvt w 5 l 0.35 nf 1]
# the generator takes no 1 um width of its own, so its limits are widened to the schematic's
set resistor [kit sky130_fd_pr__res_high_po_0p69 w 1.0 wmax 1.0 l 55 guard 0]
load lift_driver -silent

# bias: reference, replica and resistor shared by both pairs
lassign [span [dict get [lindex $source_p 1] locali] 2] - source_ring
transistor $source_p [expr {-$source_ring - 0.45}] p {VDD NREF VDD NREF VDD} VBP
transistor $replica 4.0 p {SREP GREP} GREP
transistor $mirror_n -7.5 n {VSS NREF VSS} NREF
transistor $mirror_n 7.5 n {VSS GREP VSS} NREF

set resistor_y -1.8
place [lindex $resistor 0] 0 $resistor_y 90
set ends [lmap r [dict get [lindex $resistor 1] metal1] {expr {abs(([lindex $r 1] + [lindex $r 3]) / 2.0)}}]
set resistor_end [tcl::mathfunc::max {*}$ends]
rect metal1 [expr {-$resistor_end - 0.2}] $rail_vdd [expr {-$resistor_end + 0.2}] $resistor_y
via13 $resistor_end $resistor_y
rect metal3 [expr {$resistor_end - 0.2}] [dict get $tracks SREP] [expr {$resistor_end + 0.2}] $resistor_y
via23 $resistor_end [dict get $tracks SREP]
dict lappend taps SREP $resistor_end

# pair A on the left, pair B its mirror image
foreach sign {1 -1} {
    set mirror $sign
    set taps [dict remove $taps TRACK FEED LIFT PHAB]
    transistor $switch_n -38.5 n {VSS TRACK} PHAB
    transistor $pull_down -32.3 n {VSS LIFT VSS LIFT VSS} TRACK
    transistor $follower -26.5 n {LIFT FEED LIFT FEED LIFT} GREP
    transistor $sink -19.0 n {VSS LIFT VSS} NREF
    transistor $switch_p -38.5 p {VDD TRACK} PHAB
    transistor $feed -33.5 p {VDD FEED} TRACK

    # pair tracks, the lift out to its trunk and the phase in from the left edge
    foreach net {TRACK FEED LIFT PHAB} {
        set xs [lmap v [dict get $taps $net] {expr {$sign * $v}}]
        if {$net eq "LIFT"} { lappend xs -41.6 }
        if {$net eq "PHAB"} { lappend xs -47.2 }
        set track_y [dict get $tracks $net]
        rect metal2 [expr {[tcl::mathfunc::min {*}$xs] - 0.25}] [expr {$track_y - 0.25}] [expr {[tcl::mathfunc::max {*}$xs] + 0.25}] [expr {$track_y + 0.25}]
    }
    via12 -41.6 [dict get $tracks LIFT]
    rect metal1 -42.0 [dict get $tracks LIFT] -41.2 0
    via23 -47.2 [dict get $tracks PHAB]
    via34 -47.2 [dict get $tracks PHAB]
    rect metal4 -47.5 [dict get $tracks PHAB] -46.9 0

    # supplies out to the trunks
    rect metal1 -40.6 [expr {$rail_vdd - 0.5}] 0 [expr {$rail_vdd + 0.5}]
    via12 -40.3 $rail_vdd
    rect metal2 -45.85 [expr {$rail_vdd - 0.25}] -40.3 [expr {$rail_vdd + 0.25}]
    via23 -45.6 $rail_vdd
    via34 -45.6 $rail_vdd
    rect metal4 -45.9 $rail_vdd -45.3 0
    rect metal1 -43.6 [expr {$rail_vss - 0.5}] 0 [expr {$rail_vss + 0.5}]
    rect metal1 -43.6 $rail_vss -42.8 0
}
set mirror 1

# shared tracks
foreach net {NREF GREP SREP} {
    set xs [dict get $taps $net]
    set track_y [dict get $tracks $net]
    rect metal2 [expr {[tcl::mathfunc::min {*}$xs] - 0.25}] [expr {$track_y - 0.25}] [expr {[tcl::mathfunc::max {*}$xs] + 0.25}] [expr {$track_y + 0.25}]
}

pin LIFTA metal1 -42.0 -0.6 -41.2 0
pin LIFTB metal1 41.2 -0.6 42.0 0
pin PHAB metal4 -47.5 -0.6 -46.9 0
pin PHBB metal4 46.9 -0.6 47.5 0
pin VDD metal4 -45.9 -0.6 -45.3 0
pin VSS metal1 -43.6 -0.6 -42.8 0
pin VBP metal3 -0.2 -0.6 0.2 0

# edge driver devices
set invert_p [kit sky130_fd_pr__pfet_01v8 w 0.84 l 0.2 nf 1]
set invert_n [kit sky130_fd_pr__nfet_01v8 w 0.42 l 0.15 nf 1]
set receive_p [kit sky130_fd_pr__pfet_01v8_lvt w 3.6 l 0.35 nf 1]
set receive_n [kit sky130_fd_pr__nfet_01v8 w 3 l 0.35 nf 1]
# the 12 um receiver head is folded into two fingers to fit the row height
set head_p [kit sky130_fd_pr__pfet_01v8 w 6 l 0.2 nf 2]
set split_p [kit sky130_fd_pr__pfet_01v8 w 4.4 l 0.15 nf 1]
set split_n [kit sky130_fd_pr__nfet_01v8 w 2.2 l 0.15 nf 1]
set pass_p [kit sky130_fd_pr__pfet_01v8 w 0.8 l 0.15 nf 1]
set pass_n [kit sky130_fd_pr__nfet_01v8 w 0.55 l 0.15 nf 1]
set keep_p [kit sky130_fd_pr__pfet_01v8 w 3.36 l 0.35 nf 1]
set keep_n [kit sky130_fd_pr__nfet_01v8 w 1.68 l 0.35 nf 1]
set delay_p [kit sky130_fd_pr__pfet_01v8 w 3.36 l 0.2 nf 1]
set delay_n [kit sky130_fd_pr__nfet_01v8 w 1.68 l 0.15 nf 1]
set gate_p [kit sky130_fd_pr__pfet_01v8 w 1.5 l 0.2 nf 1]
set gate_n [kit sky130_fd_pr__nfet_01v8 w 2 l 0.15 nf 1]
# the sampling edge's pull-up, two fingers of 3 um
set edge_p [kit sky130_fd_pr__pfet_01v8 w 3 l 0.2 nf 2]
# two-finger output stages put the drain riser on the centre line, under the drop to the phase lines
set phase_p [kit sky130_fd_pr__pfet_01v8 w 4 l 0.2 nf 2]
set phase_n [kit sky130_fd_pr__nfet_01v8 w 2 l 0.15 nf 2]
set dummy_p [kit sky130_fd_pr__pfet_01v8 w 2.4 l 0.2 nf 2]
set dummy_n [kit sky130_fd_pr__nfet_01v8 w 1.2 l 0.15 nf 2]
set sense_n [kit sky130_fd_pr__nfet_01v8 w 1 l 0.15 nf 1]
set hold_p [kit sky130_fd_pr__pfet_01v8 w 1 l 0.2 nf 1]
set select_p [kit sky130_fd_pr__pfet_01v8 w 2 l 0.2 nf 1]
set select_n [kit sky130_fd_pr__nfet_01v8 w 2 l 0.15 nf 1]
load edge_driver -silent

proc height {device} {
    lassign [span [dict get [lindex $device 1] locali] 1] low
    lassign [span [dict get [lindex $device 1] locali] 3] - high
    expr {$high - $low}
}

# rails, rows and tracks of one band below its top edge, tracks from the p row down
proc band {top p_devices n_devices groups} {
    set ::rail_vdd [expr {$top - 0.5}]
    set ::top_p [expr {$top - 1.5}]
    set p_height [tcl::mathfunc::max {*}[lmap device $p_devices {height $device}]]
    set n_height [tcl::mathfunc::max {*}[lmap device $n_devices {height $device}]]
    set ::tracks {}
    set y [expr {$::top_p - $p_height - 1.1}]
    foreach group $groups {
        foreach net $group { dict set ::tracks $net $y }
        set last $y
        set y [expr {$y - 0.9}]
    }
    set ::top_n [expr {$last - 1.1}]
    set ::rail_vss [expr {$::top_n - $n_height - 1.0}]
    set vdd $::driver_trunk_vdd
    set vss $::driver_trunk_vss
    rect metal1 [expr {-$vdd - 0.3}] [expr {$::rail_vdd - 0.5}] [expr {$vdd + 0.3}] [expr {$::rail_vdd + 0.5}]
    rect metal1 [expr {-$vss - 0.3}] [expr {$::rail_vss - 0.5}] [expr {$vss + 0.3}] [expr {$::rail_vss + 0.5}]
    foreach x [list -$vdd $vdd] { via12 $x $::rail_vdd }
    foreach x [list -$vss $vss] { via12 $x $::rail_vss }
    return [expr {$::rail_vss - 0.5}]
}

# p and n device of one column, either may be left out
proc column {x p n} {
    if {[llength $p]} { transistor {*}[linsert $p 1 $x p] }
    if {[llength $n]} { transistor {*}[linsert $n 1 $x n] }
}

# metal4 from a track to a given height
proc drop {net x end} {
    set y [dict get $::tracks $net]
    via23 $x $y
    via34 $x $y
    rect metal4 [expr {$x - 0.25}] [expr {min($y, $end)}] [expr {$x + 0.25}] [expr {max($y, $end)}]
    dict lappend ::taps $net [expr {$::mirror * $x}]
}

proc draw_tracks {} {
    set mirror_now $::mirror
    set ::mirror 1
    dict for {net y} $::tracks {
        if {![dict exists $::taps $net]} { error "track $net has no tap" }
        set xs [dict get $::taps $net]
        rect metal2 [expr {[tcl::mathfunc::min {*}$xs] - 0.25}] [expr {$y - 0.25}] [expr {[tcl::mathfunc::max {*}$xs] + 0.25}] [expr {$y + 0.25}]
    }
    set ::mirror $mirror_now
    set ::taps {}
}

# pair B names from pair A names
set pair_b {
    clk_hi clk_lo hi1 lo1 hi2 lo2 hi3 lo3 hi4 lo4 hi5 lo5 hi6 lo6
    pha_n phb_n nga1 ngb1 nga2 ngb2 PHA PHB PHBB PHAB low_a low_b low_b low_a
    hold_a hold_b nha nhb SELAB SELBB nsa nsb SELA SELB
}
proc name {net} {
    if {$::mirror < 0 && [dict exists $::pair_b $net]} { return [dict get $::pair_b $net] }
    return $net
}
proc names {list} { lmap net $list {name $net} }
proc half {x p n} {
    if {[llength $p]} { lassign $p device nets gate; set p [list $device [names $nets] [name $gate]] }
    if {[llength $n]} { lassign $n device nets gate; set n [list $device [names $nets] [name $gate]] }
    column $x $p $n
}

set taps {}
set driver_trunk_vdd 58.1
set driver_trunk_vss 56.7

# column slots of pair A, wider round the two-finger devices in slots 2 to 4
set slot {}
set slot_x -3.2
foreach k {1 2 3 4 5 6 7 8 9 10 11} gap {0 5.1 5.3 5.3 5.1 5.0 5.0 5.0 5.0 5.0 5.0} {
    set slot_x [expr {$slot_x - $gap}]
    dict set slot $k $slot_x
}

# receiver and delay chains
set band_low [band 0 [list $head_p $receive_p $split_p $delay_p] [list $receive_n $split_n $delay_n] {
    {rcv_top hi1 hi4 lo1 lo4} {bias_enb hi2 hi5 lo2 lo5} {CLK BIAS_EN hi3 hi6 lo3 lo6}
    clk_hi clk_lo clk_n
}]
column -3.2 [list $receive_p {rcv_top clk_n} CLK] [list $receive_n {VSS clk_n} CLK]
column -9.0 [list $head_p {VDD rcv_top VDD} bias_enb] [list $invert_n {VSS clk_n} bias_enb]
column -14.5 [list $split_p {VDD clk_hi} clk_n] [list $split_n {VSS clk_hi} clk_n]
column -20.5 [list $keep_p {VDD clk_hi} clk_lo] [list $keep_n {VSS clk_hi} clk_lo]
set mirror -1
column -3.2 [list $invert_p {VDD bias_enb} BIAS_EN] [list $invert_n {VSS bias_enb} BIAS_EN]
column -9.0 [list $pass_p {clk_n clk_lo} VSS] {}
column -14.5 {} [list $pass_n {clk_n clk_lo} VDD]
column -20.5 [list $keep_p {VDD clk_lo} clk_hi] [list $keep_n {VSS clk_lo} clk_hi]
foreach sign {1 -1} {
    set mirror $sign
    set input clk_hi
    for {set k 1} {$k <= 6} {incr k} {
        half [dict get $slot [expr {$k + 5}]] [list $delay_p [list VDD hi$k] $input] [list $delay_n [list VSS hi$k] $input]
        set input hi$k
    }
    drop [name hi6] [dict get $slot 9] [dict get $tracks hi6]
}
set mirror 1
drop CLK -3.2 0
set mirror -1
drop BIAS_EN -3.2 0
set mirror 1
set chain_end [dict get $tracks hi6]
set chain_vss $rail_vss
draw_tracks

# phase gates, output stages and select gates, pair A on the left and pair B its mirror image
set band_low [band [expr {$band_low - 1.0}] [list $phase_p $select_p] [list $phase_n $select_n] {
    {hi6 lo6} {pha_n hold_a phb_n hold_b} {PHA SELAB PHB SELBB} {PHBB SELA PHAB SELB}
    DRIVE_EN low_a low_b {nga1 nga2 nha nsa ngb1 ngb2 nhb nsb}
}]
set phase_y [expr {$band_low - 1.0}]
set cross_y [list 1 [expr {$phase_y - 0.9}] -1 [expr {$phase_y - 1.8}]]
set riser_x {PHA -19.5 PHBB 15.5}
set wire_length {}
set bottom [expr {$phase_y - 2.8}]
foreach sign {1 -1} {
    set mirror $sign
    half [dict get $slot 1] [list $invert_p {VDD low_a} PHA] [list $sense_n {VSS low_a} PHA]
    half [dict get $slot 2] [list $dummy_p {VDD PHBB VDD} pha_n] [list $dummy_n {VSS PHBB VSS} pha_n]
    half [dict get $slot 3] [list $phase_p {VDD PHA VDD} pha_n] [list $phase_n {VSS PHA VSS} pha_n]
    half [dict get $slot 4] [list $edge_p {VDD pha_n VDD} hi6] [list $gate_n {nga1 pha_n} hi6]
    half [dict get $slot 5] [list $gate_p {VDD pha_n} low_b] [list $gate_n {nga2 nga1} low_b]
    half [dict get $slot 6] [list $gate_p {VDD pha_n} DRIVE_EN] [list $gate_n {VSS nga2} DRIVE_EN]
    half [dict get $slot 7] [list $hold_p {VDD hold_a} low_b] [list $sense_n {nha hold_a} low_b]
    half [dict get $slot 8] [list $hold_p {VDD hold_a} hi6] [list $sense_n {VSS nha} hi6]
    half [dict get $slot 9] [list $select_p {VDD SELAB} low_a] [list $select_n {nsa SELAB} low_a]
    half [dict get $slot 10] [list $select_p {VDD SELAB} hold_a] [list $select_n {VSS nsa} hold_a]
    half [dict get $slot 11] [list $select_p {VDD SELA} SELAB] [list $sense_n {VSS SELA} SELAB]

    # chain in from above, selects out through the top edge
    drop [name hi6] [dict get $slot 9] $chain_end
    drop [name SELAB] [dict get $slot 10] 0
    drop [name SELA] [dict get $slot 11] 0

    # phase outputs down to the phase line risers, the inverted phase crossing to the other pair
    set line_y [dict get $cross_y $sign]
    foreach {net x end_y end_x} [list PHA [dict get $slot 3] $phase_y [dict get $riser_x PHA] \
        PHBB [dict get $slot 2] $line_y [dict get $riser_x PHBB]] {
        drop [name $net] $x $end_y
        via34 $x $end_y
        via23 $x $end_y
        rect metal2 [expr {min($x, $end_x) - 0.25}] [expr {$end_y - 0.25}] [expr {max($x, $end_x) + 0.25}] [expr {$end_y + 0.25}]
        via23 $end_x $end_y
        rect metal3 [expr {$end_x - 0.25}] $bottom [expr {$end_x + 0.25}] $end_y
        dict set wire_length [name $net] [expr {[dict get $tracks [name $net]] - $bottom + abs($end_x - $x)}]
    }
}
set mirror 1
drop DRIVE_EN 0 0
set driver_vss $rail_vss
draw_tracks

# supply trunks joining the bands
foreach x [list -$driver_trunk_vdd $driver_trunk_vdd] {
    rect metal2 [expr {$x - 0.3}] $bottom [expr {$x + 0.3}] -0.5
}
foreach x [list -$driver_trunk_vss $driver_trunk_vss] {
    rect metal2 [expr {$x - 0.3}] [expr {$driver_vss - 0.5}] [expr {$x + 0.3}] $chain_vss
}

set driver_pins [list CLK -3.2 BIAS_EN 3.2 DRIVE_EN 0 SELA [dict get $slot 11] SELAB [dict get $slot 10] \
    SELBB [expr {-[dict get $slot 10]}] SELB [expr {-[dict get $slot 11]}]]
foreach {net x} $driver_pins {
    pin $net metal4 [expr {$x - 0.25}] -0.6 [expr {$x + 0.25}] 0
}
foreach {net x} [list PHA [dict get $riser_x PHA] PHB [expr {-[dict get $riser_x PHA]}] \
    PHBB [dict get $riser_x PHBB] PHAB [expr {-[dict get $riser_x PHBB]}]] {
    pin $net metal3 [expr {$x - 0.25}] $bottom [expr {$x + 0.25}] [expr {$bottom + 0.6}]
}
set x [expr {-$driver_trunk_vdd}]
pin VDD metal2 [expr {$x - 0.3}] $bottom [expr {$x + 0.3}] [expr {$bottom + 0.6}]
set x [expr {-$driver_trunk_vss}]
pin VSS metal1 [expr {$x - 0.3}] [expr {$driver_vss - 0.5}] [expr {$x + 0.3}] [expr {$driver_vss + 0.5}]

# core
load core -silent

place hold_caps 0 0

set switch_y 70.0
set switches {AP -32.0 0 AN -11.2 0 BN 11.2 0h BP 32.0 0h}
proc switch_x {name local} {
    foreach {net x orientation} $::switches {
        if {$net ne $name} continue
        if {$orientation eq "0h"} { return [expr {$x - $local}] }
        return [expr {$x + $local}]
    }
}
foreach {net x orientation} $switches {
    place dbb_switch $x $switch_y $orientation
}

# bodies out to the well junctions, on the body capacitor's bottom plate riser
foreach name {AP AN BP BN} {
    set x [switch_x $name -4.52]
    rect metal3 [expr {$x - 0.25}] [expr {$switch_y - 0.55}] [expr {$x + 0.25}] [expr {$switch_y + 0.05}]
    pin BODY_$name metal3 [expr {$x - 0.25}] [expr {$switch_y - 0.55}] [expr {$x + 0.25}] [expr {$switch_y + 0.05}]
}

# deep n-well ties to VDD between the switches
set ring_out 7.3
set ring_in -5.85
foreach {left right} {AP AN AN BN BN BP} {
    set x1 [switch_x $left [expr {$left in {BN BP} ? $ring_in : $ring_out}]]
    set x2 [switch_x $right [expr {$right in {BN BP} ? $ring_out : $ring_in}]]
    rect metal1 [expr {min($x1, $x2)}] [expr {$switch_y - 0.5}] [expr {max($x1, $x2)}] [expr {$switch_y + 0.5}]
}

# phase lines, pair A mirrored onto pair B
set phase_top 86.0
foreach {pair first second} {A AP AN B BP BN} {
    set phi [list [switch_x $first 2.1] [switch_x $second 2.1]]
    set phib [list [switch_x $first 6.1] [switch_x $second 6.1]]
    foreach {lines bus_y name} [list $phi 77.8 PH$pair $phib 79.8 PH${pair}B] {
        foreach x $lines {
            rect metal3 [expr {$x - 0.2}] [expr {$switch_y + 2.6}] [expr {$x + 0.2}] [expr {$bus_y + 0.3}]
            via34 $x $bus_y
        }
        set x1 [expr {min([lindex $lines 0], [lindex $lines 1])}]
        set x2 [expr {max([lindex $lines 0], [lindex $lines 1])}]
        rect metal4 [expr {$x1 - 0.3}] [expr {$bus_y - 0.3}] [expr {$x2 + 0.3}] [expr {$bus_y + 0.3}]
        set mid [expr {($x1 + $x2) / 2.0}]
        dict set phase_mid $name $mid
        via34 $mid $bus_y
        rect metal3 [expr {$mid - 0.25}] [expr {$bus_y - 0.3}] [expr {$mid + 0.25}] $phase_top
        box [um [expr {$mid - 0.25}]] [um [expr {$phase_top - 0.5}]] [um [expr {$mid + 0.25}]] [um $phase_top]
        label $name c metal3
    }
}

# input rails
foreach {net bus_y first second} {INP 59.8 AP BP INN 57.8 AN BN} {
    rect metal3 -48.0 [expr {$bus_y - 0.3}] 48.0 [expr {$bus_y + 0.3}]
    dict set rail_y $net $bus_y
    foreach name [list $first $second] {
        set x [switch_x $name 0]
        rect metal2 [expr {$x - 0.25}] [expr {$bus_y - 0.25}] [expr {$x + 0.25}] [expr {$switch_y - 1.6}]
        via23 $x $bus_y
    }
    pin $net metal3 -48.0 [expr {$bus_y - 0.3}] -47.0 [expr {$bus_y + 0.3}]
}

# hold nodes from the switch sources to the plate trunks
foreach {name route_y} {AP 52.0 AN 50.0 BP 52.0 BN 50.0} {
    set x [switch_x $name 3.6]
    set y [expr {$switch_y + 1.15}]
    via23 $x $y
    via34 $x $y
    rect metal4 [expr {$x - 0.3}] [expr {$route_y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.25}]
    set trunk [dict get $trunk_x_plate $name]
    rect metal4 [expr {min($x, $trunk) - 0.4}] [expr {$route_y - 0.3}] [expr {max($x, $trunk) + 0.4}] [expr {$route_y + 0.3}]
    rect metal4 [expr {$trunk - 0.4}] [expr {$array_top - 1}] [expr {$trunk + 0.4}] [expr {$route_y + 0.3}]
    pin H$name metal4 [expr {$trunk - 0.4}] [expr {$route_y - 0.3}] [expr {$trunk + 0.4}] [expr {$route_y + 0.3}]
}

# feedthrough cancellation: a MIM capacitor from each held node's riser to the opposite input,
# beside the riser and below the input rails, pair B the mirror image of pair A
set cancel_w 2.95
set cancel_y 54.6
set cancel_cell [device sky130_fd_pr__cap_mim_m3_1 w $cancel_w l $cancel_w]
load core -silent
foreach {sign positive negative} {1 AP AN -1 BP BN} {
    set mirror $sign
    foreach {name input} [list $positive INN $negative INP] {
        set riser [expr {$sign * [switch_x $name 3.6]}]
        set x [expr {$riser + 3.0}]
        place $cancel_cell $x $cancel_y
        # top plate to the riser on metal4
        rect metal4 [expr {$riser - 0.3}] [expr {$cancel_y - 0.5}] [expr {$x - 1.0}] [expr {$cancel_y + 0.5}]
        # bottom plate up to its input rail, under the INN rail on metal2 to reach INP
        set inn_y [dict get $rail_y INN]
        if {$input eq "INN"} {
            rect metal3 [expr {$x - 0.5}] [expr {$cancel_y + 1.3}] [expr {$x + 0.5}] [expr {$inn_y - 0.2}]
        } else {
            set jumper_y [expr {$inn_y - 1.2}]
            rect metal3 [expr {$x - 0.5}] [expr {$cancel_y + 1.3}] [expr {$x + 0.5}] [expr {$jumper_y + 0.25}]
            via23 $x $jumper_y
            set inp_y [dict get $rail_y INP]
            rect metal2 [expr {$x - 0.25}] $jumper_y [expr {$x + 0.25}] $inp_y
            via23 $x $inp_y
        }
    }
}
set mirror 1

# supplies
set vdd_x [switch_x AP [expr {$ring_in}]]
pin VDD metal1 [expr {$vdd_x - 0.25}] [expr {$switch_y - 0.5}] [expr {$vdd_x + 0.25}] [expr {$switch_y + 0.5}]
pin VSS metal1 -43.6 $vss_low -42.8 [expr {$vss_low + 1}]

# substrate ties under the VSS trunks
foreach x [list -$trunk_x_vss $trunk_x_vss] {
    rect psubdiff [expr {$x - 0.3}] [expr {$vss_low + 0.5}] [expr {$x + 0.3}] [expr {$vss_high - 0.5}]
    rect psubdiffcont [expr {$x - 0.13}] [expr {$vss_low + 0.62}] [expr {$x + 0.13}] [expr {$vss_high - 0.62}]
    rect locali [expr {$x - 0.3}] [expr {$vss_low + 0.5}] [expr {$x + 0.3}] [expr {$vss_high - 0.5}]
    rect viali [expr {$x - 0.13}] [expr {$vss_low + 0.62}] [expr {$x + 0.13}] [expr {$vss_high - 0.62}]
}

# lift driver region below the array: lift lines and the bias input end here
set lift_top -55.0
set lift_jog [expr {$lift_top + 3.0}]
foreach {net x pair} {LIFTA -41.6 A LIFTB 41.6 B} {
    set trunk [dict get $trunk_x_lift $pair]
    rect metal1 [expr {$x - 0.4}] $lift_top [expr {$x + 0.4}] $lift_jog
    via12 $x $lift_jog
    rect metal2 [expr {min($x, $trunk) - 0.3}] [expr {$lift_jog - 0.3}] [expr {max($x, $trunk) + 0.3}] [expr {$lift_jog + 0.3}]
    via12 $trunk $lift_jog
    rect metal1 [expr {$trunk - 0.4}] $lift_jog [expr {$trunk + 0.4}] $lift_low
    pin $net metal1 [expr {$x - 0.4}] $lift_top [expr {$x + 0.4}] [expr {$lift_top + 0.6}]
}
rect metal3 -0.25 [expr {$lift_top - 0.5}] 0.25 $lift_top
pin VBP metal3 -0.25 [expr {$lift_top - 0.5}] 0.25 $lift_top

place lift_driver 0 $lift_top
foreach x [list -$trunk_x_vss $trunk_x_vss] {
    rect metal1 [expr {$x - 0.4}] $lift_top [expr {$x + 0.4}] $vss_low
}

# inverted phases down the sides to the lift driver, VDD beside them
foreach sign {1 -1} {
    set mirror $sign
    rect metal4 -47.5 79.5 [switch_x AP 6.1] 80.1
    rect metal4 -47.5 $lift_top -46.9 80.1
    rect metal4 -45.9 $lift_top -45.3 $switch_y
    via34 -45.6 $switch_y
    via23 -45.6 $switch_y
    via12 -45.6 $switch_y
    rect metal1 -45.6 [expr {$switch_y - 0.5}] [switch_x AP $ring_in] [expr {$switch_y + 0.5}]
}
set mirror 1

# edge driver above the phase lines, its phase outputs on the phase line risers
foreach {net x} [list PHA [dict get $riser_x PHA] PHBB [dict get $riser_x PHBB]] {
    if {abs([dict get $phase_mid $net] - $x) > 0.001} { error "$net riser at [dict get $phase_mid $net], driver output at $x" }
}
set driver_top [expr {$phase_top - $bottom}]
place edge_driver 0 $driver_top
dict for {net length} $wire_length {
    set bus_y [expr {$net in {PHA PHB} ? 77.8 : 79.8}]
    puts [format "phase wire %s %.2f um" $net [expr {$length + $phase_top - $bus_y}]]
}
foreach {net x} $driver_pins {
    rect metal4 [expr {$x - 0.25}] [expr {$driver_top - 0.6}] [expr {$x + 0.25}] $driver_top
    pin $net metal4 [expr {$x - 0.25}] [expr {$driver_top - 0.6}] [expr {$x + 0.25}] $driver_top
}

# driver supplies: VSS up from the top dummy line, VDD round the phase lines
set vss_top [expr {$driver_top + $driver_vss}]
set vdd_turn 75.0
foreach sign {1 -1} {
    set mirror $sign
    rect metal2 [expr {-$trunk_x_vss - 0.25}] [expr {[row_y 0] - 2.0}] [expr {-$trunk_x_vss + 0.25}] $vss_top
    via12 -$trunk_x_vss $vss_top
    rect metal2 -45.85 $switch_y -45.35 $vdd_turn
    set x [expr {-$driver_trunk_vdd}]
    rect metal2 [expr {$x - 0.3}] [expr {$vdd_turn - 0.3}] -45.35 [expr {$vdd_turn + 0.3}]
    rect metal2 [expr {$x - 0.3}] $vdd_turn [expr {$x + 0.3}] $phase_top
}
set mirror 1

# outputs
select top cell
drc on
drc check
drc catchup
set errors [drc list count total]
puts "drc errors: $errors"
set report [open $build/core.drc w]
foreach cell {hold_caps dbb_switch lift_driver edge_driver core} {
    load $cell
    select top cell
    drc check
    drc catchup
    puts $report "$cell [drc list count total]"
    foreach {why boxes} [drc listall why] {
        puts $report "  $why: [llength $boxes]"
        foreach b [lrange $boxes 0 3] { puts $report "    [lmap v $b {expr {$v / 200.0}}]" }
    }
}
close $report
load core
select top cell
puts "core size [box size]"
cd $build
writeall force
gds write core.gds

# the drawn part alone, for its own match against the schematic
cellname rename core core_drawn
save core_drawn
quit -noprompt
