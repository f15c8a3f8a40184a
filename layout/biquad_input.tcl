# biquad_input layout: eight MIM units in common centroid in a dummy ring, the switch row below it
# Run from the project root: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/biquad_input.tcl

proc grid {v} { return [format %.3f [expr {round($v * 200.0) / 200.0}]] }

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

proc cut {layer size x y} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc via1 {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    cut via1 0.26 $x $y
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.185}] [expr {$y - 0.185}] [expr {$x + 0.185}] [expr {$y + 0.185}]
    rect metal3 [expr {$x - 0.23}] [expr {$y - 0.23}] [expr {$x + 0.23}] [expr {$y + 0.23}]
    cut via2 0.28 $x $y
}

proc via3 {x y} {
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect metal4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    cut via3 0.32 $x $y
}

proc place {cell orient x y} {
    box 0 0 0 0
    getcell $cell $orient child 0 0 parent [expr {round($x * 200)}] [expr {round($y * 200)}]
    select clear
}

# a vertical metal2 wire at x from y1 to y2
proc wire {x y1 y2} {
    rect metal2 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2
}

load biquad_input
snap internal

# kit devices, drawn once each
box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 unit w 10.81 l 10.81
magic::gencell sky130::sky130_fd_pr__nfet_01v8_lvt ninput w 4 l 0.15 nf 1 topc 0 botc 1 viagb 100
magic::gencell sky130::sky130_fd_pr__pfet_01v8_lvt pinput w 4 l 0.35 nf 1 topc 0 botc 1 viagb 100
magic::gencell sky130::sky130_fd_pr__nfet_01v8 nplate w 1.5 l 0.15 nf 1 topc 0 botc 1 viagb 100
foreach name {unit ninput pinput nplate} {
    set cell($name) [instance list celldef $name]
    select cell $name
    delete
}

# Generator geometry from the cells' origins (um): source and drain strip centre and top,
# gate contact, bottom ring strap and outer edge of the top ring
array set strip_x {ninput 0.22 pinput 0.32 nplate 0.22}
array set strip_top {ninput 2.155 pinput 2.18 nplate 0.905}
array set gate_y {ninput -2.12 pinput -2.14 nplate -0.87}
array set ring_y {ninput -2.63 pinput -2.655 nplate -1.38}
array set ring_top {ninput 2.715 pinput 2.74 nplate 1.465}

# unit: metal3 plate 12.67 x 11.21, capm from -6.135 to 4.675, top plate metal4 to 4.48,
# bottom plate's via3 strip at the right side
set pitch_x 19.0
set pitch_y 12.5
set plate_x 6.335
set plate_y 5.605
set mid [expr {2.5 * $pitch_x}]

# sites of the active units, as {column row capacitor}
set active {
    {1 2 ap} {2 2 bp} {3 2 bn} {4 2 an}
    {1 1 an} {2 1 bn} {3 1 bp} {4 1 ap}
}
array set top_net {ap a_sum_p an a_sum_n bp b_sum_p bn b_sum_n}
array set bottom_net {ap a_in_p an a_in_n bp b_in_p bn b_in_n}

# The right half is the left half mirrored, so that each capacitor has one unit of each
# orientation and each P wire has its N twin at the same distance from the centre line.
proc side {column} { return [expr {$column < 3 ? 1 : -1}] }

# Channel left of a unit (right of a mirrored one), from the far side in: a vss wall, the upper
# unit's top and bottom plate, a metal2 shield, the lower unit's bottom and top plate. The wall
# keeps the next column's bottom plate off this column's top plate wires. The inner columns get a
# wall on their other side too, so that every active unit has walls at the same places.
set channel {-11.1 -10.3 -8.7 -7.9}
set channel_shield -9.5
set wall -12.0

# array: every site a unit, every dummy's top plate tied to its own bottom plate
set site_active {}
foreach entry $active { lappend site_active "[lindex $entry 0],[lindex $entry 1]" }
for {set row 0} {$row < 4} {incr row} {
    for {set column 0} {$column < 6} {incr column} {
        set x [expr {$column * $pitch_x}]
        set y [expr {$row * $pitch_y}]
        set s [side $column]
        place $cell(unit) [expr {$s > 0 ? "0" : "h"}] $x $y
        if {"$column,$row" ni $site_active} {
            rect metal4 [expr {$x + $s * 4.3}] [expr {$y - 5.21}] [expr {$x + $s * 6.0}] [expr {$y + 5.21}]
        }
    }
}

