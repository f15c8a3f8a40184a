# biquad_network layout: 48 unit MIM capacitors inside a ring of dummies, with a switch column at either edge
# Run from the project root: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/biquad_network.tcl

proc grid {v} { return [format %.3f [expr {round($v * 200.0) / 200.0}]] }

# Every shape goes through turn, which is 1 while the P side is drawn and -1 for the N side, so
# every N shape is the point mirror of a P shape through the array's centre.
set turn 1

proc rect {layer x1 y1 x2 y2} {
    global turn
    set xa [expr {$turn * $x1}]
    set xb [expr {$turn * $x2}]
    set ya [expr {$turn * $y1}]
    set yb [expr {$turn * $y2}]
    box [grid [expr {min($xa, $xb)}]]um [grid [expr {min($ya, $yb)}]]um \
        [grid [expr {max($xa, $xb)}]]um [grid [expr {max($ya, $yb)}]]um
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
    global turn
    if {$turn < 0} { set orient [expr {($orient + 180) % 360}] }
    box 0 0 0 0
    getcell $cell $orient child 0 0 parent [expr {round($turn * $x * 200)}] [expr {round($turn * $y * 200)}]
    select clear
}

proc tag {net layer x y} {
    global turn
    set x [expr {$turn * $x}]
    set y [expr {$turn * $y}]
    box [grid [expr {$x - 0.1}]]um [grid [expr {$y - 0.1}]]um [grid [expr {$x + 0.1}]]um [grid [expr {$y + 0.1}]]um
    label $net c $layer
}

load biquad_network
snap internal

# kit devices, drawn once each
box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 unit w 10.81 l 10.81
magic::gencell sky130::sky130_fd_pr__nfet_01v8_lvt nbottom w 4 l 0.15 nf 1 topc 0 botc 1 viagl 100
magic::gencell sky130::sky130_fd_pr__pfet_01v8_lvt pbottom w 4 l 0.35 nf 1 topc 0 botc 1 viagl 100
magic::gencell sky130::sky130_fd_pr__nfet_01v8 ntop w 1.5 l 0.15 nf 1 topc 0 botc 1 viagl 100
foreach name {unit nbottom pbottom ntop} {
    set cell($name) [instance list celldef $name]
    select cell $name
    delete
}

# The generator puts a bottom-plate contact strip 1.66 um beyond the plate's right edge, and metal3
# must keep 1.34 um from an unrelated MIM, so the strip alone would widen the pitch by 1.5 um. We
# take it off and reach the plate on metal3 from a channel instead. The plate's centre then sits
# 0.73 um left of the cell's origin.
load $cell(unit)
box 4.875um -5.7um 6.4um 5.7um
erase metal3
erase via3
erase metal4
load biquad_network
set unit_offset 0.73

# Unit plan of the P side, columns 0 to 11 from the left. The N side is the same plan turned
# through 180 degrees, so row 2 is row 1 mirrored and row 3 is row 0 mirrored.
#   row 1   ci1 ci1 ci1 ci1 ci1 ci1 cl  ci1 ci1 ci1 ci1 ci1
#   row 0   ci2 ci2 ci2 ci2 cd  cf  cf  cd  ci2 ci2 ci2 ci2
set plan(0) {ci2 ci2 ci2 ci2 cd cf cf cd ci2 ci2 ci2 ci2}
set plan(1) {ci1 ci1 ci1 ci1 ci1 ci1 cl ci1 ci1 ci1 ci1 ci1}

# capacitor: top net, bottom net, track of each in its channel (0 is next to the row)
array set capacitor {
    ci2 {sum2 out 0 0}
    cd  {damp_sum damp_in 1 1}
    cf  {fwd_sum fwd_in 2 2}
    ci1 {sum1 v1 0 0}
    cl  {loop_sum loop_in 1 1}
}

# array plan (um): plate centres, and the channels between plate edges
set half 5.405
set pitch 12.4
set channel_middle 4.0
set channel_top 9.0
set channel_bottom 4.2
set row_y(1) [expr {-($channel_middle / 2.0 + $half)}]
set row_y(0) [expr {$row_y(1) - 2 * $half - $channel_top}]
set row_y(dummy) [expr {$row_y(0) - 2 * $half - $channel_bottom}]
# tops of row 0 go up and of row 1 down, into the channel between them
set top_side(0) 1
set top_side(1) -1
proc column_x {column} {
    global pitch
    return [expr {($column - 5.5) * $pitch}]
}

