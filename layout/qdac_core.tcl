# qdac_core layout: one row of 23 unit capacitors with a dummy ring, switches below the ring
# Run from the project root: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/qdac_core.tcl

set pitch 27.0
set lane_length 93.0

proc grid {v} { return [format %.3f [expr {round($v * 200.0) / 200.0}]] }

proc rect {layer x1 y1 x2 y2} {
    box [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

# a square cut of the given size centred on x y
proc cut {layer size x y} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc place {cell orient x y} {
    box 0 0 0 0
    getcell $cell $orient child 0 0 parent [expr {round($x * 200)}] [expr {round($y * 200)}]
}

load qdac_core
snap internal

# kit devices, drawn once each
box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 unit w 22 l 22
magic::gencell sky130::sky130_fd_pr__nfet_01v8_lvt npre w 0.42 l 0.15 nf 1 topc 0 viagt 100
magic::gencell sky130::sky130_fd_pr__pfet_01v8_lvt ppre w 1 l 0.35 nf 1 topc 0 viagt 100
magic::gencell sky130::sky130_fd_pr__nfet_01v8_lvt nshare w 1 l 0.15 nf 1 topc 0 viagl 100
magic::gencell sky130::sky130_fd_pr__pfet_01v8_lvt pshare w 2 l 0.35 nf 1 topc 0 viagr 100
foreach name {unit npre ppre nshare pshare} {
    set cell($name) [instance list celldef $name]
    select cell $name
    delete
}

# The share pair's source and drain straps face each other across the gate and couple one node
# into the next, so they keep only their top contacts. That takes 0.17 fF off each pair.
foreach {name bottom top} {nshare -0.345 0.2 pshare -0.82 0.77} {
    load $cell($name)
    box -0.5um ${bottom}um 0.5um ${top}um
    erase metal1
    erase mcon
}
load qdac_core

# sites -11 to 11 of the active row, from the reset capacitor to bit 9; the output switches sit at -12 and 12
set chain(p) {11 10 7 4 3 1 -2 -5 -8 -11 -10}
set chain(n) {-9 -7 -6 -4 -3 -1 2 5 6 8 9}
set output(p) -12
set output(n) 12
set nodes {r 0 1 2 3 4 5 6 7 8 9}

# vertical plan (um)
set lane_top -41.0
set lane_pitch 0.6
set column_bottom -40.0
set row_end [expr {12 * $pitch + 13.5}]

# capacitor rows; every dummy plate is tied to its own bottom plate
for {set row -1} {$row <= 1} {incr row} {
    for {set site -12} {$site <= 12} {incr site} {
        set x [expr {$site * $pitch}]
        set y [expr {$row * $pitch}]
        place $cell(unit) 0 $x $y
        set active [expr {$row == 0 && $site != 0 && abs($site) != 12}]
        if {!$active} {
            rect metal4 [expr {$x + 10.0}] [expr {$y - 10.805}] [expr {$x + 11.5}] [expr {$y + 10.805}]
        }
    }
}
rect metal3 [expr {-$row_end - 1.8}] -38.2 [expr {$row_end + 1.8}] 38.2

# bit tiles
set tile_list {}
foreach side {p n} {
    foreach node $nodes site $chain($side) {
        lappend tile_list [list $side $node $site]
    }
    lappend tile_list [list $side out $output($side)]
}

# share lanes: every node's lane is exactly lane_length long, and a lane
# never shares its track with another lane closer than 1 um
set lanes {}
foreach side {p n} {
    set sites [concat $chain($side) $output($side)]
    for {set index 0} {$index < 11} {incr index} {
        set from [expr {[lindex $sites $index] * $pitch - 13.3}]
        set to [expr {[lindex $sites [expr {$index + 1}]] * $pitch - 1.3}]
        if {$to > $from} {
            set low $from
            if {$from + $lane_length > $row_end - 1.0} { set low [expr {$to - $lane_length}] }
        } else {
            set low [expr {$from - $lane_length}]
            if {$low < -$row_end + 1.0} { set low $to }
        }
        lappend lanes [list $low $from $to $side[lindex $nodes $index]]
    }
}
set track_end {}
set lane_track {}
foreach lane [lsort -real -index 0 $lanes] {
    set low [lindex $lane 0]
    set track -1
    for {set t 0} {$t < [llength $track_end]} {incr t} {
        if {[lindex $track_end $t] + 1.0 < $low} { set track $t; break }
    }
    if {$track < 0} {
        set track [llength $track_end]
        lappend track_end 0
    }
    lset track_end $track [expr {$low + $lane_length}]
    lappend lane_track [concat $lane $track]
}
set lane_count [llength $track_end]
set lane_bottom [expr {$lane_top - 2 * $lane_count * $lane_pitch}]

set strip [expr {$lane_bottom - 3.17}]
set rail [expr {$strip + 2.36}]
set join [expr {$strip + 0.78}]
set drop [expr {$strip - 2.2}]
set bus_top [expr {$drop - 0.7}]
set bus_space 0.25
set wide_space 1.2

# bus tracks from the strip down, each control line between vss shields so that an edge on one
# line couples into vss and not into the next line; the supplies and references are wide
set tracks {{vss 0.26} {vdd 1.0} {vss 0.26} {refp 1.0} {vss 0.26} {refn 1.0} {vss 0.26}}
set control_nets {q0h q1h q2h q3h q0b q1b q2b q3b}
foreach group {hi hib lo lob} {
    for {set bit 0} {$bit < 10} {incr bit} { lappend control_nets $group$bit }
}
lappend control_nets rst rstb
foreach net $control_nets {
    lappend tracks [list $net 0.26] {vss 0.26}
}

# rstb rises through the series pfets of qdac_drv's nor gate into rst's inverter and must be off
# before the next share gate opens, so rst and rstb keep wide gaps to their shields
set roomy {rst rstb}

set edge $bus_top
set shields {}
set previous vss
foreach track $tracks {
    lassign $track net width
    if {$net in $roomy || $previous in $roomy} {
        set edge [expr {$edge - $wide_space + $bus_space}]
    }
    set y [expr {$edge - $width / 2.0}]
    if {$net == "vss"} {
        lappend shields $y
        if {![info exists bus(vss)]} { set bus(vss) $y }
    } else {
        set bus($net) $y
        set bus_width($net) $width
    }
    set edge [expr {$edge - $width - $bus_space}]
    set previous $net
}

# shields between lanes, joined to vss at both ends of the row
for {set t 0} {$t <= 2 * $lane_count} {incr t 2} {
    set y [expr {$lane_top - $t * $lane_pitch}]
    rect metal2 [expr {-$row_end - 1.8}] [expr {$y - 0.15}] [expr {$row_end + 1.8}] [expr {$y + 0.15}]
}
foreach end {-1 1} {
    set x [expr {$end * ($row_end + 1.4)}]
    rect metal3 [expr {$x - 0.4}] [expr {$lane_top - 0.2}] [expr {$x + 0.4}] -38.0
    cut via2 0.28 $x $lane_top
    rect metal2 [expr {$x - 0.4}] [expr {$bus(vss) - 0.2}] [expr {$x + 0.4}] [expr {$lane_top + 0.15}]
    cut via1 0.26 $x $bus(vss)
}

# lanes
foreach lane $lane_track {
    lassign $lane low from to name track
    set y [expr {$lane_top - (2 * $track + 1) * $lane_pitch}]
    rect metal2 [expr {$low - 0.2}] [expr {$y - 0.15}] [expr {$low + $lane_length + 0.2}] [expr {$y + 0.15}]
    cut via2 0.28 $from $y
    cut via2 0.28 $to $y
}

proc drop_to {net x} {
    global drop bus taps
    lappend taps($net) $x
    cut via1 0.26 $x $drop
    rect metal1 [expr {$x - 0.16}] [expr {$drop - 0.16}] [expr {$x + 0.16}] [expr {$drop + 0.16}]
    rect metal2 [expr {$x - 0.13}] [expr {$bus($net) - 0.16}] [expr {$x + 0.13}] [expr {$drop + 0.16}]
    cut via1 0.26 $x $bus($net)
}

proc to_rail {x1 x2 from} {
    global rail
    rect metal1 $x1 $from $x2 [expr {$rail + 0.16}]
    set x [expr {($x1 + $x2) / 2.0}]
    rect metal1 [expr {$x - 0.16}] [expr {$rail - 0.16}] [expr {$x + 0.16}] [expr {$rail + 0.16}]
    cut via1 0.26 $x $rail
}

# precharge switch turned so that its drain faces the rail and its gate points left
proc precharge {kind x gate source well} {
    global cell strip drop
    place $cell($kind) 90 $x $strip
    if {$kind == "npre"} {
        set pad_left 0.445; set pad_inner 0.215; set pad_low -0.055; set pad_high 0.365
        set diff_inner 0.105; set bar_left 0.725; set bar_right 0.955; set bar_half 0.765; set reach 1.3
    } else {
        set pad_left 0.755; set pad_inner 0.525; set pad_low -0.32; set pad_high 0.68
        set diff_inner 0.205; set bar_left 1.04; set bar_right 1.27; set bar_half 0.865; set reach 1.45
    }
    rect metal1 [expr {$x - $reach - 0.13}] [expr {$strip - 0.13}] [expr {$x - $pad_inner}] [expr {$strip + 0.13}]
    rect metal1 [expr {$x - $reach - 0.13}] $drop [expr {$x - $reach + 0.13}] [expr {$strip + 0.13}]
    drop_to $gate [expr {$x - $reach}]
    rect metal1 [expr {$x + $pad_low}] $drop [expr {$x + $pad_high}] [expr {$strip - $diff_inner}]
    drop_to $source [expr {$x + ($pad_low + $pad_high) / 2.0}]
    rect metal1 [expr {$x + $bar_left}] $drop [expr {$x + $bar_right}] [expr {$strip - $bar_half}]
    drop_to $well [expr {$x + ($bar_left + $bar_right) / 2.0}]
    to_rail [expr {$x + $pad_low}] [expr {$x + $pad_high}] [expr {$strip + $diff_inner}]
}

# share pair: the nfet's left and the pfet's right diffusion are the tile's node,
# the inner two meet the arriving lane
proc share {x gaten gatep} {
    global cell strip drop join rail
    set xn [expr {$x - 3.0}]
    set xp [expr {$x + 0.5}]
    place $cell(nshare) 0 $xn $strip
    place $cell(pshare) 0 $xp $strip
    rect metal1 [expr {$xn - 0.13}] $drop [expr {$xn + 0.13}] [expr {$strip - 0.505}]
    drop_to $gaten $xn
    rect metal1 [expr {$xn - 0.905}] $drop [expr {$xn - 0.675}] [expr {$strip - 1.105}]
    drop_to vss [expr {$xn - 0.79}]
    rect metal1 [expr {$xp - 0.13}] $drop [expr {$xp + 0.13}] [expr {$strip - 1.025}]
    drop_to $gatep $xp
    rect metal1 [expr {$xp + 0.775}] $drop [expr {$xp + 1.005}] [expr {$strip - 1.63}]
    drop_to vdd [expr {$xp + 0.89}]
    to_rail [expr {$xn - 0.335}] [expr {$xn - 0.105}] [expr {$strip + 0.655}]
    to_rail [expr {$xp + 0.205}] [expr {$xp + 0.435}] [expr {$strip + 1.18}]
    rect metal1 [expr {$xn + 0.105}] [expr {$join - 0.15}] [expr {$xp - 0.205}] [expr {$join + 0.15}]
    set xa [expr {$x - 1.3}]
    cut via1 0.26 $xa $join
    rect metal2 [expr {$xa - 0.185}] [expr {$join - 0.17}] [expr {$xa + 0.185}] [expr {$join + 0.17}]
    cut via2 0.28 $xa $join
    nwell_over [expr {$xp - 1.155}] [expr {$x + 8.92}]
}

proc nwell_over {x1 x2} {
    global strip
    rect nwell $x1 [expr {$strip - 1.92}] $x2 [expr {$strip + 1.92}]
}

foreach tile $tile_list {
    lassign $tile side node site
    set x [expr {$site * $pitch}]
    set other [expr {$side == "p" ? "n" : "p"}]

    # rail and arriving lane, alike in every tile
    rect metal2 [expr {$x - 13.6}] [expr {$rail - 0.16}] [expr {$x + 8.3}] [expr {$rail + 0.16}]
    rect metal3 [expr {$x - 1.53}] [expr {$join - 0.2}] [expr {$x - 1.07}] [expr {$lane_top + 0.2}]

    if {$node == "out"} {
        share $x q1h q1b
        box [grid [expr {$x + 4.0}]]um [grid [expr {$rail - 0.16}]]um [grid [expr {$x + 4.5}]]um [grid [expr {$rail + 0.16}]]um
        label out$side c metal2
        continue
    }

    # top plate: a tab at the plate's lower left corner, down between the dummies to the rail
    set xc [expr {$x - 13.3}]
    rect metal4 [expr {$x - 13.8}] -10.805 [expr {$x - 11.0}] -9.805
    rect metal4 [expr {$xc - 0.5}] [expr {$column_bottom - 0.21}] [expr {$xc + 0.5}] -9.805
    cut via3 0.32 $xc $column_bottom
    rect metal3 [expr {$xc - 0.23}] [expr {$rail - 0.2}] [expr {$xc + 0.23}] [expr {$column_bottom + 0.25}]
    cut via2 0.28 $xc $rail

    if {$node == "r"} {
        precharge npre [expr {$x - 9.5}] rst refn vss
        precharge npre [expr {$x - 6.5}] vss [expr {$side == "p" ? "refp" : "refn"}] vss
        precharge ppre [expr {$x + 4.0}] vdd [expr {$side == "p" ? "refp" : "refn"}] vdd
        precharge ppre [expr {$x + 7.5}] rstb refn vdd
        share $x vss vdd
        # the dummy share gate takes refn where the other tiles take the previous node
        set xa [expr {$x - 1.3}]
        rect metal3 [expr {$xa - 0.23}] [expr {$bus(refn) - 0.2}] [expr {$xa + 0.23}] $join
        cut via2 0.28 $xa $bus(refn)
        rect metal2 [expr {$xa - 0.185}] [expr {$bus(refn) - 0.17}] [expr {$xa + 0.185}] [expr {$bus(refn) + 0.17}]
        cut via1 0.26 $xa $bus(refn)
        continue
    }

    set high [expr {$side == "p" ? "refp" : "refn"}]
    set low [expr {$side == "p" ? "refn" : "refp"}]
    set phase [expr {($node + 3) % 4}]
    precharge npre [expr {$x - 9.5}] hi$node $high vss
    precharge npre [expr {$x - 6.5}] lo$node $low vss
    precharge ppre [expr {$x + 4.0}] lob$node $low vdd
    precharge ppre [expr {$x + 7.5}] hib$node $high vdd
    share $x q${phase}h q${phase}b
}

# supplies and references run the whole row and are labelled at the left end
set bus_left [expr {-$row_end - 3.5}]
set bus_right [expr {$row_end + 3.5}]
foreach net {vdd refp refn} {
    set y $bus($net)
    set half [expr {$bus_width($net) / 2.0}]
    rect metal1 $bus_left [expr {$y - $half}] $bus_right [expr {$y + $half}]
    box [grid $bus_left]um [grid [expr {$y - $half}]]um [grid [expr {$bus_left + 0.5}]]um [grid [expr {$y + $half}]]um
    label $net c metal1
}

# shields, tied together at both ends and in the gap beside every site
foreach y $shields {
    rect metal1 $bus_left [expr {$y - 0.13}] $bus_right [expr {$y + 0.13}]
}
box [grid $bus_left]um [grid [expr {$bus(vss) - 0.13}]]um [grid [expr {$bus_left + 0.5}]]um [grid [expr {$bus(vss) + 0.13}]]um
label vss c metal1
set straps [list [expr {-$row_end - 1.4}] [expr {$row_end + 1.4}]]
for {set site -12} {$site < 12} {incr site} {
    lappend straps [expr {$site * $pitch + 12.5}]
}
foreach x $straps {
    rect metal2 [expr {$x - 0.2}] [expr {[lindex $shields end] - 0.2}] [expr {$x + 0.2}] [expr {$bus(vss) + 0.2}]
    foreach y $shields {
        cut via1 0.26 $x $y
    }
}

# a control line runs from the nearer end of the row, where it is labelled, to its farthest tap
foreach net $control_nets {
    set y $bus($net)
    set low [tcl::mathfunc::min {*}$taps($net)]
    set high [tcl::mathfunc::max {*}$taps($net)]
    if {$bus_right - $low < $high - $bus_left} {
        set x1 [expr {$low - 0.3}]
        set x2 $bus_right
        set tag [expr {$bus_right - 0.5}]
    } else {
        set x1 $bus_left
        set x2 [expr {$high + 0.3}]
        set tag $x1
    }
    rect metal1 $x1 [expr {$y - 0.13}] $x2 [expr {$y + 0.13}]
    box [grid $tag]um [grid [expr {$y - 0.13}]]um [grid [expr {$tag + 0.5}]]um [grid [expr {$y + 0.13}]]um
    label $net c metal1
}

# ports in the schematic's order
set index 1
foreach net {vdd vss refp refn outp outn q0b q1b q2b q3b q0h q1h q2h q3h rst rstb} {
    port $net make $index
    incr index
}
foreach group {hi hib lo lob} {
    for {set bit 0} {$bit < 10} {incr bit} {
        port $group$bit make $index
        incr index
    }
}

select top cell
file mkdir build/layout
gds write build/layout/qdac_core.gds
puts "qdac_core: [llength $tile_list] tiles, $lane_count lane tracks"
quit -noprompt