# dummy ring's bottom plates joined into one sheet
set array_left [expr {-$plate_x}]
set array_right [expr {5 * $pitch_x + $plate_x}]
set array_top [expr {3 * $pitch_y + $plate_y}]
rect metal3 $array_left -$plate_y $array_right $plate_y
rect metal3 $array_left [expr {3 * $pitch_y - $plate_y}] $array_right $array_top
rect metal3 $array_left -$plate_y $plate_x $array_top
rect metal3 [expr {5 * $pitch_x - $plate_x}] -$plate_y $array_right $array_top

# signal tracks from the array down; every capacitor net between vss shields
set signal_order {vss a_in_p vss a_in_n vss b_in_p vss b_in_n vss a_sum_p vss a_sum_n vss b_sum_p vss b_sum_n
    vss sum1p vss sum1n vss vcmi inp inn vcm}
set pitch_track 0.8
set signal_top [expr {-$plate_y - 1.6}]
set index 0
set shields {}
foreach net $signal_order {
    set y [expr {$signal_top - $index * $pitch_track}]
    if {$net == "vss"} {
        lappend shields $y
    } else {
        set track($net) $y
    }
    incr index
}
set signal_bottom [expr {$signal_top - ($index - 1) * $pitch_track}]

# stubs: {x net} metal2 wires that end on their net's signal track
set stubs {}

# Plate wires: the top plate through a metal4 tab and a via stack, the bottom plate through a metal3
# tab. Every bottom plate wire runs down to the lowest bottom plate track, past its own where that
# is higher, so that each runs the same length beside its top plate wire.
set bottom_end [tcl::mathfunc::min $track(a_in_p) $track(a_in_n) $track(b_in_p) $track(b_in_n)]
foreach entry $active {
    lassign $entry column row capacitor
    set x [expr {$column * $pitch_x}]
    set y [expr {$row * $pitch_y}]
    set s [side $column]
    if {$row == 2} {
        lassign [lrange $channel 0 1] top_track bottom_track
    } else {
        lassign [lrange $channel 2 3] bottom_track top_track
    }

    set xt [expr {$x + $s * $top_track}]
    set yt [expr {$y + 3.0}]
    rect metal4 [expr {$x - $s * 5.5}] [expr {$yt - 0.25}] $xt [expr {$yt + 0.25}]
    via3 $xt $yt
    rect metal3 [expr {$xt - 0.25}] [expr {$yt - 0.85}] [expr {$xt + 0.25}] $yt
    via2 $xt [expr {$yt - 0.6}]
    wire $xt [expr {$yt - 0.6}] $track($top_net($capacitor))
    lappend stubs [list $xt $top_net($capacitor)]

    set xb [expr {$x + $s * $bottom_track}]
    set yb [expr {$y - 3.0}]
    rect metal3 [expr {$x - $s * 6.2}] [expr {$yb - 0.23}] [expr {$xb - $s * 0.23}] [expr {$yb + 0.23}]
    via2 $xb $yb
    wire $xb $yb $bottom_end
    lappend stubs [list $xb $bottom_net($capacitor)]
}

# switch row: the devices of the P side from the centre line out, as {kind gate inner outer};
# the N side is their mirror image. No capacitor net's wire runs beside another capacitor's, and
# the reset gates stand beside the gaps left for the channels, because their wires stop on the
# lowest tracks, below the ends of the plate wires.
set devices {
    {pinput q0b vcm b_in_p}
    {pinput q1b b_in_p inp}
    {pinput q1b inp a_in_p}
    {pinput q2b a_in_p vcm}
    {pinput q2b vcm inp}
    {pinput q3b inp vcm}
    {pinput q0b vcm inp}
    {ninput q0h vcm b_in_p}
    {ninput q1h b_in_p inp}
    {ninput q1h inp a_in_p}
    {ninput q2h a_in_p vcm}
    {ninput q2h vcm inp}
    {ninput q3h inp vcm}
    {ninput q0h inp vcm}
    {nplate q2 sum1p a_sum_p}
    {nplate fb a_sum_p vcmi}
    {nplate fb vcmi b_sum_p}
    {nplate q0 b_sum_p sum1p}
}
proc twin {net} {
    return [string map {_p _n inp inn sum1p sum1n} $net]
}