# Tracks, measured from the plate edge: tops on metal4 from 2.55 um, bottoms on metal2 from 0.75 um,
# 0.8 um apart. A top on an outer track drops to metal3 at 1.7 um and passes under the inner ones.
set top_first 2.55
set bottom_first 0.75
set track_pitch 0.8
set jumper 1.7

# edge of the array and its dummy ring
set array_left [expr {[column_x -1] - $half}]
set array_bottom [expr {$row_y(dummy) - $half}]
set ring_inner 1.4
set ring_width 0.6

# risers, from the array outwards
set risers {sum2 damp_sum fwd_sum loop_sum sum1 vcmi vcm fwd_in damp_in loop_in v1 out_other}
set riser_pitch 0.9
set first_riser [expr {$array_left - $ring_inner - $ring_width - 0.9}]
set index 0
foreach net $risers {
    set riser_x($net) [expr {$first_riser - $index * $riser_pitch}]
    incr index
}

# switch column, then the supply and clock lines beyond it
set switch_x [expr {$riser_x(out_other) - 4.2}]
# clock lines keep 1 um between them, since each runs some 400 um beside the next
set lines {vss vdd fa fb fah fbh fab fbb}
set line_pitch {0.9 0.9 1.4 1.4 1.4 1.4 1.4 1.4}
set x [expr {$switch_x - 3.6}]
foreach net $lines step $line_pitch {
    set line_x($net) $x
    set x [expr {$x - $step}]
}

# runs under the array that join each shared line to its twin on the other side, innermost first
set shared [concat {vcmi vcm} $lines]
set y [expr {$array_bottom - $ring_inner - $ring_width - 0.9}]
foreach net $shared step [concat {0.9 0.9} $line_pitch] {
    set run_y($net) $y
    set y [expr {$y - $step}]
}
foreach net $lines { set riser_x($net) $line_x($net) }

# Switches from the top of the column down: name, device, centre, gate, the net on the north
# strip and the net on the south strip. Each CMOS pair keeps its n and p halves side by side, and
# no device sits level with a channel's metal2 tracks.
set switches {
    {sl1n nbottom 10.85 fbh loop_in out_other}
    {sl1p pbottom 8.15 fbb loop_in out_other}
    {sl2p pbottom 5.9 fab loop_in vcm}
    {sl2n nbottom 3.2 fah loop_in vcm}
    {sl4 ntop -3.2 fa loop_sum sum1}
    {sl3 ntop -5.55 fb loop_sum vcmi}
    {sf3 ntop -7.9 fa fwd_sum vcmi}
    {sf4 ntop -10.25 fb fwd_sum sum2}
    {sd3 ntop -12.6 fa damp_sum vcmi}
    {sd4 ntop -14.95 fb damp_sum sum2}
    {sf1n nbottom -17.3 fah fwd_in v1}
    {sf1p pbottom -20.0 fab fwd_in v1}
    {sf2p pbottom -22.25 fbb fwd_in vcm}
    {sf2n nbottom -24.95 fbh fwd_in vcm}
    {sd1n nbottom -36.6 fah damp_in out_other}
    {sd1p pbottom -39.3 fab damp_in out_other}
    {sd2p pbottom -41.55 fbb damp_in vcm}
    {sd2n nbottom -44.25 fbh damp_in vcm}
}

# device outlines once turned by 90 degrees: west end of the gate pad, the body strip's west end
# and its two edges, the east end of the source and drain strips and their inner and outer edges,
# and the body's line
array set outline {
    nbottom {-2.235 -2.605 0.675 0.905 2.155 0.105 0.335 vss}
    pbottom {-2.255 -2.63 0.775 1.005 2.18 0.205 0.435 vdd}
    ntop    {-0.985 -1.355 0.675 0.905 0.905 0.105 0.335 vss}
}

