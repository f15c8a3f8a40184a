# ota layout: an NMOS row and a PMOS row of kit devices above a row of MIM capacitors, each row
# with its own channel of metal2 tracks, joined by metal3 risers at either side
# Run from the project root: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/ota.tcl

proc grid {v} { return [format %.3f [expr {round($v * 200.0) / 200.0}]] }

proc rect {layer x1 y1 x2 y2} {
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

# one cell for each set of generator parameters, placed with its origin on x y
proc place {generator parameters x y} {
    global generated
    set key "$generator $parameters"
    if {![info exists generated($key)]} {
        box 0 0 0 0
        magic::gencell sky130::$generator made {*}$parameters
        set generated($key) [instance list celldef made]
        select cell made
        delete
    }
    box 0 0 0 0
    getcell $generated($key) 0 child 0 0 parent [expr {round($x * 200)}] [expr {round($y * 200)}]
    select clear
}

# a metal3 riser from y1 up to y2 at x
proc riser {x y1 y2} {
    rect metal3 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2
}

load ota
snap internal

# Devices, one diffusion each, drawn by the kit's generator: name, model, finger width, length,
# the gate net of every finger and the net of every strip between and beside the fingers.
# Matched pairs sit side by side and share a diffusion where they share a source: the loads and
# the input pair in common centroid, the four folding sinks mirrored about their centre. The input
# pair ends in the tail on both sides, so its end fingers are dummies wholly on the tail, which
# load neither drain and drop out of LVS as shorted devices.
set devices(nmos) {
    {sinks nfet_01v8 38 2 {vctrl ib ib vctrl} {vss fold1 vss fold2 vss}}
    {ncas1 nfet_01v8 48 1 {ncas} {outn fold1}}
    {ncas2 nfet_01v8 48 1 {ncas} {outp fold2}}
    {s3n nfet_01v8_lvt 1 0.15 {fb} {sl1 outp}}
    {s7n nfet_01v8_lvt 1 0.15 {fb} {sl2 outn}}
    {s4n nfet_01v8_lvt 1 0.15 {fb} {sr1 vctrl}}
    {s8n nfet_01v8_lvt 1 0.15 {fb} {sr2 vctrl}}
    {s1n nfet_01v8_lvt 1 0.15 {fa} {sl1 vcm}}
    {s5n nfet_01v8_lvt 1 0.15 {fa} {sl2 vcm}}
    {s2n nfet_01v8_lvt 1 0.15 {fa} {sr1 ib}}
    {s6n nfet_01v8_lvt 1 0.15 {fa} {sr2 ib}}
    {mb0 nfet_01v8 8 2 {ib} {ib vss}}
    {mb1 nfet_01v8 8 2 {ib} {pbias vss}}
    {mb5 nfet_01v8 8 2 {ib} {pcas vss}}
    {mb4 nfet_01v8 1.2 2 {ncas} {ncas vss}}
    {mk nfet_01v8 0.42 4 {vss} {vctrl ib}}
}
set devices(pair) {
    {inputs pfet_01v8_lvt 25 1 {tail inp inp inn inn inn inn inp inp tail} {tail tail fold1 tail fold2 tail fold2 tail fold1 tail tail}}
}
set devices(pmos) {
    {tail pfet_01v8 112 2 {pbias pbias pbias pbias} {tail vdd tail vdd tail}}
    {pcas1 pfet_01v8_lvt 63 1 {pcas pcas} {outn top1 outn}}
    {pcas2 pfet_01v8_lvt 63 1 {pcas pcas} {outp top2 outp}}
    {loads pfet_01v8 40 2 {pbias pbias pbias pbias} {top1 vdd top2 vdd top1}}
    {s3p pfet_01v8_lvt 2 0.35 {fbb} {sl1 outp}}
    {s7p pfet_01v8_lvt 2 0.35 {fbb} {sl2 outn}}
    {s1p pfet_01v8_lvt 2 0.35 {fab} {sl1 vcm}}
    {s5p pfet_01v8_lvt 2 0.35 {fab} {sl2 vcm}}
    {mb23 pfet_01v8 32 2 {pbias pbias} {pbias vdd ncas}}
    {mb6 pfet_01v8_lvt 3 1 {pcas} {pcas vdd}}
}
# capacitors: name, side, top plate, bottom plate; the compensation, sense and refresh pairs sit side by side
set capacitors {
    {cp 11 outp vss}
    {cn 11 outn vss}
    {cc1 10 vctrl outp}
    {cc2 10 vctrl outn}
    {cs1 7 sr1 sl1}
    {cs2 7 sr2 sl2}
}

# The refresh switches and the leak device hang from the top of their row, next to the channel,
# so that their stubs are short. Standing at the row's foot, each one's gate stub ran beside its
# plate's stub for up to 120 um, and the clocks coupled 4 to 10 fF into every refresh plate and
# into vctrl, which held the outputs' common mode 0.07 V above vcm in the settling bench at tt.
set lifted {s1n s2n s3n s4n s5n s6n s7n s8n mk s1p s3p s5p s7p}

# height of a device from its ring's foot to above its last gate bar, as the device procedure draws it
proc device_height {entry} {
    lassign $entry name model width length gates strips
    set tap_gap [expr {[string match pfet* $model] ? 0.92 : 0.87}]
    return [expr {0.59 + $width + $tap_gap + 0.45 + [llength [lsort -unique $gates]] * 0.6}]
}

# the foot of each device of a row: the row's base, or under the row's top for a lifted device
proc device_base {entries entry base} {
    global lifted
    if {[lindex $entry 0] ni $lifted} { return $base }
    set tallest 0.0
    foreach other $entries { set tallest [expr {max($tallest, [device_height $other])}] }
    return [expr {$base + $tallest - [device_height $entry]}]
}

set pitch_track 0.8
set pitch_stub 0.8
set gap 0.8

# stubs(channel): {x y net} metal3 stubs that end on the channel's track of net
array set stubs {a {} b {} c {}}

# a metal2 bar at y over the contacts at xs, out to a stub in the column; returns the next column
proc bar {net xs y column channel} {
    global stubs pitch_stub
    foreach x $xs { via1 $x $y }
    rect metal2 [expr {[lindex $xs 0] - 0.16}] [expr {$y - 0.16}] [expr {$column + 0.185}] [expr {$y + 0.16}]
    via2 $column $y
    lappend stubs($channel) [list $column $y $net]
    return [expr {$column + $pitch_stub}]
}

# one device with its ring bottom on base, its slot starting at left; returns the slot's right edge
proc device {entry left base channel bulk} {
    global stubs pitch_stub
    lassign $entry name model width length gates strips
    set fingers [llength $gates]
    set pitch [expr {$length + 0.29}]
    set half [expr {$fingers * $pitch / 2.0 + 0.145}]
    set pfet [string match pfet* $model]
    set offset [expr {$pfet ? 0.18 : 0.155}]
    set pad_gap [expr {$pfet ? 0.205 : 0.16}]
    set tap_gap [expr {$pfet ? 0.92 : 0.87}]

    # bulk tap reached from the left of the ring
    set bulk_x [expr {$left + 0.3}]
    set cx [expr {$bulk_x + 0.45 + 0.425 + $half}]
    set cy [expr {$base + 0.59 + $width / 2.0 + $offset}]
    place sky130_fd_pr__$model [list w $width l $length nf $fingers topc 1 botc 0 viagl 100] $cx $cy

    set bottom [expr {$cy - $width / 2.0 - $offset}]
    set top [expr {$bottom + $width}]
    set pad_low [expr {$top + $pad_gap}]
    set tap_top [expr {$top + $tap_gap}]
    set ring_x [expr {$cx - $half - 0.425}]
    set ring_top [expr {$pad_low + 0.23 + 0.37 - 0.1}]
    set y [expr {$ring_top - 0.25}]
    rect metal1 [expr {$bulk_x - 0.16}] [expr {$y - 0.16}] $ring_x [expr {$y + 0.16}]
    via1 $bulk_x $y
    via2 $bulk_x [expr {$y + 0.5}]
    rect metal2 [expr {$bulk_x - 0.16}] $y [expr {$bulk_x + 0.16}] [expr {$y + 0.5}]
    lappend stubs($channel) [list $bulk_x [expr {$y + 0.5}] $bulk]

    # column of stubs right of the ring for gates, and for the strips of a short device
    set column [expr {$cx + $half + 0.54 + 0.75}]
    set strip_x {}
    for {set k 0} {$k <= $fingers} {incr k} {
        lappend strip_x [expr {$cx - $half + 0.145 + $k * $pitch}]
    }
    if {$pitch >= $pitch_stub} {
        # every strip has its own stub
        foreach x $strip_x net $strips {
            set y [expr {$bottom + min(0.25, $width / 2.0)}]
            via1 $x $y
            rect metal2 [expr {$x - 0.16}] $y [expr {$x + 0.16}] [expr {$y + 0.5}]
            via2 $x [expr {$y + 0.5}]
            lappend stubs($channel) [list $x [expr {$y + 0.5}] $net]
        }
    } else {
        # each strip net on a bar of its own height
        set level 0
        foreach net [lsort -unique $strips] {
            set y [expr {$bottom + 0.2 + $level * 0.5}]
            set xs {}
            foreach x $strip_x strip $strips {
                if {$strip == $net} { lappend xs $x }
            }
            set column [bar $net $xs $y $column $channel]
            incr level
        }
        # a lifted switch's strips and its clock stub have a stub of the bulk between them
        global lifted
        if {$name in $lifted} {
            lappend stubs($channel) [list $column $bottom $bulk]
            set column [expr {$column + $pitch_stub}]
        }
    }

    # gate bars above the ring, one height for each gate net
    set level 0
    foreach net [lsort -unique $gates] {
        set y [expr {$tap_top + 0.45 + $level * 0.6}]
        set xs {}
        for {set k 0} {$k < $fingers} {incr k} {
            if {[lindex $gates $k] != $net} continue
            set x [expr {$cx - $half + 0.145 + ($k + 0.5) * $pitch}]
            rect metal1 [expr {$x - 0.16}] $pad_low [expr {$x + 0.16}] $y
            lappend xs $x
        }
        set column [bar $net $xs $y $column $channel]
        incr level
    }
    return [list [expr {$column - $pitch_stub + 0.5}] [expr {$tap_top + 0.45 + $level * 0.6}] [expr {$tap_top + 0.18}]]
}

# capacitor row, plates reached from above
set x 0.0
set cap_top 0.0
foreach entry $capacitors {
    lassign $entry name side top_net bottom_net
    set cx [expr {$x + $side / 2.0 + 0.93}]
    set cy [expr {$side / 2.0 + 0.2}]
    place sky130_fd_pr__cap_mim_m3_1 [list w $side l $side] $cx $cy
    set plate_top [expr {$cy + $side / 2.0 + 0.2}]
    # bottom plate up on metal3 from its right end, clear of the top plate's via
    set xb [expr {$cx + $side / 2.0 + 0.63}]
    lappend stubs(a) [list $xb $plate_top $bottom_net]
    # top plate up on metal4, down to metal3 above the capacitor
    set xt [expr {$cx - 0.73}]
    set y [expr {$plate_top + 1.7}]
    rect metal4 [expr {$xt - 0.3}] [expr {$cy + $side / 2.0 - 0.5}] [expr {$xt + 0.3}] [expr {$y + 0.25}]
    via3 $xt $y
    lappend stubs(a) [list $xt $y $top_net]
    set cap_top [expr {max($cap_top, $plate_top)}]
    set x [expr {$cx + $side / 2.0 + 0.93 + 2.0}]
}
set right $x

# channels and rows from the capacitors up
# Tracks run up each channel in this order, so that the clocks stay next to the devices, the input
# tracks run at the top beside vdd, away from the clocks and the outputs, and the two halves of the
# signal path lie mirrored about a vss track.
set track_order {fa fb fab fbb vcm ib sr1 sr2 pcas pbias ncas vctrl sl1 outp top2 fold2 vss fold1 top1 outn sl2 tail vdd inp inn}

proc channel_nets {channel} {
    global stubs track_order
    set nets {}
    foreach stub $stubs($channel) { lappend nets [lindex $stub 2] }
    foreach net $nets {
        if {$net ni $track_order} { error "net $net has no place in track_order" }
    }
    set ordered {}
    foreach net $track_order {
        if {$net in $nets} { lappend ordered $net }
    }
    return $ordered
}

set track_base(a) [expr {$cap_top + 2.5}]
set row_base(nmos) [expr {$track_base(a) + [llength [channel_nets a]] * $pitch_track + 1.0}]
set x 0.0
set row_top(nmos) 0.0
foreach entry $devices(nmos) {
    lassign [device $entry $x [device_base $devices(nmos) $entry $row_base(nmos)] b vss] x top
    set x [expr {$x + $gap}]
    set row_top(nmos) [expr {max($row_top(nmos), $top)}]
}
set right [expr {max($right, $x)}]

set track_base(b) [expr {$row_top(nmos) + 1.0}]
set row_base(pmos) [expr {$track_base(b) + [llength [channel_nets b]] * $pitch_track + 1.5}]
set x 0.0
set row_top(pmos) 0.0
foreach entry $devices(pair) {
    lassign [device $entry $x $row_base(pmos) c tail] x top
    set x [expr {$x + $gap + 1.0}]
    set row_top(pmos) [expr {max($row_top(pmos), $top)}]
}
set well_left [expr {$x - 0.2}]
set well_top 0.0
foreach entry $devices(pmos) {
    lassign [device $entry $x [device_base [concat $devices(pair) $devices(pmos)] $entry $row_base(pmos)] c vdd] x top well
    set x [expr {$x + $gap}]
    set row_top(pmos) [expr {max($row_top(pmos), $top)}]
    set well_top [expr {max($well_top, $well)}]
}
rect nwell $well_left [expr {$row_base(pmos) - 0.3}] [expr {$x - $gap + 0.2}] $well_top
set right [expr {max($right, $x)}]
set track_base(c) [expr {$row_top(pmos) + 1.0}]

# tracks: a net's stubs in a channel end on its track, which runs from its first stub to its
# last; a net in two channels or more gets a riser at the nearer side of the block
foreach channel {a b c} {
    set index 0
    foreach net [channel_nets $channel] {
        set track($channel,$net) [expr {$track_base($channel) + $index * $pitch_track}]
        incr index
    }
}
set all_nets {}
foreach channel {a b c} { set all_nets [concat $all_nets [channel_nets $channel]] }
set riser_left -1.0
set riser_right [expr {$right + 1.0}]
foreach net [lsort -unique $all_nets] {
    if {[llength [lsearch -all $all_nets $net]] < 2} continue
    set xs {}
    foreach channel {a b c} {
        foreach stub $stubs($channel) {
            if {[lindex $stub 2] == $net} { lappend xs [lindex $stub 0] }
        }
    }
    if {[tcl::mathop::+ {*}$xs] / [llength $xs] < $right / 2.0} {
        set riser($net) $riser_left
        set riser_left [expr {$riser_left - $pitch_stub}]
    } else {
        set riser($net) $riser_right
        set riser_right [expr {$riser_right + $pitch_stub}]
    }
}

foreach channel {a b c} {
    foreach net [channel_nets $channel] {
        set y $track($channel,$net)
        set xs {}
        foreach stub $stubs($channel) {
            lassign $stub x from stub_net
            if {$stub_net != $net} continue
            lappend xs $x
            rect metal3 [expr {$x - 0.15}] $from [expr {$x + 0.15}] $y
            via2 $x $y
        }
        if {[info exists riser($net)]} {
            lappend xs $riser($net)
            via2 $riser($net) $y
        }
        set low [tcl::mathfunc::min {*}$xs]
        set high [tcl::mathfunc::max {*}$xs]
        rect metal2 [expr {$low - 0.15}] [expr {$y - 0.15}] [expr {$high + 0.15}] [expr {$y + 0.15}]
        set labelled($net) [list $low $y]
    }
}
foreach net [array names riser] {
    set ys {}
    foreach channel {a b c} {
        if {[info exists track($channel,$net)]} { lappend ys $track($channel,$net) }
    }
    riser $riser($net) [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
}

# ports in the schematic's order, and the common-mode control for the benches' probes
set index 1
foreach net {vdd vss inp inn outp outn vcm ib fa fb fab fbb vctrl} {
    lassign $labelled($net) x y
    box [grid $x]um [grid [expr {$y - 0.15}]]um [grid [expr {$x + 0.3}]]um [grid [expr {$y + 0.15}]]um
    label $net c metal2
    if {$net != "vctrl"} {
        port $net make $index
        incr index
    }
}

select top cell
file mkdir build/layout
gds write build/layout/ota.gds
puts "ota: [format %.1f $right] um wide, [format %.1f $track_base(c)] um to the top channel"
quit -noprompt
