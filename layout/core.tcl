drc off
units internal
snap internal

proc um {value} { expr {round($value * 200.0)} }

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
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
set pitch_y 16.5
set plan {
    {AP AN BN BP}
    {BP BN AN AP}
    {BN BP AP AN}
    {AN AP BP BN}
}
set trunk_x_plate {AP -43.2 AN -41.6 BP 43.2 BN 41.6}
set trunk_x_lift {A -41.6 B 41.6}
set trunk_x_vss 43.2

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
        set track_top [expr {$y - 6.6 - $track * 0.9}]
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
pin LIFTA metal1 -42.0 [expr {$lift_low - 0.3}] -41.2 [expr {$lift_low + 0.3}]
pin LIFTB metal1 41.2 [expr {$lift_low - 0.3}] 42.0 [expr {$lift_low + 0.3}]
pin VSS metal1 -43.6 $vss_low -42.8 [expr {$vss_low + 1}]
set caps_low [expr {min($track_bottom, $vss_low, $lift_low - 0.3)}]

# switch with its dummy and body transistor in a p-well of its own over deep n-well
load dbb_switch -silent
set switch_cell [device sky130_fd_pr__nfet_01v8_lvt w 4 l 0.15 nf 6 guard 1 full_metal 0]
set dummy_cell [device sky130_fd_pr__nfet_01v8_lvt w 4 l 0.15 nf 3 guard 1 full_metal 0]
set body_cell [device sky130_fd_pr__nfet_01v8_lvt w 1 l 0.15 nf 1 guard 1 full_metal 0 botc 0]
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

pin IN metal2 -4.2 -1.85 -3.7 -1.35
pin OUT metal2 4.6 0.9 5.1 1.4
pin PHI metal3 1.9 2.1 2.3 2.6
pin PHIB metal3 5.9 2.1 6.3 2.6
pin DNW metal1 [expr {$wx1 - 0.95}] -0.5 [expr {$wx1 - 0.45}] 0.5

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
        via34 $mid $bus_y
        rect metal3 [expr {$mid - 0.25}] [expr {$bus_y - 0.3}] [expr {$mid + 0.25}] $phase_top
        box [um [expr {$mid - 0.25}]] [um [expr {$phase_top - 0.5}]] [um [expr {$mid + 0.25}]] [um $phase_top]
        label $name c metal3
    }
}

# input rails
foreach {net bus_y first second} {INP 59.8 AP BP INN 57.8 AN BN} {
    rect metal3 -48.0 [expr {$bus_y - 0.3}] 48.0 [expr {$bus_y + 0.3}]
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
foreach {net x} {LIFTA -41.6 LIFTB 41.6} {
    rect metal1 [expr {$x - 0.4}] $lift_top [expr {$x + 0.4}] $lift_low
    pin $net metal1 [expr {$x - 0.4}] $lift_top [expr {$x + 0.4}] [expr {$lift_top + 0.6}]
}
rect metal3 -0.25 [expr {$lift_top - 0.5}] 0.25 $lift_top
pin VBP metal3 -0.25 [expr {$lift_top - 0.5}] 0.25 $lift_top

# edge driver region above the phase lines: its own ports end at its top edge
set driver_top 116.0
set x -27.0
foreach net {CLK DRIVE_EN BIAS_EN SELA SELAB SELB SELBB} {
    rect metal3 [expr {$x - 0.25}] $driver_top [expr {$x + 0.25}] [expr {$driver_top + 1.0}]
    pin $net metal3 [expr {$x - 0.25}] $driver_top [expr {$x + 0.25}] [expr {$driver_top + 1.0}]
    set x [expr {$x + 9.0}]
}

# outputs
select top cell
drc on
drc check
drc catchup
set errors [drc list count total]
puts "drc errors: $errors"
set report [open $build/core.drc w]
foreach cell {hold_caps dbb_switch core} {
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