# A device's source and drain wires rise beside it, so no device sits where they would meet
# the plate wires that come down the channels.
set pitch_device(ninput) 2.3
set pitch_device(nplate) 2.3
set pitch_device(pinput) 2.3
set well_gap 3.3
set keep_out {}
foreach column {1 2} {
    set centre [expr {$mid - $column * $pitch_x - ([lindex $channel 0] + [lindex $channel end]) / 2.0}]
    set half [expr {([lindex $channel end] - [lindex $channel 0]) / 2.0 + 1.55}]
    lappend keep_out [list [expr {$centre - $half}] [expr {$centre + $half}]]
}

set row_top [expr {$signal_bottom - 1.3}]
set jog [expr {$row_top + 0.45}]
set distance 0.0
set previous ""
set well_out 0.0
foreach device $devices {
    lassign $device kind gate inner outer
    if {$previous == ""} {
        set distance [expr {$pitch_device($kind) / 2.0}]
    } elseif {$previous != $kind && $previous == "pinput"} {
        set well_out [expr {$distance + 1.155}]
        set distance [expr {$distance + $well_gap}]
    } else {
        set distance [expr {$distance + max($pitch_device($kind), $pitch_device($previous))}]
    }
    foreach range $keep_out {
        lassign $range low high
        if {$distance > $low && $distance < $high} { set distance $high }
    }
    set previous $kind
    set body [expr {$kind == "pinput" ? "vdd" : "vss"}]

    foreach s {-1 1} {
        set x [expr {$mid + $s * $distance}]
        set y [expr {$row_top - $ring_top($kind)}]
        place $cell($kind) 0 $x $y
        if {$s < 0} {
            set nets [list $gate $outer $inner $body]
        } else {
            set nets [list [twin $gate] [twin $inner] [twin $outer] $body]
        }
        lassign $nets gate_net left right body_net

        # source and drain up over the top ring, out to either side and up to their tracks
        foreach direction {-1 1} net [list $left $right] {
            set xs [expr {$x + $direction * $strip_x($kind)}]
            set xv [expr {$x + $direction * 0.75}]
            rect metal1 [expr {$xs - 0.115}] [expr {$y + $strip_top($kind) - 0.1}] [expr {$xs + 0.115}] $jog
            rect metal1 [expr {$xs - $direction * 0.115}] [expr {$jog - 0.16}] $xv [expr {$jog + 0.16}]
            via1 $xv $jog
            lappend stubs [list $xv $net $jog]
        }

        # gate and body down to the clock tracks
        via1 $x [expr {$y + $gate_y($kind) - 0.05}]
        lappend clock_stubs [list $x $gate_net [expr {$y + $gate_y($kind) - 0.05}]]
        set xb [expr {$x + $s * 0.5}]
        via1 $xb [expr {$y + $ring_y($kind)}]
        lappend clock_stubs [list $xb $body_net [expr {$y + $ring_y($kind)}]]
    }
}
rect nwell [expr {$mid - $well_out}] [expr {$row_top - 5.66}] [expr {$mid + $well_out}] [expr {$row_top + 0.18}]
set row_bottom [expr {$row_top - 5.66}]

# device wires up to the signal tracks
foreach stub $stubs {
    if {[llength $stub] == 3} {
        lassign $stub x net from
        wire $x $from $track($net)
    }
}

# signal tracks from their first stub to their last; the capacitor nets all span the widest
# of them, so that each carries the same length of track
set capacitor_nets {a_in_p a_in_n b_in_p b_in_n a_sum_p a_sum_n b_sum_p b_sum_n}
foreach stub $stubs {
    lassign $stub x net
    lappend stub_xs($net) $x
    via2 $x $track($net)
}
set span_low 1e9
set span_high -1e9
foreach net $capacitor_nets {
    set span_low [expr {min($span_low, [tcl::mathfunc::min {*}$stub_xs($net)])}]
    set span_high [expr {max($span_high, [tcl::mathfunc::max {*}$stub_xs($net)])}]
}
foreach net [array names track] {
    if {$net in $capacitor_nets} {
        set low $span_low
        set high $span_high
    } else {
        set low [tcl::mathfunc::min {*}$stub_xs($net)]
        set high [tcl::mathfunc::max {*}$stub_xs($net)]
    }
    set y $track($net)
    rect metal3 [expr {$low - 0.15}] [expr {$y - 0.15}] [expr {$high + 0.15}] [expr {$y + 0.15}]
    set labelled($net) [list $low $y]
}

