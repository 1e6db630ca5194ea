# Rakline layout, drawn from the SKY130 device generators and wired by explicit paths

set out [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout"}]
file mkdir $out

# Spacings and widths in um
set rule(stub_space) 0.3
set rule(track_space) 0.2
set rule(wire) 0.3
set rule(rail) 1.0

# Via pads (m1 to m4): cut area as Magic draws it, and the metal drawn around it
array set via_cut {1 0.26 2 0.28 3 0.32}
array set via_pad {1 0.38 2 0.38 3 0.5 4 0.5}
array set metal {1 m1 2 m2 3 m3 4 m4}
array set cut {1 via1 2 via2 3 via3}

# Geometry helpers

proc ongrid {value} {
    return [expr {round($value / 0.005) * 0.005}]
}

proc um {value} {
    return [format %.3fum [ongrid $value]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# A Manhattan path through the points {x y x y ...}; each segment is extended by half
# the width so that corners are filled.
proc wire {layer width points} {
    set half [expr {$width / 2.0}]
    foreach {x1 y1} [lrange $points 0 end-2] {x2 y2} [lrange $points 2 end] {
        if {$x2 eq ""} break
        if {$x1 != $x2 && $y1 != $y2} {
            error "wire on $layer from ($x1, $y1) to ($x2, $y2) is not Manhattan"
        }
        rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
            [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
    }
}

# Via stack between metal levels 1 (m1) and 4 (m4). A size above the least gives a
# larger contact, which Magic fills with an array of cuts.
proc via {x y bottom top {size 0}} {
    global via_cut via_pad metal cut
    for {set level $bottom} {$level <= $top} {incr level} {
        square $metal($level) $x $y [expr {max($size + 0.24, $via_pad($level))}]
    }
    for {set level $bottom} {$level < $top} {incr level} {
        square $cut($level) $x $y [expr {max($size, $via_cut($level))}]
    }
}

# The metal around a via that a wire of this width ends on
proc pad {width {least 0.5}} {
    return [expr {$width > 0.5 ? $width + 0.24 : $least}]
}

# The via under a wire of this width: wide wires get cut arrays
proc via_size {width} {
    return [expr {$width > 0.5 ? $width : 0}]
}

proc pin {name layer x y {index 0}} {
    box values [um [expr {$x - 0.05}]] [um [expr {$y - 0.05}]] [um [expr {$x + 0.05}]] [um [expr {$y + 0.05}]]
    label $name c $layer
    if {$index > 0} { port make $index }
}

proc cell_box {} {
    select top cell
    set scale [cif scale out]
    set found {}
    foreach value [box values] { lappend found [format %.3f [expr {$value * $scale}]] }
    select clear
    return $found
}

# Place a generated cell with its own origin at (x, y) of the edited cell.
proc place {cell x y {orient 0}} {
    box values [um $x] [um $y] [um $x] [um $y]
    set instance [getcell $cell $orient child 0 0 parent [um $x] [um $y]]
    select clear
    return $instance
}

proc generated {device parameters} {
    return [magic::gencell_makecell sky130::$device {*}$parameters]
}

# The ring's centre line, in um about the device's own origin
proc ring_of {cell} {
    set scale [cif scale out]
    set found {}
    foreach value [cellname property $cell FIXED_BBOX] { lappend found [expr {$value * $scale}] }
    return $found
}

# Outline of a generated cell, taken from an instance placed and removed again
proc outline_of {cell} {
    global outline
    if {![info exists outline($cell)]} {
        set instance [place $cell 0 0]
        select cell $instance
        set scale [cif scale out]
        set found {}
        foreach value [box values] { lappend found [expr {$value * $scale}] }
        delete
        select clear
        set outline($cell) $found
    }
    return $outline($cell)
}

# Cell building
#
# A leaf is a row of devices, each in its own guard ring, with the ring bottoms on y = 0
# so that an m1 rail under them ties the bodies. Every terminal leaves on an m3 stub going
# up to an m2 track in a channel above the row. A stub crosses every track below its own,
# so no two stubs may share an x.

proc cell_begin {name} {
    global row stubs tracks exits
    load $name -silent
    set row {}
    set stubs {}
    set exits {}
    array unset tracks
}

# Finger width of a table line, W times count spread over the fingers
proc finger_width {name width count fingers} {
    set finger [expr {round(100.0 * $width * $count / $fingers) / 100.0}]
    set drawn [expr {$finger * $fingers}]
    if {abs($drawn / ($width * $count) - 1) > 0.002} {
        error "$name: $fingers fingers of $finger um give $drawn um, not [expr {$width * $count}] um"
    }
    return $finger
}

# One drawn MOS of the given finger width, length and fingers
proc mos {name type finger length fingers drain gate source} {
    global row
    set device [expr {$type eq "n" ? "sky130_fd_pr__nfet_g5v0d10v5" : "sky130_fd_pr__pfet_g5v0d10v5"}]
    set body [expr {$type eq "n" ? "VSS" : "VDD"}]
    # The ring bottom carries the rail; a source on the body net is tied to the ring's right side.
    set parameters [list w $finger l $length nf $fingers viagb 100 viagr [expr {$source eq $body ? 80 : 0}]]
    lappend row [dict create kind mos name $name type $type w $finger l $length nf $fingers \
        cell [generated $device $parameters] drain $drain gate $gate source $source body $body]
}

# A straight res_high_po of 1.41 um along y, in its own substrate ring on the NMOS rail.
# The upper end is "drain" and the lower one "source", as for a MOS.
proc resistor {name length upper lower} {
    global row
    set parameters [list l $length viagb 100]
    lappend row [dict create kind res name $name type n l $length \
        cell [generated sky130_fd_pr__res_high_po_1p41 $parameters] drain $upper source $lower body VSS]
}

# A MIM capacitor, top plate first as in the schematic
proc mim {name width length plate bottom} {
    global row
    set parameters [list w $width l $length]
    lappend row [dict create kind cap name $name type c \
        cell [generated sky130_fd_pr__cap_mim_m3_1 $parameters] drain $plate source $bottom body ""]
}

# A terminal's stub: net, x, the y where it starts on m2, and its width
proc stub {net x y {width 0}} {
    global stubs rule
    if {$width == 0} { set width $rule(wire) }
    lappend stubs [list $net [ongrid $x] [ongrid $y] $width]
}

# Lay the row from x = 0, a group of each type with its own rail and well.
proc lay_row {{widths {}}} {
    global row
    set x 0
    set previous ""
    set placed {}
    foreach device $row {
        set type [dict get $device type]
        set box [outline_of [dict get $device cell]]
        # A MIM's bottom plate keeps 1.34 um from any other m3.
        if {$previous ne "" && $previous ne $type} {
            set x [expr {$x + ($type eq "c" ? 4.0 : 3.0)}]
        } elseif {$previous eq "n"} {
            set x [expr {$x + 0.5}]
        } elseif {$previous eq "c"} {
            set x [expr {$x + 2.0}]
        }
        set cx [ongrid [expr {$x - [lindex $box 0]}]]
        if {[dict get $device kind] eq "cap"} {
            # no ring, so the plate sits just above the rails' level
            set ring $box
            set cy [ongrid [expr {0.6 - [lindex $box 1]}]]
        } else {
            set ring [ring_of [dict get $device cell]]
            set cy [ongrid [expr {-[lindex $ring 1]}]]
        }
        place [dict get $device cell] $cx $cy
        dict set device x $cx
        dict set device y $cy
        dict set device ring [list [expr {$cx + [lindex $ring 0]}] 0 [expr {$cx + [lindex $ring 2]}] [expr {$cy + [lindex $ring 3]}]]
        dict set device box $box
        dict set device top [expr {$cy + [lindex $box 3] + ([dict get $device kind] eq "cap" ? 2.0 : 0)}]
        dict set device bottom [expr {$cy + [lindex $box 1]}]
        dict set device left [expr {$cx + [lindex $box 0]}]
        dict set device right [expr {$cx + [lindex $box 2]}]
        lappend placed $device
        set x [expr {$cx + [lindex $box 2]}]
        set previous $type
    }
    set row $placed
    foreach device $row { wire_device $device $widths }
    rails
}

proc wire_device {device widths} {
    switch [dict get $device kind] {
        mos { wire_mos $device $widths }
        res { wire_res $device $widths }
        cap { wire_cap $device $widths }
    }
}

# Straps, gate bar and stubs of one MOS. With an even number of fingers the sources take
# the outer columns, so the drain has the smaller junction.
proc wire_mos {device widths} {
    global rule
    dict with device {}
    set pitch [expr {$l + 0.29}]
    set gate_gap [expr {$type eq "n" ? 0.275 : 0.32}]
    lassign $ring left bottom right top
    set columns {}
    for {set k 0} {$k <= $nf} {incr k} { lappend columns [expr {$x + ($k - $nf / 2.0) * $pitch}] }
    set drains {}
    set sources {}
    for {set k 0} {$k <= $nf} {incr k} {
        if {($k + $nf) % 2 == 1} { lappend drains [lindex $columns $k] } else { lappend sources [lindex $columns $k] }
    }
    if {$nf == 1} {
        set drain_y $y
        set source_y $y
    } else {
        if {$w < 1.2} { error "$name: fingers of $w um leave no room for two straps" }
        set drain_y [ongrid [expr {$y + $w / 4.0}]]
        set source_y [ongrid [expr {$y - $w / 4.0}]]
    }
    set strap [expr {$nf == 1 ? $rule(wire) : min(1.0, $w / 4.0)}]

    # Gate bar over the top contacts, via up at the device's centre
    set gate_y [expr {$y + $w / 2.0 + $gate_gap}]
    set half [expr {($l - 0.04) / 2.0}]
    rect m1 [expr {$x - $nf * $pitch / 2.0 + $pitch / 2.0 - $half}] [expr {$gate_y - 0.115}] \
        [expr {$x + $nf * $pitch / 2.0 - $pitch / 2.0 + $half}] [expr {$gate_y + 0.115}]
    set gate_via [expr {$gate_y + 0.08}]
    via $x $gate_via 1 2
    stub $gate $x $gate_via [net_width $gate $widths]

    # Drain strap to the ring's left side, or beyond it where a wide stub's pad needs room
    foreach column $drains { via $column $drain_y 1 2 }
    set width [net_width $drain $widths]
    set at [expr {min($left, [lindex $drains 0] - [pad $width 0.38] / 2.0 - 0.35)}]
    wire m2 $strap [list $at $drain_y [lindex $drains end] $drain_y]
    stub $drain $at $drain_y $width

    # Source strap to the ring's right side, tied to the ring where the source is the body
    foreach column $sources { via $column $source_y 1 2 }
    wire m2 $strap [list [lindex $sources 0] $source_y [expr {max($right, [lindex $sources end])}] $source_y]
    if {$source eq $body} {
        # m1 down the ring's side to the rail, since the ring's own li would drop tens of
        # ohms. A multi-finger device gets a cut array just outside its ring.
        set tie [expr {$nf > 1 ? 0.6 : 0}]
        set out [expr {$nf > 1 ? 0.3 : 0}]
        wire m2 $strap [list $right $source_y [expr {$right + $out}] $source_y]
        via [expr {$right + $out}] $source_y 1 2 $tie
        rect m1 [expr {$right - 0.115}] 0 [expr {$right + $out + max(0.3, [pad $tie 0] / 2.0)}] $source_y
    } else {
        set width [net_width $source $widths]
        set at [expr {max($right, [lindex $sources end] + [pad $width 0.38] / 2.0 + 0.35)}]
        wire m2 $strap [list $right $source_y $at $source_y]
        stub $source $at $source_y $width
    }
}

# Both ends of a resistor leave upwards, the lower one beside the body. A lower end on the
# body net is tied to the ring's bottom side instead.
proc wire_res {device widths} {
    dict with device {}
    set end [expr {$l / 2.0 + 1.0}]
    via $x [expr {$y + $end}] 1 2
    stub $drain $x [expr {$y + $end}] [net_width $drain $widths]
    if {$source eq $body} {
        rect m1 [expr {$x - 0.3}] 0 [expr {$x + 0.3}] [expr {$y - $end}]
    } else {
        set side [expr {$x + 1.0}]
        via $x [expr {$y - $end}] 1 2
        wire m2 0.3 [list $x [expr {$y - $end}] $side [expr {$y - $end}]]
        stub $source $side [expr {$y - $end}] [net_width $source $widths]
    }
}

# The generator puts the top plate on m4 over the capacitor and the bottom plate on m3 around
# it. The top plate rises on m4 past the bottom plate's edge and drops to an m3 stub there,
# and the bottom plate's stub starts on the plate itself.
proc wire_cap {device widths} {
    dict with device {}
    lassign $box x1 y1 x2 y2
    set plate_x [expr {$x - 0.73}]
    set turn [expr {$y + $y2 + 1.7}]
    wire m4 0.5 [list $plate_x $y $plate_x $turn]
    via $plate_x $turn 3 4
    stub $drain $plate_x $turn [net_width $drain $widths]
    stub $source [expr {$x + $x2 - 0.45}] [expr {$y + $y2 - 0.4}] [net_width $source $widths]
}

proc net_width {net widths} {
    global rule
    return [expr {[dict exists $widths $net] ? [dict get $widths $net] : $rule(wire)}]
}

# m1 rail under the rings of each group, with its exit to m4 at the outer end, and one
# well over the PMOS group so that no two wells stand closer than the well spacing
proc rails {} {
    global row rule rails exits
    set rails {}
    foreach type {n p} {
        set group [lmap device $row { expr {[dict get $device type] eq $type ? $device : [continue]} }]
        if {$group eq ""} continue
        set left [dict get [lindex $group 0] left]
        set right [dict get [lindex $group end] right]
        set net [dict get [lindex $group 0] body]
        set y [expr {(0.115 - $rule(rail)) / 2.0}]
        set exit [expr {$type eq "n" ? $left - 1.5 : $right + 1.5}]
        rect m1 [expr {min($left, $exit - 0.5)}] [expr {-$rule(rail)}] [expr {max($right, $exit + 0.5)}] 0.115
        via $exit $y 1 4 0.9
        lappend rails [list $net $exit $y [expr {$type eq "n" ? $exit + 0.8 : $exit - 0.8}]]
        if {$type eq "p"} {
            set bottom 0
            set top 0
            foreach device $group {
                set bottom [expr {min($bottom, [dict get $device bottom])}]
                set top [expr {max($top, [dict get $device top])}]
            }
            rect nwell $left $bottom $right $top
        }
    }
}

# Assign the channel's tracks and draw stubs, tracks and the exits of the ports.
# Ports leave at one end of their tracks, the right unless told, through a stack up to m4.
proc channel {ports {widths {}} {side right}} {
    global row stubs rule exits rails tracks
    set floor 0
    set left 0
    set right 0
    foreach device $row {
        set floor [expr {max($floor, [dict get $device top])}]
        set left [expr {min($left, [dict get $device left])}]
        set right [expr {max($right, [dict get $device right])}]
    }

    # A supply that some terminal needs gets a track too, with a stub up from its rail's exit.
    set supplies [lmap rail $rails { lindex $rail 0 }]
    foreach rail $rails {
        lassign $rail net x y
        if {[lsearch -index 0 $stubs $net] >= 0} { stub $net $x $y }
    }

    # No two stubs may come near each other, since every stub runs up into the channel.
    set sorted [lsort -real -index 1 $stubs]
    foreach a [lrange $sorted 0 end-1] b [lrange $sorted 1 end] {
        set need [expr {[pad [lindex $a 3]] / 2 + [pad [lindex $b 3]] / 2 + $rule(stub_space)}]
        if {[lindex $b 1] - [lindex $a 1] < $need - 0.001} {
            error "stubs of [lindex $a 0] and [lindex $b 0] at x = [lindex $a 1] and [lindex $b 1] are too close"
        }
    }

    # Spans, with the ports' exits staggered beyond the row
    array unset span
    foreach entry $stubs {
        lassign $entry net x
        if {[info exists span($net)]} {
            lassign $span($net) low high
            set span($net) [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
        } else {
            set span($net) [list $x $x]
        }
    }
    # The first exit stays clear of the rail's own exit at that end.
    set step [expr {$side eq "left" ? -1.5 : 1.5}]
    set exit_x [expr {$side eq "left" ? $left - 3.0 : $right + 3.0}]
    set exits {}
    foreach net $ports {
        if {![info exists span($net)] || $net in $supplies} continue
        lassign $span($net) low high
        set span($net) [expr {$side eq "left" ? [list $exit_x $high] : [list $low $exit_x]}]
        dict set exits $net $exit_x
        set exit_x [expr {$exit_x + $step}]
    }

    # Left-edge packing: ports first, each on a level of its own
    set levels {}
    set order [concat [lmap net $ports { expr {[info exists span($net)] ? $net : [continue]} }] \
        [lsort [lmap net [array names span] { expr {$net in $ports ? [continue] : $net} }]]]
    foreach net $order {
        lassign $span($net) low high
        set width [net_width $net $widths]
        set placed 0
        for {set i 0} {$i < [llength $levels]} {incr i} {
            if {[lsearch $ports $net] >= 0} break
            set level [lindex $levels $i]
            set free 1
            foreach other [dict get $level nets] {
                lassign $span($other) olow ohigh
                if {$low < $ohigh + 1.0 && $high > $olow - 1.0} { set free 0 }
            }
            if {$free} {
                dict lappend level nets $net
                dict set level width [expr {max([dict get $level width], $width)}]
                lset levels $i $level
                set placed 1
                break
            }
        }
        if {!$placed} { lappend levels [dict create nets [list $net] width $width] }
    }
    set y [expr {$floor + 0.6}]
    set previous 0
    foreach level $levels {
        set width [expr {max([dict get $level width], [pad [dict get $level width] 0.38])}]
        set y [ongrid [expr {$y + $previous / 2.0 + $width / 2.0 + $rule(track_space)}]]
        foreach net [dict get $level nets] {
            set tracks($net) [list $y [dict get $level width]]
        }
        set previous $width
    }
    set top [expr {$y + $previous / 2.0}]

    # Stubs up to their tracks, and the tracks
    foreach entry $stubs {
        lassign $entry net x start width
        lassign $tracks($net) track
        wire m3 $width [list $x $start $x $track]
        via $x $start 2 3 [via_size $width]
        via $x $track 2 3 [via_size $width]
    }
    foreach net [array names span] {
        lassign $span($net) low high
        lassign $tracks($net) track width
        wire m2 $width [list $low $track $high $track]
    }
    foreach net $ports {
        if {[dict exists $exits $net]} {
            set x [dict get $exits $net]
            lassign $tracks($net) track
            via $x $track 2 4
            dict set exits $net [list $x $track]
        }
    }
    return $top
}

# Labels on every port: on the track's exit, or on the rail of a supply
proc ports {ports} {
    global exits rails
    set index 0
    foreach net $ports {
        incr index
        if {[dict exists $exits $net]} {
            lassign [dict get $exits $net] x y
            pin $net m2 $x $y $index
            continue
        }
        set rail [lsearch -inline -index 0 $rails $net]
        if {$rail eq ""} { error "port $net reaches neither a track nor a rail" }
        lassign $rail net x y label
        pin $net m1 $label $y $index
        dict set exits $net [list $x $y]
    }
}

proc cell_end {name} {
    global exits pins extent row devices
    select top cell
    expand
    select clear
    set extent($name) [cell_box]
    set pins($name) $exits
    set devices($name) [lmap device $row { list [dict get $device name] [dict get $device left] [dict get $device right] }]
    puts "CELL $name $extent($name)"
}

# A cell from its device table. Options: widths of nets, matched pairs as {A B pattern}
# with A and B devices of the table, resistors as {name length upper lower}, capacitors
# as {name W L plate bottom}, and the end where the ports leave (exits). Resistors close
# the NMOS group and capacitors end the row.
proc mos_cell {name table ports {options {}}} {
    global row
    set widths [expr {[dict exists $options widths] ? [dict get $options widths] : {}}]
    set pairs [expr {[dict exists $options matched] ? [dict get $options matched] : {}}]
    cell_begin $name
    set lines [dict create]
    foreach {device type width length count fingers drain gate source} $table {
        dict set lines $device [list $type [finger_width $device $width $count $fingers] $length $fingers $drain $gate $source]
    }
    set drawn {}
    dict for {device line} $lines {
        if {$device in $drawn} continue
        set pair [lsearch -inline -index 0 $pairs $device]
        if {$pair eq ""} {
            mos $device {*}$line
            continue
        }
        matched_pair [dict get $lines [lindex $pair 0]] [dict get $lines [lindex $pair 1]] {*}$pair
        lappend drawn {*}[lrange $pair 0 1]
    }
    if {[dict exists $options resistors]} {
        set devices $row
        set row {}
        foreach entry [dict get $options resistors] { resistor {*}$entry }
        set split [llength [lmap device $devices { expr {[dict get $device type] eq "n" ? 1 : [continue]} }]]
        set row [concat [lrange $devices 0 $split-1] $row [lrange $devices $split end]]
    }
    if {[dict exists $options capacitors]} {
        foreach entry [dict get $options capacitors] { mim {*}$entry }
    }
    lay_row $widths
    channel $ports $widths [expr {[dict exists $options exits] ? [dict get $options exits] : "right"}]
    ports $ports
    cell_end $name
}

# Units of a matched pair in the order of its pattern, A for the first device and B for
# the second, each unit with an equal share of its device's fingers, and a one-finger
# dummy of the same size at each end with every terminal on the body.
proc matched_pair {first second a b pattern} {
    set units [dict create A [list $a {*}$first] B [list $b {*}$second]]
    lassign $first type finger length
    set body [expr {$type eq "n" ? "VSS" : "VDD"}]
    mos ${a}_dummy $type $finger $length 1 $body $body $body
    set index 0
    foreach letter [split $pattern ""] {
        lassign [dict get $units $letter] device type finger length fingers drain gate source
        set count [llength [lsearch -all [split $pattern ""] $letter]]
        if {$fingers % $count} { error "$device: $fingers fingers do not split into $count units" }
        mos ${device}_[incr index] $type $finger $length [expr {$fingers / $count}] $drain $gate $source
    }
    mos ${b}_dummy $type $finger $length 1 $body $body $body
}

# A straight res_high_po of 1.41 um, laid along x in its own substrate ring. The ends
# leave through stacks up to m4, and the ring is tied by an m1 rail under it.
proc res_cell {name length left_end right_end body} {
    global rule exits
    cell_begin $name
    set cell [generated sky130_fd_pr__res_high_po_1p41 [list l $length viagr 100]]
    # turned a quarter, so that the generator's y is our x
    set ring_x1 [lindex [ring_of $cell] 0]
    lassign [outline_of $cell] box_x1 box_y1 box_x2 box_y2
    set x [ongrid [expr {-$box_y1}]]
    set y [ongrid [expr {-$ring_x1}]]
    place $cell $x $y 90
    set end [expr {$length / 2.0 + 1.0}]
    via [expr {$x - $end}] $y 1 4
    via [expr {$x + $end}] $y 1 4
    set rail_y [expr {(0.115 - $rule(rail)) / 2.0}]
    set right [expr {$x + $box_y2}]
    rect m1 -2.0 [expr {-$rule(rail)}] $right 0.115
    via -1.5 $rail_y 1 4 0.9
    set exits [dict create $left_end [list [expr {$x - $end}] $y] $right_end [list [expr {$x + $end}] $y] \
        $body [list -1.5 $rail_y]]
    pin $left_end m1 [expr {$x - $end - 0.6}] $y 1
    pin $right_end m1 [expr {$x + $end + 0.6}] $y 2
    pin $body m1 -0.7 $rail_y 3
    cell_end $name
}

# Top cell

proc width_of {cell} {
    global extent
    return [expr {[lindex $extent($cell) 2] - [lindex $extent($cell) 0]}]
}

# Place a leaf with its lower left corner at (x, y), and add its ports, renamed to the
# top's nets, to the channel's pins: side "below" leaves upwards, "above" downwards.
proc put {cell x y side nets} {
    global extent pins top_pins
    lassign $extent($cell) x1 y1 x2 y2
    place $cell [expr {$x - $x1}] [expr {$y - $y1}]
    dict for {port net} $nets {
        lassign [dict get $pins($cell) $port] px py
        lappend top_pins [list $net [ongrid [expr {$x + $px - $x1}]] [ongrid [expr {$y + $py - $y1}]] $side]
    }
    return [list $x $y [expr {$x + $x2 - $x1}] [expr {$y + $y2 - $y1}]]
}

# Tracks on m3 between the rows, stubs on m4. Where a stub from below and one from above
# share an x, the lower one's track must lie below the upper one's, so nets are packed
# in that order. Returns the channel's top.
proc top_tracks {floor widths stubs edges left right} {
    global top_pins top_track
    array unset span
    array unset after
    foreach entry $top_pins {
        lassign $entry net x
        if {[info exists span($net)]} {
            lassign $span($net) low high
            set span($net) [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
        } else {
            set span($net) [list $x $x]
        }
        set after($net) {}
    }
    # The ports' tracks run on to the cell's edge.
    dict for {net edge} $edges {
        lassign $span($net) low high
        set span($net) [expr {$edge eq "left" ? [list $left $high] : [list $low $right]}]
    }
    foreach a $top_pins {
        foreach b $top_pins {
            lassign $a net_a xa ya side_a
            lassign $b net_b xb yb side_b
            if {$side_a ne "below" || $side_b ne "above" || $net_a eq $net_b} continue
            set need [expr {[pad [net_width $net_a $stubs]] / 2 + [pad [net_width $net_b $stubs]] / 2 + 0.3}]
            if {abs($xa - $xb) < $need && $net_a ni $after($net_b)} { lappend after($net_b) $net_a }
        }
    }

    # Nets in an order that puts every net after those that must lie below it
    set order {}
    set left [lsort [array names span]]
    while {[llength $left]} {
        set ready [lmap net $left { expr {[llength [lmap other $after($net) { expr {$other in $order ? [continue] : $other} }]] ? [continue] : $net} }]
        if {![llength $ready]} { error "the channel's stubs cross in a cycle among $left" }
        lappend order {*}$ready
        set left [lmap net $left { expr {$net in $ready ? [continue] : $net} }]
    }

    set levels {}
    foreach net $order {
        lassign $span($net) low high
        set width [net_width $net $widths]
        set lowest 0
        foreach other $after($net) { set lowest [expr {max($lowest, $level_of($other) + 1)}] }
        set i $lowest
        for {} {$i < [llength $levels]} {incr i} {
            set level [lindex $levels $i]
            set free 1
            foreach other [dict get $level nets] {
                lassign $span($other) olow ohigh
                if {$low < $ohigh + 2.0 && $high > $olow - 2.0} { set free 0 }
            }
            if {$free} break
        }
        set stub [net_width $net $stubs]
        if {$i == [llength $levels]} {
            lappend levels [dict create nets [list $net] width $width stub $stub]
        } else {
            set level [lindex $levels $i]
            dict lappend level nets $net
            dict set level width [expr {max([dict get $level width], $width)}]
            dict set level stub [expr {max([dict get $level stub], $stub)}]
            lset levels $i $level
        }
        set level_of($net) $i
    }
    set y $floor
    set previous 0
    foreach level $levels {
        set width [expr {max([dict get $level width], [pad [dict get $level stub]])}]
        set y [ongrid [expr {$y + $previous / 2.0 + $width / 2.0 + 0.4}]]
        foreach net [dict get $level nets] { set top_track($net) [list $y $width {*}$span($net)] }
        set previous $width
    }
    return [expr {$y + $previous / 2.0 + 1.0}]
}

proc top_wires {widths stubs} {
    global top_pins top_track
    # A stub from below and one from above may not pass each other at the same x.
    foreach a $top_pins {
        foreach b $top_pins {
            lassign $a net_a xa ya side_a
            lassign $b net_b xb yb side_b
            if {$side_a ne "below" || $side_b ne "above"} continue
            set need [expr {[pad [net_width $net_a $stubs]] / 2 + [pad [net_width $net_b $stubs]] / 2 + 0.3}]
            if {abs($xa - $xb) < $need && [lindex $top_track($net_a) 0] > [lindex $top_track($net_b) 0] - 0.5} {
                error "stubs of $net_a and $net_b cross at x = $xa"
            }
        }
    }
    foreach entry $top_pins {
        lassign $entry net x y side
        lassign $top_track($net) track
        set width [net_width $net $stubs]
        wire m4 $width [list $x $y $x $track]
        via $x $track 3 4 [via_size $width]
        if {$side eq "above"} { square m4 $x $y [pad $width] }
    }
    foreach net [array names top_track] {
        lassign $top_track($net) track width low high
        wire m3 $width [list $low $track $high $track]
    }
}

# The buffer: bias and the output section in the bottom row, the clamp, the comparators
# and the input stage in the top row, and one channel between them.
proc top_cell {} {
    global top_pins top_track extent devices pins
    cell_begin rakline
    set top_pins {}
    array unset top_track
    set widths {VDD 2.0 VSS 2.0 OUT 1.0 OUT1 0.6}
    set stubs {VDD 1.0 VSS 1.0 OUT 1.0}

    # Top row: each comparator over the class-AB reference that it mirrors, the clamp to
    # their left and the input stage to their right
    set references [dict create {*}[join [lmap device $devices(bias) { list [lindex $device 0] [lrange $device 1 2] }]]]
    set middle [expr {([lindex [dict get $references mn4a] 1] + [lindex [dict get $references mp5a] 0]) / 2.0 - [lindex $extent(bias) 0]}]
    set places [dict create]
    dict set places cmp_pull [expr {$middle - 1.0 - [width_of cmp_pull]}]
    dict set places cmp_push [expr {$middle + 1.0}]
    dict set places clamp [expr {[dict get $places cmp_pull] - 4.0 - [width_of clamp]}]
    dict set places input_stage [expr {[dict get $places cmp_push] + [width_of cmp_push] + 4.0}]
    set start [expr {max(0, -[dict get $places clamp])}]
    set places [dict map {cell x} $places { expr {$x + $start} }]

    # Bottom row, ending with the drive stage at OUT
    set box [put bias $start 0 below {VDD VDD VSS VSS IBIAS IBIAS VBN IBIAS VBNC VBNC VBP VBP VBPC VBPC VFN VFN VFP VFP VRN VRN VRP VRP}]
    set floor [lindex $box 3]
    set x [expr {[lindex $box 2] + 4}]
    set box [put stage_loop $x 0 below {VDD VDD VSS VSS VGP VGP VGN VGN OUT1 OUT1}]
    set floor [expr {max($floor, [lindex $box 3])}]
    set x [expr {[lindex $box 2] + 4}]
    set box [put rcomp $x 0 below {OUT1 OUT1 OUT OUT VSS VSS}]
    set floor [expr {max($floor, [lindex $box 3])}]
    set x [expr {[lindex $box 2] + 4}]
    set box [put stage_drive $x 0 below {VDD VDD VSS VSS VGP VGP VGN VGN OUT OUT}]
    set floor [expr {max($floor, [lindex $box 3])}]
    set right [expr {[lindex $box 2] + 4}]

    set nets [dict create \
        input_stage {VDD VDD VSS VSS INP IN INN OUT1 VBN IBIAS VBNC VBNC VBP VBP VBPC VBPC VFN VFN VFP VFP VRN VRN VRP VRP GP GP GN GN} \
        cmp_pull {VDD VDD VSS VSS GP GP GN GN VGN VGN} \
        cmp_push {VDD VDD VSS VSS GP GP GN GN VGP VGP} \
        clamp {VDD VDD VSS VSS VBN IBIAS VFN VFN VFP VFP GP GP GN GN VGN VGN VGP VGP}]

    # The channel needs only the x of the top row's ports, so it is sized first.
    set bottom_pins $top_pins
    dict for {cell x} $places {
        dict for {port net} [dict get $nets $cell] {
            lappend top_pins [list $net [ongrid [expr {$x + [lindex [dict get $pins($cell) $port] 0] - [lindex $extent($cell) 0]}]] 0 above]
        }
    }
    set right [expr {max($right, [dict get $places input_stage] + [width_of input_stage] + 4)}]
    set edges {VDD left VSS left IBIAS left IN left OUT right}
    set ceiling [top_tracks [expr {$floor + 1.0}] $widths $stubs $edges -4.0 $right]
    set top_pins $bottom_pins
    dict for {cell x} $places {
        put $cell $x $ceiling above [dict get $nets $cell]
    }
    top_wires $widths $stubs

    # Ports at the ends of their tracks, and the probed nets on theirs
    set index 0
    foreach net {VDD VSS IBIAS IN OUT} {
        incr index
        lassign $top_track($net) track width low high
        pin $net m3 [expr {[dict get $edges $net] eq "right" ? $high - 0.5 : $low + 0.5}] $track $index
    }
    foreach net {OUT1 VGN VGP GP GN VBNC VBP VBPC VFN VFP} {
        lassign $top_track($net) track width low high
        pin $net m3 [expr {($low + $high) / 2.0}] $track
    }
    cell_end rakline
}

# Device tables: name, type, W and L of one schematic instance, how many instances the
# drawn device stands for, its fingers, and its drain, gate and source

set stage_loop {
    mn  n  3.5  0.5  1  1  OUT1 VGN VSS
    mp  p  8    0.5  1  2  OUT1 VGP VDD
}

# six loop stages, drawn as one device of each type with the loop stage's fingers
set stage_drive {
    mn  n  3.5  0.5  6  6   OUT VGN VSS
    mp  p  8    0.5  6  12  OUT VGP VDD
}

set bias {
    mn2t   n  1    20   1  1  ncas2 VBNC  VSS
    mn2s   n  1    20   1  1  ncas  VBNC  ncas2
    mn2d   n  2    1    1  1  VBNC  VBNC  ncas
    mn0    n  4    8    1  1  nref  VBN   VSS
    mn0c   n  4    1    1  1  IBIAS VBNC  nref
    mn1    n  2    8    1  1  VBP   VBN   VSS
    mn3    n  1    8    1  1  VBPC  VBN   VSS
    mn5    n  2    8    1  1  VFP   VBN   VSS
    mn4b   n  2    0.5  1  1  VFN   VFN   VRN
    mn4a   n  1    1    1  1  VRN   VRN   VSS
    mp5a   p  2    1    1  1  VRP   VRP   VDD
    mp5b   p  4    0.5  1  1  VFP   VFP   VRP
    mp4    p  6    8    1  1  VFN   VBP   VDD
    mp1    p  6    8    1  1  pref2 VBP   VDD
    mp1c   p  6    1    1  1  VBP   VBPC  pref2
    mp2    p  3    8    1  1  VBNC  VBP   VDD
    mp3d   p  4    1    1  1  VBPC  VBPC  pcas2
    mp3s   p  1    18   1  1  pcas2 VBPC  VDD
}

# Tails, pairs, summing mirror, cascodes, floating control and rest loads. Every signal
# net joins the two groups, so the floating control and the cascodes sit on either side of
# the boundary between them, with the summing mirror and the rest loads on GP next. The
# ports leave at the left end, next to the comparators. The pairs and the fold sources are
# split into units of two fingers each, so that every unit keeps its drain between its
# fingers as the schematic's two-finger device does.
set input_stage {
    mnt    n  8     8    1  1  tn    VBN   VSS
    mln2   n  0.42  20   1  1  nl1   VDD   VRN
    mln1   n  0.42  20   1  1  GN    VDD   nl1
    mns1   n  4     1    1  1  fa    VBNC  tn
    mn1    n  20    3    1  4  fa    INP   tn
    mn2    n  20    3    1  4  fb    INN   tn
    mns2   n  4     1    1  1  fb    VBNC  tn
    mna    n  1.2   3.3  1  1  ba    gni   VSS
    mnb    n  1.2   3.3  1  1  bb    gni   VSS
    mnca   n  4     1    1  1  gni   VBNC  ba
    mncb   n  4     1    1  1  GN    VBNC  bb
    mnfa   n  4     0.5  1  1  gpi   VFN   gni
    mnfb   n  4     0.5  1  1  GP    VFN   GN
    mpfa   p  8     0.5  1  1  gni   VFP   gpi
    mpfb   p  8     0.5  1  1  GN    VFP   GP
    mpca   p  6     1    1  1  gpi   VBPC  fa
    mpcb   p  6     1    1  1  GP    VBPC  fb
    mlp1   p  0.42  20   1  1  GP    VSS   VRP
    mlp2   p  0.42  20   1  1  GP    VSS   VRP
    mps1   p  8     1    1  1  ba    VBPC  tp
    mp1    p  40    3    1  4  ba    INP   tp
    mp2    p  40    3    1  4  bb    INN   tp
    mps2   p  8     1    1  1  bb    VBPC  tp
    mpa    p  36    8    1  4  fa    VBP   VDD
    mpb    p  36    8    1  4  fb    VBP   VDD
    mpt    p  24    8    1  2  tp    VBP   VDD
}
set input_matched {
    {mn1 mn2 ABBA}
    {mna mnb AB}
    {mpa mpb ABBA}
    {mp1 mp2 ABBA}
}

# The comparators' devices take the finger widths of the devices that they mirror, the
# class-AB references in bias and the output stages.
set cmp_pull {
    mn  n  12  1    1  6  VGN  GN   VSS
    md  n  7   0.5  1  2  VGN  VGN  nd
    mp  p  12  1    1  6  VGN  GP   VDD
}
set cmp_push {
    mn  n  4   1    1  2  VGP  GN   VSS
    mp  p  16  1    1  8  VGP  GP   VDD
    md  p  16  0.5  1  4  VGP  VGP  pd
}

# Diode source resistors, about 1 kohm
set diode_resistor 3.5

set clamp {
    mns   n  8     8    1  1  nhold  VBN    VSS
    min   n  1     1    1  1  hold   nhold  VSS
    mcfn  n  0.42  0.5  1  1  VFN    nhold  VSS
    mcn   n  0.42  0.5  1  1  GN     nhold  VSS
    mcgn  n  0.42  0.5  1  1  VGN    nhold  VSS
    mpu1  p  0.42  20   1  1  pu1    VBN    VDD
    mpu2  p  0.42  20   1  1  pu2    VBN    pu1
    mpf   p  0.42  1    1  1  nhold  hold   pu2
    mip   p  0.42  4    1  1  hold   nhold  VDD
    mcfp  p  0.42  0.5  1  1  VFP    hold   VDD
    mcp   p  0.42  0.5  1  1  GP     hold   VDD
    mcgp  p  0.42  0.5  1  1  VGP    hold   VDD
}
set clamp_capacitors {
    {cup  4  4  nhold  VDD}
    {cdn  4  4  hold   VSS}
}

mos_cell stage_loop $stage_loop {VDD VSS VGP VGN OUT1} {widths {OUT1 0.6}}
mos_cell stage_drive $stage_drive {VDD VSS VGP VGN OUT} {widths {OUT 1.0}}
mos_cell bias $bias {VDD VSS IBIAS VBN VBNC VBP VBPC VFN VFP VRN VRP}
mos_cell input_stage $input_stage {VDD VSS INP INN VBN VBNC VBP VBPC VFN VFP VRN VRP GP GN} \
    [dict create matched $input_matched exits left]
mos_cell cmp_pull $cmp_pull {VDD VSS GP GN VGN} [dict create resistors [list [list rd $diode_resistor nd VSS]]]
mos_cell cmp_push $cmp_push {VDD VSS GP GN VGP} [dict create resistors [list [list rd $diode_resistor VDD pd]]]
mos_cell clamp $clamp {VDD VSS VBN VFN VFP GP GN VGN VGP} [dict create capacitors $clamp_capacitors]

# Rc length in um, about 5.6 kohm
set rcomp_length 29.3
res_cell rcomp $rcomp_length OUT1 OUT VSS

top_cell

# One GDS for every cell. Magic drops a res_high_po's RPM layer from any GDS written after
# the first that holds it, so the cells are never written one by one.
load rakline
gds write $out/rakline.gds
puts "LAYOUT WRITTEN $out/rakline.gds"

quit -noprompt