foreach turn {1 -1} {
    set own [expr {$turn > 0 ? "p" : "n"}]
    set other [expr {$turn > 0 ? "n" : "p"}]
    array unset reach
    array unset track_end

    # active units, their top tabs and bottom stubs
    foreach row {0 1} {
        set side $top_side($row)
        for {set column 0} {$column < 12} {incr column} {
            lassign $capacitor([lindex $plan($row) $column]) top bottom top_track bottom_track
            set x [column_x $column]
            set y $row_y($row)
            place $cell(unit) 0 [expr {$x + $unit_offset}] $y

            set edge [expr {$y + $side * $half}]
            set track [expr {$edge + $side * ($top_first + $top_track * $track_pitch)}]
            set top_y($top) $track
            lappend track_end($top) $x
            if {$top_track == 0} {
                rect metal4 [expr {$x - 0.3}] [expr {$y + $side * 5.0}] [expr {$x + 0.3}] [expr {$track + $side * 0.2}]
            } else {
                set drop [expr {$edge + $side * $jumper}]
                rect metal4 [expr {$x - 0.3}] [expr {$y + $side * 5.0}] [expr {$x + 0.3}] $drop
                via3 $x $drop
                rect metal3 [expr {$x - 0.25}] $drop [expr {$x + 0.25}] $track
                via3 $x $track
            }

            set edge [expr {$y - $side * $half}]
            set track [expr {$edge - $side * ($bottom_first + $bottom_track * $track_pitch)}]
            set bottom_y($bottom) $track
            lappend track_end($bottom) $x
            rect metal3 [expr {$x - 0.25}] [expr {$y - $side * 5.5}] [expr {$x + 0.25}] [expr {$track - $side * 0.23}]
            via2 $x $track
        }
    }

    # tracks run left to their risers, but out runs right to the other side's riser
    foreach net {sum2 damp_sum fwd_sum loop_sum sum1} {
        set y $top_y($net)
        set east [expr {[tcl::mathfunc::max {*}$track_end($net)] + 0.3}]
        rect metal4 [expr {$riser_x($net) - 0.25}] [expr {$y - 0.2}] $east [expr {$y + 0.2}]
        via3 $riser_x($net) $y
        lappend reach($net) $y
    }
    foreach net {damp_in fwd_in loop_in v1} {
        set y $bottom_y($net)
        set east [expr {[tcl::mathfunc::max {*}$track_end($net)] + 0.3}]
        rect metal2 [expr {$riser_x($net) - 0.2}] [expr {$y - 0.2}] $east [expr {$y + 0.2}]
        via2 $riser_x($net) $y
        lappend reach($net) $y
    }
    set y $bottom_y(out)
    set west [expr {[tcl::mathfunc::min {*}$track_end(out)] - 0.3}]
    rect metal2 $west [expr {$y - 0.2}] [expr {-$riser_x(out_other) + 0.2}] [expr {$y + 0.2}]
    # the other side's out track ends on this side's riser
    via2 $riser_x(out_other) [expr {-$y}]
    lappend reach(out_other) [expr {-$y}]

    # dummies: the lower row and the left column, each plate tied to its own top and to the ring
    set ring_y [expr {$array_bottom - $ring_inner - $ring_width / 2.0}]
    set ring_x [expr {$array_left - $ring_inner - $ring_width / 2.0}]
    for {set column -1} {$column <= 12} {incr column} {
        set x [column_x $column]
        set y $row_y(dummy)
        place $cell(unit) 0 [expr {$x + $unit_offset}] $y
        set tie [expr {$y - $half - 0.6}]
        rect metal4 [expr {$x - 0.3}] [expr {$y - 5.0}] [expr {$x + 0.3}] [expr {$tie - 0.25}]
        via3 $x $tie
        rect metal3 [expr {$x - 0.3}] [expr {$ring_y - 0.3}] [expr {$x + 0.3}] [expr {$y - 5.5}]
    }
    foreach y [list $row_y(0) $row_y(1) [expr {-$row_y(1)}] [expr {-$row_y(0)}]] {
        set x [column_x -1]
        place $cell(unit) 0 [expr {$x + $unit_offset}] $y
        set tie [expr {$x - $half - 0.6}]
        rect metal4 [expr {$x - 5.0}] [expr {$y - 0.3}] [expr {$tie - 0.25}] [expr {$y + 0.3}]
        via3 $tie $y
        rect metal3 [expr {$ring_x - 0.3}] [expr {$y - 0.3}] [expr {$x - 5.5}] [expr {$y + 0.3}]
    }
    set ring_outer [expr {$ring_x - $ring_width / 2.0}]
    set ring_bottom [expr {$ring_y - $ring_width / 2.0}]
    rect metal3 $ring_outer $ring_bottom [expr {-$ring_outer}] [expr {$ring_bottom + $ring_width}]
    rect metal3 $ring_outer $ring_bottom [expr {$ring_outer + $ring_width}] [expr {-$ring_bottom}]

    # ring to vss under the middle of the array
    if {$turn > 0} {
        rect metal3 -0.3 [expr {$run_y(vss) - 0.23}] 0.3 $ring_bottom
        via2 0 $run_y(vss)
    }

    # switches
    foreach entry $switches {
        lassign $entry name kind y gate north south
        lassign $outline($kind) gate_west body_west body_low body_high strip_east strip_inner strip_outer bulk
        place $cell($kind) 90 $switch_x $y
        set pad_x [expr {$switch_x + 3.2}]
        foreach net [list $north $south] sign {1 -1} {
            set inner [expr {$y + $sign * $strip_inner}]
            set outer [expr {$y + $sign * $strip_outer}]
            rect metal1 [expr {$switch_x + $strip_east - 0.1}] $inner [expr {$pad_x + 0.16}] $outer
            set stub [expr {$y + $sign * 0.44}]
            via1 $pad_x $stub
            rect metal2 [expr {$pad_x - 0.16}] [expr {$stub - 0.16}] [expr {$riser_x($net) + 0.185}] [expr {$stub + 0.16}]
            via2 $riser_x($net) $stub
            lappend reach($net) $stub
        }
        rect metal1 [expr {$line_x($gate) - 0.16}] [expr {$y - 0.145}] [expr {$switch_x + $gate_west + 0.1}] [expr {$y + 0.145}]
        via1 $line_x($gate) $y
        lappend reach($gate) $y
        set body [expr {$y + ($body_low + $body_high) / 2.0}]
        rect metal1 [expr {$line_x($bulk) - 0.16}] [expr {$y + $body_low}] [expr {$switch_x + $body_west + 0.1}] [expr {$y + $body_high}]
        via1 $line_x($bulk) $body
        lappend reach($bulk) $body
    }

    # Shared lines and risers reach down to their runs, which only the P side draws: the N side's
    # reach the same runs from above.
    foreach net $shared {
        lappend reach($net) [expr {$turn * $run_y($net)}]
    }

    # risers
    foreach net $risers {
        set low [tcl::mathfunc::min {*}$reach($net)]
        set high [tcl::mathfunc::max {*}$reach($net)]
        set x $riser_x($net)
        rect metal3 [expr {$x - 0.2}] [expr {$low - 0.25}] [expr {$x + 0.2}] [expr {$high + 0.25}]
    }

    # supply and clock lines, and the runs under the array
    foreach net $lines {
        set x $line_x($net)
        set low [tcl::mathfunc::min {*}$reach($net)]
        set high [tcl::mathfunc::max {*}$reach($net)]
        rect metal2 [expr {$x - 0.2}] [expr {$low - 0.2}] [expr {$x + 0.2}] [expr {$high + 0.2}]
    }
    if {$turn > 0} {
        foreach net $shared {
            set x $riser_x($net)
            set y $run_y($net)
            rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {-$x + 0.2}] [expr {$y + 0.2}]
            if {$net in {vcmi vcm}} {
                via2 $x $y
                via2 [expr {-$x}] $y
            }
        }
    }

    # port labels of this side
    foreach net {sum1 v1 sum2} {
        tag $net$own metal3 $riser_x($net) [tcl::mathfunc::min {*}$reach($net)]
    }
    tag out$other metal3 $riser_x(out_other) [tcl::mathfunc::min {*}$reach(out_other)]
    if {$turn > 0} {
        foreach net {vcmi vcm} {
            tag $net metal3 $riser_x($net) $run_y($net)
        }
        foreach net $lines {
            tag $net metal2 $line_x($net) $run_y($net)
        }
    }
}
set turn 1

# ports in the schematic's order
set index 1
foreach net {vdd vss sum1p sum1n v1p v1n sum2p sum2n outp outn vcm vcmi fa fb fab fbb fah fbh} {
    port $net make $index
    incr index
}

select top cell
file mkdir build/layout
gds write build/layout/biquad_network.gds
lassign [box values] left bottom right top
puts "biquad_network: [format %.2f [expr {($right - $left) / 200.0}]] um x [format %.2f [expr {($top - $bottom) / 200.0}]] um"
quit -noprompt
