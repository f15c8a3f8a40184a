# shbuf_network layout: the four hold capacitors in a 4 x 4 array with a dummy ring, each side's
# switches in a row beyond its half of the array, and the clock lines beyond the switches
# Run from the project root: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/shbuf_network.tcl

set pitch_x 27.0
set pitch_y 23.6

# The n side is the p side turned by half a turn about the array's centre, so both sides
# get the same wires. Every drawing proc maps through turn.
set turn 1

proc grid {v} { return [format %.3f [expr {round($v * 200.0) / 200.0}]] }

proc corners {x1 y1 x2 y2} {
    global turn
    if {$turn < 0} { return [list [expr {-$x2}] [expr {-$y2}] [expr {-$x1}] [expr {-$y1}]] }
    return [list $x1 $y1 $x2 $y2]
}

proc rect {layer x1 y1 x2 y2} {
    lassign [corners $x1 $y1 $x2 $y2] x1 y1 x2 y2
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

proc port_label {net x1 y1 x2 y2} {
    lassign [corners $x1 $y1 $x2 $y2] x1 y1 x2 y2
    box [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    label $net c metal2
}

# one cell for each set of generator parameters, placed with its origin on x y
proc place {generator parameters orient x y} {
    global generated turn
    set key "$generator $parameters"
    if {![info exists generated($key)]} {
        box 0 0 0 0
        magic::gencell sky130::$generator made {*}$parameters
        set generated($key) [instance list celldef made]
        select cell made
        delete
    }
    if {$turn < 0} {
        set x [expr {-$x}]
        set y [expr {-$y}]
        set orient [dict get {0 180 h v} $orient]
    }
    box 0 0 0 0
    getcell $generated($key) $orient child 0 0 parent [expr {round($x * 200)}] [expr {round($y * 200)}]
    select clear
}

load shbuf_network
snap internal

# half sizes of the unit's bottom plate (metal3) and top plate (metal4)
set plate_x 11.93
set plate_y 11.2
set top_y 10.805
set unit_parameters {w 22 l 22}

# Columns sit -1.5 to 1.5 pitches from the centre. Every second column is mirrored, so that both
# active top plates face the middle gap and their bottom-plate strips face the outer gaps.
set column_x [list [expr {-1.5 * $pitch_x}] [expr {-0.5 * $pitch_x}] [expr {0.5 * $pitch_x}] [expr {1.5 * $pitch_x}]]
set column_orient {0 h 0 h}
set array_top [expr {1.5 * $pitch_y + $plate_y}]
set array_right [expr {1.5 * $pitch_x + $plate_x}]

# channel levels from the array up, with vdd between the input and output tracks and the
# summing-node tracks nearest the switches
set level_pitch 0.7
set level_names {vss out vdd in bottom vcmi sum top}
set y [expr {$array_top + 0.9}]
foreach name $level_names {
    set level($name) $y
    set y [expr {$y + $level_pitch}]
}
set row_base [expr {$level(top) + 0.8}]

# Clock lines beyond the switches, the tallest of which is 13.5 um. Every clock line runs between
# two vss shields, because an edge on one line would otherwise couple about 40 % of its own
# capacitance into its neighbour.
set clocks {q0 q1 q2 q3 q0h q1h q2h q3h q0b q1b q2b q3b}
set bus_pitch 0.5
set shields {}
set y [expr {$row_base + 14.5}]
foreach net $clocks {
    lappend shields $y
    set bus($net) [expr {$y + $bus_pitch}]
    set y [expr {$y + 2 * $bus_pitch}]
}
lappend shields $y
set bus_top $y

# risers joining the two sides' lines, outside the dummy columns and clear of their plates, with
# a vss shield between clock risers and a vss strap at each end that ties the shields together
set riser_pitch 0.8
set riser_space 1.5
set slots(left) {q0 shield q1 shield q2 shield q3 shield q0h shield q1h shield q2h strap}
set slots(right) {vcmi vdd q3h shield q0b shield q1b shield q2b shield q3b strap}
set risers {}
foreach end {left right} sign {-1 1} {
    set x [expr {$sign * ($array_right + $riser_space)}]
    foreach net $slots($end) {
        lappend risers [list $net $x]
        set riser_x($net) $x
        set x [expr {$x + $sign * $riser_pitch}]
    }
}
set track_end [expr {$array_right + $riser_space + ([llength $slots(left)] - 1) * $riser_pitch + 0.4}]

# Switches of the p side, left to right: name, model, width, length, gate, left strip, right strip
# and x. The bottom-plate groups sit above the gaps that carry the bottom plates, mirrored about
# the middle, and the summing-node switches sit above the middle gap that carries the top plates.
set switches {
    {s1spp pfet_01v8_lvt 4 0.35 q0b in h1_in -35.2}
    {s1app pfet_01v8_lvt 12 0.35 q1b h1_in out -32.4}
    {s1cpp pfet_01v8_lvt 12 0.35 q2b out h1_in -29.6}
    {s1cnp nfet_01v8_lvt 12 0.15 q2h h1_in out -26.2}
    {s1anp nfet_01v8_lvt 12 0.15 q1h out h1_in -23.6}
    {s1snp nfet_01v8_lvt 4 0.15 q0h h1_in in -21.0}
    {s1bp nfet_01v8 1.5 0.15 q0 vcmi h1_sum -6.5}
    {s1dp nfet_01v8 1.5 0.15 q1 h1_sum sum -3.9}
    {s1ep nfet_01v8 1.5 0.15 q2 h1_sum sum -1.3}
    {s2ep nfet_01v8 1.5 0.15 q0 sum h2_sum 1.3}
    {s2dp nfet_01v8 1.5 0.15 q3 sum h2_sum 3.9}
    {s2bp nfet_01v8 1.5 0.15 q2 h2_sum vcmi 6.5}
    {s2snp nfet_01v8_lvt 4 0.15 q2h in h2_in 21.0}
    {s2anp nfet_01v8_lvt 12 0.15 q3h h2_in out 23.6}
    {s2cnp nfet_01v8_lvt 12 0.15 q0h out h2_in 26.2}
    {s2cpp pfet_01v8_lvt 12 0.35 q0b h2_in out 29.6}
    {s2app pfet_01v8_lvt 12 0.35 q3b out h2_in 32.4}
    {s2spp pfet_01v8_lvt 4 0.35 q2b h2_in in 35.2}
}

# the level of each strip net
array set net_level {in in out out h1_in bottom h2_in bottom vcmi vcmi sum sum h1_sum top h2_sum top vss vss vdd vdd}

# taps(net): x of every via on the net's channel track, for the side being drawn
proc note_tap {net x} {
    global taps
    lappend taps($net) $x
}

# one switch on the row base, with its strips down to their tracks, its ring to its supply and
# its gate up to its clock line
proc transistor {model width length gate left right x} {
    global row_base level net_level bus turn gate_taps
    if {[string match pfet* $model]} {
        set offset 0.18; set ring 0.74; set contact 0.205; set bulk -0.89; set inner 0.205; set outer 0.435; set supply vdd
    } else {
        set offset 0.155; set ring 0.715; set contact 0.16; set bulk -0.79; set inner 0.105; set outer 0.335; set supply vss
    }
    set cy [expr {$row_base + $width / 2.0 + $ring}]
    place sky130_fd_pr__$model [list w $width l $length nf 1 topc 1 botc 0 viagl 100] 0 $x $cy
    set bottom [expr {$cy - $width / 2.0 - $offset}]

    foreach net [list $left $right] sign {-1 1} {
        set x1 [expr {$x + $sign * $inner}]
        set x2 [expr {$x + $sign * $outer}]
        set xc [expr {($x1 + $x2) / 2.0}]
        set y $level($net_level($net))
        rect metal1 [expr {min($x1, $x2)}] [expr {$y - 0.16}] [expr {max($x1, $x2)}] $bottom
        via1 $xc $y
        note_tap $net $xc
    }

    set xb [expr {$x + $bulk}]
    rect metal1 [expr {$xb - 0.115}] [expr {$level($supply) - 0.16}] [expr {$xb + 0.115}] $cy
    via1 $xb $level($supply)
    note_tap $supply $xb

    set top [expr {$cy + $width / 2.0 - $offset + $contact}]
    rect metal1 [expr {$x - 0.13}] [expr {$top + 0.05}] [expr {$x + 0.13}] [expr {$bus($gate) + 0.16}]
    via1 $x $bus($gate)
    lappend gate_taps($turn,$gate) [expr {$turn * $x}]
}

# one half of the block, turned for the n side
proc half {side} {
    global turn taps switches net_level level row_base bus clocks shields track_end
    global column_x column_orient pitch_x pitch_y plate_x plate_y top_y unit_parameters array_top
    set turn [expr {$side == "p" ? 1 : -1}]
    array unset taps

    # capacitor rows, the active row next to the middle and the dummy row beyond it
    foreach row {0.5 1.5} {
        set y [expr {$row * $pitch_y}]
        foreach x $column_x orient $column_orient {
            place sky130_fd_pr__cap_mim_m3_1 $unit_parameters $orient $x $y
            if {$row == 0.5 && abs($x) < $pitch_x} continue
            # dummy top plate tied to its own bottom plate through the bottom plate's metal4 strip
            if {$orient == "0"} {
                rect metal4 [expr {$x + 10.0}] [expr {$y - $top_y}] [expr {$x + 11.5}] [expr {$y + $top_y}]
            } else {
                rect metal4 [expr {$x - 11.5}] [expr {$y - $top_y}] [expr {$x - 10.0}] [expr {$y + $top_y}]
            }
        }
    }

    # The outer dummy columns' plates are joined across the row gaps over their whole width,
    # because an edge of metal3 in the gap would sit too close to the capm of both units. The
    # outer dummy row is tied to the vss track.
    foreach x [list [lindex $column_x 0] [lindex $column_x 3]] {
        rect metal3 [expr {$x - $plate_x}] [expr {0.5 * $pitch_y + $plate_y - 0.1}] [expr {$x + $plate_x}] [expr {1.5 * $pitch_y - $plate_y + 0.1}]
    }
    set x [lindex $column_x 0]
    rect metal3 [expr {$x - $plate_x}] [expr {-0.5 * $pitch_y + $plate_y - 0.1}] [expr {$x + $plate_x}] [expr {0.5 * $pitch_y - $plate_y + 0.1}]
    foreach x $column_x {
        rect metal3 [expr {$x - 0.3}] [expr {$array_top - 0.1}] [expr {$x + 0.3}] $level(vss)
        via2 $x $level(vss)
        note_tap vss $x
    }

    # active pair, top plates up the middle gap on metal4 and bottom plates up the outer gaps on metal3
    set y [expr {0.5 * $pitch_y}]
    set tab_low [expr {$y + 5.5}]
    foreach pair {1 2} sign {-1 1} {
        set x [expr {$sign * 0.5 * $pitch_x}]
        set wire [expr {$sign * 0.6}]
        rect metal4 [expr {min($wire - 0.3, $x - $sign * 11.0)}] $tab_low [expr {max($wire + 0.3, $x - $sign * 11.0)}] [expr {$y + $top_y}]
        rect metal4 [expr {$wire - 0.3}] $tab_low [expr {$wire + 0.3}] [expr {$level(top) - 0.3}]
        via3 $wire [expr {$level(top) - 0.55}]
        rect metal3 [expr {$wire - 0.23}] [expr {$level(top) - 0.55}] [expr {$wire + 0.23}] $level(top)
        via2 $wire $level(top)
        note_tap h${pair}_sum $wire

        set gap [expr {$sign * $pitch_x}]
        set edge [expr {$x + $sign * ($plate_x - 0.4)}]
        rect metal3 [expr {min($gap - $sign * 0.3, $edge)}] $tab_low [expr {max($gap - $sign * 0.3, $edge)}] [expr {$y + $plate_y}]
        rect metal3 [expr {$gap - 0.3}] $tab_low [expr {$gap + 0.3}] $level(bottom)
        via2 $gap $level(bottom)
        note_tap h${pair}_in $gap
    }

    # switches
    foreach entry $switches {
        lassign $entry name model width length gate left right x
        transistor $model $width $length $gate $left $right $x
    }

    # one n-well over each group of pfets
    foreach sign {-1 1} {
        rect nwell [expr {min($sign * 28.1, $sign * 36.7)}] [expr {$row_base - 0.18}] [expr {max($sign * 28.1, $sign * 36.7)}] [expr {$row_base + 13.66}]
    }

    # channel tracks, with the supplies and vcmi across the whole width to the risers
    foreach net [array names taps] {
        set y $level($net_level($net))
        if {$net in {vss vdd vcmi}} {
            set low [expr {-$track_end}]
            set high $track_end
        } else {
            set low [expr {[tcl::mathfunc::min {*}$taps($net)] - 0.15}]
            set high [expr {[tcl::mathfunc::max {*}$taps($net)] + 0.15}]
        }
        rect metal2 $low [expr {$y - 0.15}] $high [expr {$y + 0.15}]
    }

    # shields between the clock lines
    foreach y $shields {
        rect metal2 [expr {-$track_end}] [expr {$y - 0.13}] $track_end [expr {$y + 0.13}]
    }

    # the side's own ports and inner nets, on its tracks
    set x [tcl::mathfunc::min {*}$taps(in)]
    port_label in$side [expr {$x - 0.15}] [expr {$level(in) - 0.15}] [expr {$x + 0.35}] [expr {$level(in) + 0.15}]
    set x [tcl::mathfunc::min {*}$taps(out)]
    port_label out$side [expr {$x - 0.15}] [expr {$level(out) - 0.15}] [expr {$x + 0.35}] [expr {$level(out) + 0.15}]
    foreach pair {1 2} sign {-1 1} {
        port_label h${pair}_in_$side [expr {$sign * $pitch_x - 0.15}] [expr {$level(bottom) - 0.15}] [expr {$sign * $pitch_x + 0.15}] [expr {$level(bottom) + 0.15}]
        port_label h${pair}_sum_$side [expr {$sign * 0.6 - 0.15}] [expr {$level(top) - 0.15}] [expr {$sign * 0.6 + 0.15}] [expr {$level(top) + 0.15}]
    }
    port_label sum$side -0.25 [expr {$level(sum) - 0.15}] 0.25 [expr {$level(sum) + 0.15}]
}

half p
half n

# risers and clock lines, drawn once for both sides
set turn 1
foreach riser $risers {
    lassign $riser net x
    if {$net in {shield strap}} {
        set y $bus_top
    } elseif {$net in {vcmi vdd}} {
        set y $level($net)
    } else {
        set y $bus($net)
    }
    rect metal3 [expr {$x - 0.15}] [expr {-$y}] [expr {$x + 0.15}] $y
    via2 $x $y
    via2 $x [expr {-$y}]
    if {$net == "strap"} {
        foreach y [concat $shields $level(vss)] {
            via2 $x $y
            via2 $x [expr {-$y}]
        }
    }
}

# each clock line runs from its riser to its farthest gate on that side
foreach net $clocks {
    foreach side {1 -1} {
        set xs [concat $gate_taps($side,$net) $riser_x($net)]
        set y [expr {$side * $bus($net)}]
        rect metal2 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$y - 0.13}] [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$y + 0.13}]
    }
    set x $riser_x($net)
    port_label $net [expr {$x - 0.25}] [expr {$bus($net) - 0.13}] [expr {$x + 0.25}] [expr {$bus($net) + 0.13}]
}

# shared ports at the left end of their lines
foreach net {vss vdd vcmi} {
    port_label $net [expr {-$track_end}] [expr {$level($net) - 0.15}] [expr {-$track_end + 0.5}] [expr {$level($net) + 0.15}]
}

# ports in the schematic's order
set index 1
foreach net {vdd vss inp inn sump sumn outp outn vcmi q0 q1 q2 q3 q0b q1b q2b q3b q0h q1h q2h q3h} {
    port $net make $index
    incr index
}

select top cell
set width [expr {2.0 * $track_end}]
set height [expr {2.0 * ($bus_top + 0.23)}]
file mkdir build/layout
gds write build/layout/shbuf_network.gds
puts "shbuf_network: [format %.1f $width] x [format %.1f $height] um"
quit -noprompt