# clock tracks below the switch row, supplies first
set clock_order {vss vdd q2 q0 fb q1h q2h q0h q3h q1b q2b q0b q3b}
set clock_top [expr {$row_bottom - 0.9}]
set index 0
foreach net $clock_order {
    set clock_track($net) [expr {$clock_top - $index * $pitch_track}]
    incr index
}
foreach stub $clock_stubs {
    lassign $stub x net from
    set y $clock_track($net)
    wire $x $from $y
    via2 $x $y
    lappend clock_xs($net) $x
}

# vss shields and the clock channel's supply track, joined at both ends of the block
set strap [expr {$array_left + 1.0}]
set strap_right [expr {$array_right - 1.0}]
lappend clock_xs(vss) $strap $strap_right
foreach y $shields {
    rect metal3 [expr {$strap - 0.15}] [expr {$y - 0.15}] [expr {$strap_right + 0.15}] [expr {$y + 0.15}]
}
foreach x [list $strap $strap_right] {
    wire $x $clock_track(vss) [lindex $shields 0]
    foreach y $shields { via2 $x $y }
    via2 $x $clock_track(vss)
}
set labelled(vss) [list $strap [lindex $shields 0]]

# dummy sheet down to the top shield on the centre line, between two dummies
foreach y {-3.0 0.0 3.0} { via2 $mid $y }
wire $mid [lindex $shields 0] 3.0
via2 $mid [lindex $shields 0]

# channel shields and walls, from the top of the active rows down to the top shield
set shield_top [expr {2 * $pitch_y + $plate_y}]
set walls {}
foreach column {1 2 3 4} {
    set s [side $column]
    set x [expr {$column * $pitch_x + $s * $channel_shield}]
    wire $x [lindex $shields 0] $shield_top
    via2 $x [lindex $shields 0]
    lappend walls [expr {$column * $pitch_x + $s * $wall}]
}
foreach column {2 3} {
    lappend walls [expr {$column * $pitch_x + [side $column] * ($pitch_x + $wall)}]
}
foreach x $walls {
    foreach layer {metal2 metal3} {
        rect $layer [expr {$x - 0.15}] [lindex $shields 0] [expr {$x + 0.15}] $shield_top
    }
    rect metal4 [expr {$x - 0.15}] [expr {-$plate_y - 1.05}] [expr {$x + 0.15}] $shield_top
    via3 $x [expr {-$plate_y - 0.8}]
    via2 $x [lindex $shields 0]
}

# clock tracks from their first stub to their last
foreach net $clock_order {
    set y $clock_track($net)
    set low [tcl::mathfunc::min {*}$clock_xs($net)]
    set high [tcl::mathfunc::max {*}$clock_xs($net)]
    rect metal3 [expr {$low - 0.15}] [expr {$y - 0.15}] [expr {$high + 0.15}] [expr {$y + 0.15}]
    if {$net != "vss"} { set labelled($net) [list $low $y] }
}

# ports in the schematic's order
set index 1
foreach net {vdd vss inp inn sum1p sum1n vcm vcmi q0 q2 q0b q1b q2b q3b q0h q1h q2h q3h fb} {
    lassign $labelled($net) x y
    box [grid $x]um [grid [expr {$y - 0.15}]]um [grid [expr {$x + 0.3}]]um [grid [expr {$y + 0.15}]]um
    label $net c metal3
    port $net make $index
    incr index
}

select top cell
set bounds [box values]
file mkdir build/layout
gds write build/layout/biquad_input.gds
puts [format "biquad_input: %.2f um x %.2f um" [expr {([lindex $bounds 2] - [lindex $bounds 0]) / 200.0}] \
    [expr {([lindex $bounds 3] - [lindex $bounds 1]) / 200.0}]]
quit -noprompt
