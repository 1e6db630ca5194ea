# Rakline layout, drawn from the SKY130 device generators and wired by explicit paths

set out [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout"}]
file mkdir $out

# Spacings and widths in um
set rule(stub_space) 0.3
set rule(track_space) 0.2
set rule(wire) 0.3
set rule(rail) 1.0
set rule(leaf_gap) 2.0
set rule(shared_space) 1.0

# Via pads (m1 to m4): cut area as Magic draws it, and the metal drawn around it
array set via_cut {1 0.26 2 0.28 3 0.32}
array set via_pad {1 0.38 2 0.38 3 0.5 4 0.5}
array set metal {1 m1 2 m2 3 m3 4 m4}
array set cut {1 via1 2 via2 3 via3}

# Geometry helpers
#
# A row is drawn in its own frame, with the rings' bottoms on y = 0 and its stubs going up.
# The cell's y is sense * y + offset, so that a row of the band can be shifted or turned
# upside down. While drawing is off, nothing is painted or placed and only the stubs are
# recorded.

set frame {1 0}
set drawing 1

proc frame_y {y} {
    global frame
    lassign $frame sense offset
    return [expr {$sense * $y + $offset}]
}

proc ongrid {value} {
    return [expr {round($value / 0.005) * 0.005}]
}

proc um {value} {
    return [format %.3fum [ongrid $value]]
}

proc rect {layer x1 y1 x2 y2} {
    global drawing
    if {!$drawing} return
    set y1 [frame_y $y1]
    set y2 [frame_y $y2]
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

proc mean {values} {
    set sum 0.0
    foreach value $values { set sum [expr {$sum + $value}] }
    return [expr {$sum / [llength $values]}]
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
    set y [frame_y $y]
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
    global drawing frame
    if {!$drawing} return
    set y [frame_y $y]
    if {[lindex $frame 0] < 0} { set orient [expr {$orient eq "0" ? "v" : "${orient}v"}] }
    box values [um $x] [um $y] [um $x] [um $y]
    set instance [getcell $cell $orient child 0 0 parent [um $x] [um $y]]
    select clear
    return $instance
}

# Magic names a generated cell by a hash of its parameters' values, and two devices can
# share one. The second would then be drawn into the first one's cell. A length written
# with one more zero is the same device under another name.
proc generated {device parameters} {
    global generated_cells
    while 1 {
        set full [magic::gencell_defaults $device sky130 [dict create {*}$parameters]]
        set name ${device}_[magic::get_gencell_hash $full]
        if {![info exists generated_cells($name)] || $generated_cells($name) eq $full} break
        set length [dict get $parameters l]
        dict set parameters l [string cat $length [expr {[string first . $length] < 0 ? ".0" : "0"}]]
    }
    set generated_cells($name) $full
    return [magic::gencell_makecell sky130::$device {*}$parameters]
}

# The ring's centre line, in um about the device's own origin
proc ring_of {cell} {
    set scale [cif scale out]
    set found {}
    foreach value [cellname property $cell FIXED_BBOX] { lappend found [expr {$value * $scale}] }
    return $found
}

# Outline of a generated cell, taken from an instance placed upright and removed again
proc outline_of {cell} {
    global outline frame drawing
    if {![info exists outline($cell)]} {
        set kept [list $frame $drawing]
        set frame {1 0}
        set drawing 1
        set instance [place $cell 0 0]
        select cell $instance
        set scale [cif scale out]
        set found {}
        foreach value [box values] { lappend found [expr {$value * $scale}] }
        delete
        select clear
        set outline($cell) $found
        lassign $kept frame drawing
    }
    return $outline($cell)
}

# Cell building
#
# A row holds devices each in its own guard ring, with the ring bottoms on y = 0 so that
# an m1 rail under them ties the bodies. Every terminal leaves on an m3 stub going up to
# an m2 track in a channel above the row. A stub crosses every track below its own, so no
# two stubs may share an x.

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

# One drawn MOS of the given finger width, length and fingers. A mirrored device has its
# drain on the right and its source on the left.
proc mos {name type finger length fingers drain gate source {mirror 0}} {
    global row
    set device [expr {$type eq "n" ? "sky130_fd_pr__nfet_g5v0d10v5" : "sky130_fd_pr__pfet_g5v0d10v5"}]
    set body [expr {$type eq "n" ? "VSS" : "VDD"}]
    # The ring bottom carries the rail; a source on the body net is tied to the ring's side.
    set tie [expr {$source eq $body ? 80 : 0}]
    set parameters [list w $finger l $length nf $fingers viagb 100 \
        viagr [expr {$mirror ? 0 : $tie}] viagl [expr {$mirror ? $tie : 0}]]
    lappend row [dict create kind mos name $name type $type w $finger l $length nf $fingers mirror $mirror \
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

# The same resistor laid along x, the left end as "drain" and the right one as "source"
proc resistor_across {name length left right} {
    global row
    set parameters [list l $length viagr 100]
    lappend row [dict create kind across name $name type n l $length \
        cell [generated sky130_fd_pr__res_high_po_1p41 $parameters] drain $left source $right body VSS]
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
    lappend stubs [list $net [ongrid $x] [ongrid [frame_y $y]] $width]
}

# Lay the row from x = start, a group of each type with its own rail and well. In a row of
# the band every device's top is on one line, so that no stub of a short device runs
# past a tall one's height, and the rail rises to each ring's bottom.
proc lay_row {{widths {}} {start 0}} {
    global row band_mode
    set line 0
    if {$band_mode} {
        foreach device $row {
            lassign [device_frame $device] - - - bottom top
            set line [expr {max($line, $top - $bottom)}]
        }
    }
    set x $start
    set previous ""
    set placed {}
    foreach device $row {
        set type [dict get $device type]
        set kind [dict get $device kind]
        lassign [device_frame $device] box ring orient bottom top
        # A MIM's bottom plate keeps 1.34 um from any other m3.
        if {$previous ne "" && $previous ne $type} {
            set x [expr {$x + ($type eq "c" ? 4.0 : 3.0)}]
        } elseif {$previous eq "n"} {
            set x [expr {$x + 0.5}]
        } elseif {$previous eq "c"} {
            set x [expr {$x + 2.0}]
        }
        set cx [ongrid [expr {$x - [lindex $box 0]}]]
        set rise [expr {$band_mode ? $line - ($top - $bottom) : 0}]
        set cy [ongrid [expr {$rise - $bottom}]]
        place [dict get $device cell] $cx $cy $orient
        dict set device x $cx
        dict set device y $cy
        dict set device ring [list [expr {$cx + [lindex $ring 0]}] [expr {$cy + $bottom}] [expr {$cx + [lindex $ring 2]}] [expr {$cy + [lindex $ring 3]}]]
        dict set device box $box
        dict set device top [expr {$cy + $top}]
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

# Outline and ring of a device as placed in a row, its orientation, and the heights of its
# ring's bottom (or, for a MIM, the rails' level) and of its top about its own origin
proc device_frame {device} {
    set box [outline_of [dict get $device cell]]
    switch [dict get $device kind] {
        across {
            # turned a quarter, so that the generator's y is our x
            set ring [ring_of [dict get $device cell]]
            set ring [list [lindex $ring 1] [lindex $ring 0] [lindex $ring 3] [lindex $ring 2]]
            set box [list [lindex $box 1] [lindex $box 0] [lindex $box 3] [lindex $box 2]]
            return [list $box $ring 90 [lindex $ring 1] [lindex $box 3]]
        }
        cap {
            # no ring, so the plate sits just above the rails' level
            return [list $box $box 0 [expr {[lindex $box 1] - 0.6}] [expr {[lindex $box 3] + 2.0}]]
        }
        default {
            set ring [ring_of [dict get $device cell]]
            return [list $box $ring 0 [lindex $ring 1] [lindex $box 3]]
        }
    }
}

proc wire_device {device widths} {
    switch [dict get $device kind] {
        mos { wire_mos $device $widths }
        res { wire_res $device $widths }
        across { wire_across $device $widths }
        cap { wire_cap $device $widths }
    }
}

# Straps, gate bar and stubs of one MOS. With an even number of fingers the sources take
# the outer columns, so the drain has the smaller junction. Offsets along the row are
# taken from the device's centre towards its source side.
proc wire_mos {device widths} {
    global rule
    dict with device {}
    set side [expr {$mirror ? -1 : 1}]
    set pitch [expr {$l + 0.29}]
    set gate_gap [expr {$type eq "n" ? 0.275 : 0.32}]
    lassign $ring left bottom right top
    set near [expr {$mirror ? $x - $right : $left - $x}]
    set far [expr {$mirror ? $x - $left : $right - $x}]
    set columns {}
    for {set k 0} {$k <= $nf} {incr k} { lappend columns [expr {($k - $nf / 2.0) * $pitch}] }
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
    set strap_width [expr {$nf == 1 ? $rule(wire) : min(1.0, $w / 4.0)}]

    # Gate bar over the top contacts, via up at the device's centre
    set gate_y [expr {$y + $w / 2.0 + $gate_gap}]
    set half [expr {($l - 0.04) / 2.0}]
    rect m1 [expr {$x - $nf * $pitch / 2.0 + $pitch / 2.0 - $half}] [expr {$gate_y - 0.115}] \
        [expr {$x + $nf * $pitch / 2.0 - $pitch / 2.0 + $half}] [expr {$gate_y + 0.115}]
    set gate_via [expr {$gate_y + 0.08}]
    via $x $gate_via 1 2
    stub $gate $x $gate_via [net_width $gate $widths]

    # Drain strap to the ring's near side, or beyond it where a wide stub's pad needs room
    foreach column $drains { via [expr {$x + $side * $column}] $drain_y 1 2 }
    set width [net_width $drain $widths]
    set at [expr {min($near, [lindex $drains 0] - [pad $width 0.38] / 2.0 - 0.35)}]
    strap [expr {$x + $side * $at}] [expr {$x + $side * [lindex $drains end]}] $drain_y $strap_width
    stub $drain [expr {$x + $side * $at}] $drain_y $width

    # Source strap to the ring's far side, tied to the ring where the source is the body
    foreach column $sources { via [expr {$x + $side * $column}] $source_y 1 2 }
    set end [expr {max($far, [lindex $sources end])}]
    strap [expr {$x + $side * [lindex $sources 0]}] [expr {$x + $side * $end}] $source_y $strap_width
    if {$source eq $body} {
        # m1 down the ring's side to the rail, since the ring's own li would drop tens of
        # ohms. A multi-finger device gets a cut array just outside its ring.
        set tie [expr {$nf > 1 ? 0.6 : 0}]
        set out [expr {$nf > 1 ? 0.3 : 0}]
        set tie_x [expr {$x + $side * ($far + $out)}]
        wire m2 $strap_width [list [expr {$x + $side * $far}] $source_y $tie_x $source_y]
        via $tie_x $source_y 1 2 $tie
        rect m1 [expr {$x + $side * ($far - 0.115)}] $bottom [expr {$x + $side * ($far + $out + max(0.3, [pad $tie 0] / 2.0))}] $source_y
    } else {
        set width [net_width $source $widths]
        set at [expr {max($far, [lindex $sources end] + [pad $width 0.38] / 2.0 + 0.35)}]
        strap [expr {$x + $side * $far}] [expr {$x + $side * $at}] $source_y $strap_width
        stub $source [expr {$x + $side * $at}] $source_y $width
    }
}

# An m2 strap that ends on the vias at its ends, so that the straps of neighbours keep
# their spacing however wide they are
proc strap {from to y width} {
    rect m2 $from [expr {$y - $width / 2.0}] $to [expr {$y + $width / 2.0}]
}

# Both ends of a resistor leave upwards, the lower one beside the body. A lower end on the
# body net is tied to the ring's bottom side instead.
proc wire_res {device widths} {
    dict with device {}
    set end [expr {$l / 2.0 + 1.0}]
    via $x [expr {$y + $end}] 1 2
    stub $drain $x [expr {$y + $end}] [net_width $drain $widths]
    if {$source eq $body} {
        rect m1 [expr {$x - 0.3}] [lindex $ring 1] [expr {$x + 0.3}] [expr {$y - $end}]
    } else {
        set side [expr {$x + 1.0}]
        via $x [expr {$y - $end}] 1 2
        wire m2 0.3 [list $x [expr {$y - $end}] $side [expr {$y - $end}]]
        stub $source $side [expr {$y - $end}] [net_width $source $widths]
    }
}

# A resistor along x: each end leaves upwards over the ring.
proc wire_across {device widths} {
    dict with device {}
    set end [expr {$l / 2.0 + 1.0}]
    foreach net [list $drain $source] at [list [expr {$x - $end}] [expr {$x + $end}]] {
        via $at $y 1 2
        stub $net $at $y [net_width $net $widths]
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
# well over the PMOS group so that no two wells stand closer than the well spacing. A row
# of the band has one group, and its rail runs 2 um past both ends without an exit, for
# the top cell to join.
proc rails {} {
    global row rule rails band_mode
    set rails {}
    foreach type {n p} {
        set group [lmap device $row { expr {[dict get $device type] eq $type ? $device : [continue]} }]
        if {$group eq ""} continue
        set left [dict get [lindex $group 0] left]
        set right [dict get [lindex $group end] right]
        set net [dict get [lindex $group 0] body]
        set y [expr {(0.115 - $rule(rail)) / 2.0}]
        if {$band_mode} {
            rect m1 [expr {$left - 2.0}] [expr {-$rule(rail)}] [expr {$right + 2.0}] 0.115
            foreach device $group {
                set bottom [lindex [dict get $device ring] 1]
                lassign [dict get $device ring] ring_left - ring_right
                if {$bottom > 0 && $ring_right - $ring_left > 2.0} { rect m1 [expr {$ring_left + 0.5}] 0 [expr {$ring_right - 0.5}] [expr {$bottom + 0.115}] }
            }
            lappend rails [list $net [expr {$left - 1.5}] [expr {$right + 1.5}] [frame_y $y] [expr {$left - 2.0}] [expr {$right + 2.0}]]
        } else {
            set exit [expr {$type eq "n" ? $left - 1.5 : $right + 1.5}]
            rect m1 [expr {min($left, $exit - 0.5)}] [expr {-$rule(rail)}] [expr {max($right, $exit + 0.5)}] 0.115
            via $exit $y 1 4 0.9
            lappend rails [list $net $exit $y [expr {$type eq "n" ? $exit + 0.8 : $exit - 0.8}]]
        }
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
set band_mode 0

# Assign the channel's tracks and draw stubs, tracks and the exits of the ports.
# Ports leave at one end of their tracks, the right unless told, through a stack up to m4.
# Those listed in at_stub leave upwards from the top of their first stub instead.
proc channel {ports {widths {}} {side right} {at_stub {}}} {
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
        if {![info exists span($net)] || $net in $supplies || $net in $at_stub} continue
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
    foreach net $at_stub {
        set x [lindex [lsearch -inline -index 0 $stubs $net] 1]
        lassign $tracks($net) track
        via $x $track 3 4
        dict set exits $net [list $x $track]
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
    global exits pins extent
    select top cell
    expand
    select clear
    set extent($name) [cell_box]
    set pins($name) $exits
    puts "CELL $name $extent($name)"
}

# The devices of a table, in its order, with the matched pairs split into their units.
# Options: matched pairs as {A B pattern} with A and B devices of the table, mirrored
# devices, resistors as {name length upper lower}, which close the NMOS group, and
# capacitors as {name W L plate bottom}, which end the row.
proc table_row {table options} {
    global row
    set pairs [expr {[dict exists $options matched] ? [dict get $options matched] : {}}]
    set mirrored [expr {[dict exists $options mirrored] ? [dict get $options mirrored] : {}}]
    set row {}
    set lines [dict create]
    foreach {device type width length count fingers drain gate source} $table {
        dict set lines $device [list $type [finger_width $device $width $count $fingers] $length $fingers $drain $gate $source]
    }
    set drawn {}
    dict for {device line} $lines {
        if {$device in $drawn} continue
        set pair [lsearch -inline -index 0 $pairs $device]
        if {$pair eq ""} {
            mos $device {*}$line [expr {$device in $mirrored}]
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
    return $row
}

# A one-row cell from its device table. Options as for table_row, and widths of nets,
# the end where the ports leave (exits) and the ports that leave from a stub (at_stub).
proc mos_cell {name table ports {options {}}} {
    global row
    set widths [expr {[dict exists $options widths] ? [dict get $options widths] : {}}]
    set side [expr {[dict exists $options exits] ? [dict get $options exits] : "right"}]
    set at_stub [expr {[dict exists $options at_stub] ? [dict get $options at_stub] : {}}]
    cell_begin $name
    set row [table_row $table $options]
    lay_row $widths
    channel $ports $widths $side $at_stub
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

# The band
#
# The input stage, both comparators, both output stages and Rc stand side by side in one
# band of two rows. The NMOS devices face up from a VSS rail below, and the PMOS devices,
# drawn upside down, face down from a VDD rail above, so that each leaf has its channel
# between its rows. The nets that run from leaf to leaf keep one level of the channel all
# along the band, and the top cell joins them with straight m2. A leaf's other nets are
# packed above those levels. In a cell of the band, y = 0 is the top of its NMOS devices.

# The shared levels from the bottom, each with the nets of the top cell that it carries
set band_levels {GN OUT1 VGN VGP {GP OUT}}
set band_widths {OUT 1.0}

# y and width of each net of the shared levels, and the top of the last level
proc shared_levels {} {
    global band_levels band_widths rule
    set found [dict create]
    set y 0.6
    set previous 0
    foreach level $band_levels {
        set width $rule(wire)
        foreach net $level { set width [expr {max($width, [net_width $net $band_widths])}] }
        set size [pad $width]
        set y [ongrid [expr {$y + $previous / 2.0 + $size / 2.0 + ($previous == 0 ? 0.2 : $rule(shared_space))}]]
        foreach net $level { dict set found $net [list $y $width] }
        set previous $size
    }
    return [list $found [expr {$y + $previous / 2.0}]]
}

# Lay one row of the band and return its stubs, its rail and the top of its devices.
proc band_row {devices widths start} {
    global row stubs rails
    if {![llength $devices]} { return [list {} {} 0] }
    set row $devices
    set stubs {}
    lay_row $widths $start
    set top 0
    foreach device $row { set top [expr {max($top, [dict get $device top])}] }
    return [list $stubs [lindex $rails 0] $top]
}

# The stubs of both rows, each marked with its row, n or p. A supply that a terminal
# needs gets a stub from its rail at the end nearer to the terminals.
proc band_stubs {lower upper lower_rail upper_rail} {
    global rule
    set all {}
    foreach stub $lower { lappend all [list {*}$stub n] }
    foreach stub $upper { lappend all [list {*}$stub p] }
    foreach rail [list $lower_rail $upper_rail] side {n p} {
        if {$rail eq ""} continue
        lassign $rail net left right y
        set users [lmap stub $all { expr {[lindex $stub 0] eq $net ? [lindex $stub 1] : [continue]} }]
        if {![llength $users]} continue
        set mean [mean $users]
        set x [expr {abs($mean - $left) < abs($mean - $right) ? $left : $right}]
        lappend all [list $net $x $y $rule(wire) $side rail]
    }
    return $all
}

# Tracks of a band cell. A stub from below must end under any stub from above at the same
# x, so a net of the shared levels that comes from above cannot pass over a net of the
# leaf's own that comes from below. Returns each net's track as {y width low high}, and
# the channel's top.
proc band_tracks {stubs fixed base edges left right widths} {
    global rule
    foreach side {n p} {
        set sorted [lsort -real -index 1 [lmap stub $stubs { expr {[lindex $stub 4] eq $side ? $stub : [continue]} }]]
        foreach a [lrange $sorted 0 end-1] b [lrange $sorted 1 end] {
            set need [expr {[pad [lindex $a 3]] / 2 + [pad [lindex $b 3]] / 2 + $rule(stub_space)}]
            if {[lindex $b 1] - [lindex $a 1] < $need - 0.001} {
                error "stubs of [lindex $a 0] and [lindex $b 0] at x = [lindex $a 1] and [lindex $b 1] are too close"
            }
        }
    }

    # Spans, with the shared nets run on to the leaf's edges
    array set span {}
    foreach stub $stubs {
        lassign $stub net x
        if {[info exists span($net)]} {
            lassign $span($net) low high
            set span($net) [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
        } else {
            set span($net) [list $x $x]
        }
    }
    dict for {net sides} $edges {
        if {![info exists span($net)]} { error "port $net has no terminal" }
        lassign $span($net) low high
        if {"left" in $sides} { set low [expr {min($low, $left)}] }
        if {"right" in $sides} { set high [expr {max($high, $right)}] }
        set span($net) [list $low $high]
    }

    # Nets that must lie above others
    foreach net [array names span] { set after($net) {} }
    foreach a $stubs {
        lassign $a net_a xa - width_a side_a
        if {$side_a ne "n"} continue
        foreach b $stubs {
            lassign $b net_b xb - width_b side_b
            if {$side_b ne "p" || $net_a eq $net_b} continue
            set need [expr {[pad $width_a] / 2 + [pad $width_b] / 2 + $rule(stub_space)}]
            if {abs($xa - $xb) >= $need} continue
            set fixed_a [dict exists $fixed $net_a]
            set fixed_b [dict exists $fixed $net_b]
            if {$fixed_a && $fixed_b} {
                if {[lindex [dict get $fixed $net_b] 0] - [lindex [dict get $fixed $net_a] 0] < $need} {
                    error "stubs of $net_a and $net_b cross at x = $xa"
                }
            } elseif {$fixed_b} {
                error "stub of $net_a at x = $xa would cross $net_b"
            } elseif {!$fixed_a && $net_a ni $after($net_b)} {
                lappend after($net_b) $net_a
            }
        }
    }

    # The leaf's own nets, each after those that must lie below it, two levels apart
    set rest [lsort [lmap net [array names span] { expr {[dict exists $fixed $net] ? [continue] : $net} }]]
    set order {}
    while {[llength $rest]} {
        set ready [lmap net $rest { expr {[llength [lmap other $after($net) { expr {$other in $order ? [continue] : $other} }]] ? [continue] : $net} }]
        if {![llength $ready]} { error "stubs cross in a cycle among $rest" }
        lappend order {*}[lsort -command [list compare_spans [array get span]] $ready]
        set rest [lmap net $rest { expr {$net in $ready ? [continue] : $net} }]
    }
    set levels {}
    foreach net $order {
        lassign $span($net) low high
        set lowest 0
        foreach other $after($net) { set lowest [expr {max($lowest, $level_of($other) + 2)}] }
        for {set i $lowest} {$i < [llength $levels]} {incr i} {
            set free 1
            foreach other [lindex $levels $i] {
                lassign $span($other) olow ohigh
                if {$low < $ohigh + 1.0 && $high > $olow - 1.0} { set free 0 }
            }
            if {$free} break
        }
        while {[llength $levels] <= $i} { lappend levels {} }
        lset levels $i [concat [lindex $levels $i] [list $net]]
        set level_of($net) $i
    }

    set tracks [dict create]
    dict for {net level} $fixed {
        if {[info exists span($net)]} { dict set tracks $net [list [lindex $level 0] [net_width $net $widths] {*}$span($net)] }
    }
    set y $base
    set previous 0
    foreach level $levels {
        set width $rule(wire)
        foreach net $level { set width [expr {max($width, [net_width $net $widths])}] }
        if {$previous == 0} {
            set y [ongrid [expr {$y + $rule(stub_space) + [pad $width] / 2.0}]]
            set size [expr {max($width, 0.38)}]
        } else {
            set size [expr {max($width, 0.38)}]
            set y [ongrid [expr {$y + $previous / 2.0 + $size / 2.0 + $rule(track_space)}]]
        }
        foreach net $level { dict set tracks $net [list $y [net_width $net $widths] {*}$span($net)] }
        set previous $size
    }
    return [list $tracks [expr {$y + $previous / 2.0}]]
}

proc compare_spans {spans a b} {
    return [expr {[lindex [dict get $spans $a] 0] < [lindex [dict get $spans $b] 0] ? -1 : 1}]
}

# A leaf of the band from its device table: the ports, their nets in the top cell, and
# the ports whose tracks run on to the leaf's left or right edge. Options as for
# mos_cell, and a resistor along x ("across") that closes the NMOS row.
proc band_cell {name table ports nets edges {options {}}} {
    global row stubs rails frame drawing band_mode band_info rule
    set widths [expr {[dict exists $options widths] ? [dict get $options widths] : {}}]
    cell_begin $name
    set devices [table_row $table $options]
    if {[dict exists $options across]} {
        set row $devices
        resistor_across {*}[dict get $options across]
        set devices $row
    }
    # A MIM capacitor opens the upper row, since the top cell's m4 stubs rise past the lower
    # row to the channel.
    set lower [lmap device $devices { expr {[dict get $device type] eq "n" ? $device : [continue]} }]
    set upper [concat [lmap device $devices { expr {[dict get $device type] eq "c" ? $device : [continue]} }] \
        [lmap device $devices { expr {[dict get $device type] eq "p" ? $device : [continue]} }]]
    lassign [shared_levels] levels base
    set fixed [dict create]
    dict for {port net} $nets {
        if {[dict exists $levels $net]} { dict set fixed $port [dict get $levels $net] }
    }
    set band_mode 1

    # Both rows are laid first without drawing, to align their right ends and to find a
    # shift of the upper row under which the stubs can be given tracks.
    set drawing 0
    set frame {1 0}
    lassign [band_row $lower $widths 0] - lower_rail lower_top
    lassign [band_row $upper $widths 0] - upper_rail upper_top
    set lower_right [lindex $lower_rail 5]
    set upper_right [expr {[llength $upper_rail] ? [lindex $upper_rail 5] : $lower_right}]
    set lower_start [expr {max(0, $upper_right - $lower_right)}]
    set upper_start [expr {max(0, $lower_right - $upper_right)}]
    lassign [band_row $lower $widths $lower_start] lower_stubs lower_rail
    set found ""
    for {set try 0} {$try < 24} {incr try} {
        set shift [expr {$upper_start + ($try % 2 ? -1 : 1) * 0.35 * (($try + 1) / 2)}]
        lassign [band_row $upper $widths $shift] upper_stubs upper_rail
        set left [lindex $lower_rail 4]
        set right [lindex $lower_rail 5]
        if {[llength $upper_rail]} {
            set left [expr {min($left, [lindex $upper_rail 4])}]
            set right [expr {max($right, [lindex $upper_rail 5])}]
        }
        set all [band_stubs $lower_stubs $upper_stubs $lower_rail $upper_rail]
        if {![catch {band_tracks $all $fixed $base $edges $left $right $widths} result]} {
            set found $result
            break
        }
        set problem $result
    }
    if {$found eq ""} { error "$name: $problem" }
    lassign $found tracks top

    # Now drawn: the lower row with its devices' tops on y = 0, the upper row upside down
    # just above the channel
    set drawing 1
    set frame [list 1 [expr {-$lower_top}]]
    lassign [band_row $lower $widths $lower_start] lower_stubs lower_rail
    set frame [list -1 [expr {$top + 0.6 + $upper_top}]]
    lassign [band_row $upper $widths $shift] upper_stubs upper_rail
    set frame {1 0}
    set band_mode 0
    set all [band_stubs $lower_stubs $upper_stubs $lower_rail $upper_rail]

    set extents {}
    foreach stub $all {
        lassign $stub net x start width side kind
        lassign [dict get $tracks $net] track
        wire m3 $width [list $x $start $x $track]
        if {$kind eq "rail"} { via $x $start 1 3 } else { via $x $start 2 3 [via_size $width] }
        via $x $track 2 3 [via_size $width]
        lappend extents [list $x [expr {min($start, $track)}] [expr {max($start, $track)}] $width $net]
    }
    dict for {net track} $tracks {
        lassign $track y width low high
        wire m2 $width [list $low $y $high $y]
    }

    # Stubs of one net from both rows may meet on their track closer than two pads may
    # stand, and their pads are then joined.
    foreach a $all {
        lassign $a net xa - width_a side_a
        if {$side_a ne "n"} continue
        foreach b $all {
            lassign $b net_b xb - width_b side_b
            if {$side_b ne "p" || $net_b ne $net || $xa == $xb} continue
            set size [expr {max([pad $width_a], [pad $width_b])}]
            if {abs($xa - $xb) >= $size + $rule(stub_space)} continue
            lassign [dict get $tracks $net] y
            rect m3 [expr {min($xa, $xb)}] [expr {$y - $size / 2.0}] [expr {max($xa, $xb)}] [expr {$y + $size / 2.0}]
        }
    }

    # Ports on their tracks, at the end that runs on, or on their rails
    set index 0
    set rail_of [dict create]
    foreach rail [list $lower_rail $upper_rail] side {n p} {
        if {$rail ne ""} { dict set rail_of $side [list [lindex $rail 3] [lindex $rail 4] [lindex $rail 5] [lindex $rail 0]] }
    }
    foreach port $ports {
        incr index
        if {[dict exists $tracks $port]} {
            lassign [dict get $tracks $port] y width low high
            set sides [expr {[dict exists $edges $port] ? [dict get $edges $port] : {}}]
            pin $port m2 [expr {"right" in $sides ? $high - 0.2 : $low + 0.2}] $y $index
            continue
        }
        set rail [lsearch -inline -index 3 [dict values $rail_of] $port]
        if {$rail eq ""} { error "$name: port $port reaches neither a track nor a rail" }
        lassign $rail y low
        pin $port m1 [expr {$low + 0.5}] $y $index
    }
    set band_info($name) [dict create tracks $tracks stubs $extents rails $rail_of]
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

# Tracks on m3 in the channel under the band, stubs on m4. Where a stub from below and one
# from above share an x, the lower one's track must lie below the upper one's, so nets are
# packed in that order. Returns the channel's top.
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
            if {$side_a ne "below" || $side_b ne "above" || $net_a eq $net_b} continue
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

# A landing: the top of an m4 stub that rises from the channel below the band onto a track
# of a band leaf. Its m3 pad keeps clear of every stub of another net that passes its
# level, and its m4 of the other landings. Returns the free x nearest the wanted one, and
# the y.
proc landing {net segments wanted blocked taken} {
    global rule
    set best ""
    foreach segment $segments {
        lassign $segment y low high
        set near {}
        set own {}
        foreach stub $blocked {
            lassign $stub x bottom top width other
            set reach [expr {[pad $width] / 2.0 + $rule(stub_space) + 0.25}]
            if {$y + $reach > $bottom && $y - $reach < $top} { lappend near [list $x $reach $other] }
            if {$other eq $net && $x >= $low && $x <= $high} { lappend own $x }
        }
        # On the net's own stub the stacks coincide.
        set candidates $own
        for {set k 0} {$k <= int(($high - $low) / 0.05)} {incr k} { lappend candidates [ongrid [expr {$low + 0.05 * $k}]] }
        foreach x $candidates {
            if {$best ne "" && abs($x - $wanted) >= abs([lindex $best 0] - $wanted)} continue
            set free 1
            foreach entry [concat $near $taken] {
                lassign $entry other reach name
                if {abs($x - $other) < $reach && !($name eq $net && $x == $other)} { set free 0; break }
            }
            if {$free} { set best [list $x $y] }
        }
    }
    if {$best eq ""} { error "no free landing for $net" }
    return $best
}

# m1 from the end of one rail to the start of the next, with a step in the gap if their
# heights differ
proc join_rails {from to y0} {
    global rule
    lassign $from y1 - high
    lassign $to y2 low
    set middle [expr {($high + $low) / 2.0}]
    wire m1 $rule(rail) [list [expr {$high - 0.5}] [expr {$y0 + $y1}] $middle [expr {$y0 + $y1}] \
        $middle [expr {$y0 + $y2}] [expr {$low + 0.5}] [expr {$y0 + $y2}]]
}

# The buffer: the band of the input stage, the comparators, the output stages and Rc
# above, bias and the clamp below, with a channel between them that brings the bias lines,
# the clamp's outputs and the supplies up to the band.
proc top_cell {} {
    global top_pins top_track extent pins band_info band_nets band_order rule
    cell_begin rakline
    set top_pins {}
    array unset top_track
    set widths {VDD 2.0 VSS 2.0}
    set stubs {VDD 1.0 VSS 1.0}

    # Band, left to right, with room for the supply landings at its left end and before Rc
    set x 0
    set origin [dict create]
    foreach cell $band_order {
        if {$cell eq "rcomp"} { set x [expr {$x + 3.5}] }
        dict set origin $cell [expr {$x - [lindex $extent($cell) 0]}]
        set x [expr {$x + [width_of $cell] + $rule(leaf_gap)}]
    }

    # The clamp's switches stand under the comparators, and bias left of the clamp.
    set switches 0
    foreach net {GP GN VGN VGP} { set switches [expr {$switches + [lindex [dict get $pins(clamp) $net] 0] / 4.0}] }
    set middle [expr {([dict get $origin cmp_pull] + [lindex $extent(cmp_pull) 0] + \
        [dict get $origin cmp_push] + [lindex $extent(cmp_push) 2]) / 2.0}]
    set clamp_x [expr {$middle - ($switches - [lindex $extent(clamp) 0])}]
    set bias_x [expr {$clamp_x - 4.0 - [width_of bias]}]
    set shift [expr {max(6.0, -$bias_x)}]
    set origin [dict map {cell x} $origin { expr {$x + $shift} }]
    set clamp_x [expr {$clamp_x + $shift}]
    set bias_x [expr {$bias_x + $shift}]

    set box [put bias $bias_x 0 below {VDD VDD VSS VSS IBIAS IBIAS VBN IBIAS VBNC VBNC VBP VBP VBPC VBPC VFN VFN VFP VFP VRN VRN VRP VRP}]
    set floor [lindex $box 3]
    set right [lindex $box 2]
    set box [put clamp $clamp_x 0 below {VDD VDD VSS VSS VBN IBIAS VFN VFN VFP VFP GP GP GN GN VGN VGN VGP VGP}]
    set floor [expr {max($floor, [lindex $box 3])}]
    set right [expr {max($right, [lindex $box 2], [dict get $origin rcomp] + [lindex $extent(rcomp) 2]) + 4.0}]

    # Tracks and stubs of the band in the top cell's x, and the band's y
    set blocked {}
    set segments [dict create]
    set lowest 0
    foreach cell $band_order {
        set dx [dict get $origin $cell]
        set lowest [expr {min($lowest, [lindex $extent($cell) 1])}]
        set nets [dict get $band_nets $cell]
        foreach stub [dict get $band_info($cell) stubs] {
            lassign $stub x bottom top width net
            set net [expr {[dict exists $nets $net] ? [dict get $nets $net] : "$cell/$net"}]
            lappend blocked [list [expr {$x + $dx}] $bottom $top $width $net]
        }
        dict for {port net} [dict get $band_nets $cell] {
            if {![dict exists $band_info($cell) tracks $port]} continue
            lassign [dict get $band_info($cell) tracks $port] y width low high
            dict lappend segments $net [list $y [expr {$low + $dx}] [expr {$high + $dx}] $width]
        }
    }

    # Supply landings at the band's left end and in the gap before Rc
    set rails_of [dict create]
    foreach cell $band_order {
        dict for {side rail} [dict get $band_info($cell) rails] {
            lassign $rail y low high
            dict set rails_of $cell $side [list $y [expr {$low + [dict get $origin $cell]}] [expr {$high + [dict get $origin $cell]}]]
        }
    }
    lassign [dict get $rails_of input_stage n] vss_y vss_low
    lassign [dict get $rails_of input_stage p] vdd_y vdd_low
    set supplies [list [list VSS [expr {$vss_low - 1.0}] $vss_y $vss_low] \
        [list VDD [expr {min($vss_low, $vdd_low) - 3.0}] $vdd_y $vdd_low]]
    lassign [dict get $rails_of stage_drive n] vss_y - vss_high
    lassign [dict get $rails_of stage_drive p] vdd_y - vdd_high
    lappend supplies [list VSS [expr {$vss_high + 1.0}] $vss_y $vss_high] [list VDD [expr {$vss_high + 4.0}] $vdd_y $vdd_high]
    set taken {}
    foreach supply $supplies {
        lassign $supply net x
        lappend taken [list $x [expr {[pad 1.0] / 2.0 + $rule(stub_space) + 0.25}] ""]
    }

    # Landings of the bias lines and the clamp's outputs, each near the nets' stubs below
    set landings {}
    foreach net {GP GN VGN VGP IBIAS VBNC VBP VBPC VFN VFP VRN VRP} {
        set below [lmap pin $top_pins { expr {[lindex $pin 0] eq $net ? [lindex $pin 1] : [continue]} }]
        set wanted [mean $below]
        lassign [landing $net [dict get $segments $net] $wanted $blocked $taken] x y
        lappend taken [list $x [expr {0.25 + $rule(stub_space) + 0.5}] ""]
        lappend landings [list $net $x $y]
    }

    # The channel needs only the x of the landings, so it is sized first.
    set bottom_pins $top_pins
    foreach entry [concat $landings $supplies] {
        lassign $entry net x
        lappend top_pins [list $net $x 0 above]
    }
    set edges {VDD left VSS left IBIAS left}
    set ceiling [top_tracks [expr {$floor + 1.0}] $widths $stubs $edges -4.0 $right]
    set y0 [expr {$ceiling - $lowest}]
    set top_pins $bottom_pins
    foreach entry [concat $landings $supplies] {
        lassign $entry net x y
        lappend top_pins [list $net $x [expr {$y0 + $y}] above]
    }
    top_wires $widths $stubs

    # Band leaves, the landings' stacks, the supplies' ends of rail, and the rails joined
    foreach cell $band_order { place $cell [dict get $origin $cell] $y0 }
    foreach entry $landings {
        lassign $entry net x y
        via $x [expr {$y0 + $y}] 2 4
    }
    foreach supply $supplies {
        lassign $supply net x y end
        via $x [expr {$y0 + $y}] 1 4 0.9
        wire m1 $rule(rail) [list $x [expr {$y0 + $y}] $end [expr {$y0 + $y}]]
    }
    foreach side {n p} {
        set previous ""
        foreach cell $band_order {
            if {![dict exists $rails_of $cell $side]} continue
            set rail [dict get $rails_of $cell $side]
            if {$previous ne ""} { join_rails $previous $rail $y0 }
            set previous $rail
        }
    }

    # Shared nets from leaf to leaf, IN from the left edge and OUT to the right edge
    set shared [dict create]
    foreach net {GN OUT1 VGN VGP GP OUT} {
        set low 1e9
        set high -1e9
        set size 0
        foreach segment [dict get $segments $net] {
            lassign $segment y from to width
            set low [expr {min($low, $from)}]
            set high [expr {max($high, $to)}]
            set size [expr {max($size, $width)}]
        }
        if {$net eq "OUT"} { set high $right }
        wire m2 $size [list $low [expr {$y0 + $y}] $high [expr {$y0 + $y}]]
        dict set shared $net [list [expr {$y0 + $y}] $low $high]
    }
    lassign [lindex [dict get $segments IN] 0] y from
    wire m2 $rule(wire) [list -4.0 [expr {$y0 + $y}] $from [expr {$y0 + $y}]]
    dict set shared IN [list [expr {$y0 + $y}] -4.0 $from]

    # Ports at the ends of their tracks, and the probed nets on theirs
    set index 0
    foreach net {VDD VSS IBIAS} {
        incr index
        lassign $top_track($net) track width low high
        pin $net m3 [expr {$low + 0.5}] $track $index
    }
    lassign [dict get $shared IN] y low high
    pin IN m2 [expr {$low + 0.5}] $y [incr index]
    lassign [dict get $shared OUT] y low high
    pin OUT m2 [expr {$high - 0.5}] $y [incr index]
    foreach net {OUT1 VGN VGP GP GN} {
        lassign [dict get $shared $net] y low high
        pin $net m2 [expr {($low + $high) / 2.0}] $y
    }
    foreach net {VBNC VBP VBPC VFN VFP} {
        lassign $top_track($net) track width low high
        pin $net m3 [expr {($low + $high) / 2.0}] $track
    }
    cell_end rakline
}

# Device tables: name, type, W and L of one schematic instance, how many instances the
# drawn device stands for, its fingers, and its drain, gate and source. In the band, the
# NMOS lines form the lower row and the PMOS lines the upper row, each in table order.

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
    mn6    n  1    8    1  1  VRP   VBN   VSS
    mp6    p  0.42 1.2  1  1  VRP   VRP   VDD
    mp5a   p  2    1    1  1  fp1   fp1   VDD
    mp5b   p  4    0.5  1  1  VFP   VFP   fp1
    mp4    p  6    8    1  1  VFN   VBP   VDD
    mp1    p  6    8    1  1  pref2 VBP   VDD
    mp1c   p  6    1    1  1  VBP   VBPC  pref2
    mp2    p  3    8    1  1  VBNC  VBP   VDD
    mp3d   p  4    1    1  1  VBPC  VBPC  pcas2
    mp3s   p  1    18   1  1  pcas2 VBPC  VDD
}

# Tails, pairs, summing mirror, cascodes, floating control and rest loads. The devices on
# GP and GN close both rows at the right, next to the comparators, and mln3, mln2, mln1
# and mlp1 are mirrored so that the rest loads' drains face that group. The pairs and the
# fold sources are split into units of two fingers each, so that every unit keeps its
# drain between its fingers as the schematic's two-finger device does.
set input_stage {
    mnt    n  8     8    1  1  tn    VBN   VSS
    mns1   n  4     1    1  1  fa    VBNC  tn
    mn1    n  20    3    1  4  fa    INP   tn
    mn2    n  20    3    1  4  fb    INN   tn
    mns2   n  4     1    1  1  fb    VBNC  tn
    mna    n  1.2   3.3  1  1  ba    gni   VSS
    mnb    n  1.2   3.3  1  1  bb    gni   VSS
    mnca   n  4     1    1  1  gni   VBNC  ba
    mnfa   n  4     0.5  1  1  gpi   VFN   gni
    mln3   n  0.42  20   1  1  nl2   VDD   VRN
    mln2   n  0.42  20   1  1  nl1   VDD   nl2
    mln1   n  0.42  20   1  1  GN    VDD   nl1
    mncb   n  4     1    1  1  GN    VBNC  bb
    mnfb   n  4     0.5  1  1  GP    VFN   GN
    mpt    p  24    8    1  2  tp    VBP   VDD
    mpa    p  36    8    1  4  fa    VBP   VDD
    mpb    p  36    8    1  4  fb    VBP   VDD
    mps1   p  8     1    1  1  ba    VBPC  tp
    mp1    p  40    3    1  4  ba    INP   tp
    mp2    p  40    3    1  4  bb    INN   tp
    mps2   p  8     1    1  1  bb    VBPC  tp
    mpca   p  6     1    1  1  gpi   VBPC  fa
    mpfa   p  8     0.5  1  1  gni   VFP   gpi
    mlp1   p  0.42  20   1  1  GP    VSS   VRP
    mpcb   p  6     1    1  1  GP    VBPC  fb
    mpfb   p  8     0.5  1  1  GN    VFP   GP
    mlp2   p  0.42  20   1  1  GP    VSS   VRP
}
set input_matched {
    {mn1 mn2 ABBA}
    {mna mnb AB}
    {mpa mpb ABBA}
    {mp1 mp2 ABBA}
}

# The comparators' devices take the finger widths of the devices that they mirror, the
# class-AB references in bias and the output stages, with one exception. The NMOS on GN
# have fingers of 2 um, twice those of mn4a, since a finger of a multi-finger device needs
# 1.2 um for its two straps. The devices that drive VGN and VGP are mirrored, so that
# their drains face the output stages.
set cmp_pull {
    mn  n  10   1    1  5   VGN  GN   VSS
    md  n  7    0.5  1  2   VGN  VGN  nd
    mp  p  12   1    1  6   VGN  GP   VDD
}
set cmp_push {
    mn  n  4   1    1  2  VGP  GN   VSS
    mp  p  16  1    1  8  VGP  GP   VDD
    md  p  16  0.5  1  4  VGP  VGP  pd
}

# Diode source resistors, about 1.3 and 1 kohm
set diode_resistor {pull 4.5 push 3.5}

# Miller capacitors, top plate first
set pull_capacitor {cc 4.4 3.65 VGN GP}
set push_capacitor {cc 4.4 3.65 VGP GN}

set stage_loop {
    mn  n  3.5  0.5  1  1  OUT1 VGN sn
    mp  p  8    0.5  1  2  OUT1 VGP sp
}

# Source resistors, about 2.2 kohm
set source_resistor 9

# six loop stages, drawn as one device of each type with the loop stage's fingers
set stage_drive {
    mn  n  3.5  0.5  6  6   OUT VGN VSS
    mp  p  8    0.5  6  12  OUT VGP VDD
}

# Rc length in um, about 15 kohm
set rcomp_length 64

# The switches on GP, GN, VGN and VGP stand together, and their ports leave upwards from
# their stubs, so that the clamp adds only short stubs to the fast nets.
set clamp {
    mns   n  8     8    1  1  nhold  VBN    VSS
    min   n  1     1    1  1  hold   nhold  VSS
    mcfn  n  0.42  0.5  1  1  VFN    nhold  VSS
    mcgn  n  0.42  0.5  1  1  VGN    nhold  VSS
    mcn   n  0.42  0.5  1  1  GN     nhold  VSS
    mcp   p  0.42  0.5  1  1  GP     hold   VDD
    mcgp  p  0.42  0.5  1  1  VGP    hold   VDD
    mcfp  p  0.42  0.5  1  1  VFP    hold   VDD
    mip   p  0.42  4    1  1  hold   nhold  VDD
    mpf   p  0.42  1    1  1  nhold  hold   pu2
    mpu2  p  0.42  20   1  1  pu2    VBN    pu1
    mpu1  p  0.42  20   1  1  pu1    VBN    VDD
}
set clamp_capacitors {
    {cup  4  4  nhold  VDD}
    {cdn  4  4  hold   VSS}
}

# The band from left to right: each leaf's ports with their nets in the top cell, and the
# ports whose tracks run on to the leaf's edges
set band_order {input_stage cmp_pull cmp_push stage_loop stage_drive rcomp}
set band_nets {
    input_stage {VDD VDD VSS VSS INP IN INN OUT1 VBN IBIAS VBNC VBNC VBP VBP VBPC VBPC VFN VFN VFP VFP VRN VRN VRP VRP GP GP GN GN}
    cmp_pull {VDD VDD VSS VSS GP GP GN GN VGN VGN}
    cmp_push {VDD VDD VSS VSS GP GP GN GN VGP VGP}
    stage_loop {VDD VDD VSS VSS VGP VGP VGN VGN OUT1 OUT1}
    stage_drive {VDD VDD VSS VSS VGP VGP VGN VGN OUT OUT}
    rcomp {OUT1 OUT1 OUT OUT VSS VSS}
}
set band_edges {
    input_stage {INP left INN right GP right GN right}
    cmp_pull {GP {left right} GN {left right} VGN right}
    cmp_push {GP left GN left VGP right}
    stage_loop {VGN {left right} VGP {left right} OUT1 {left right}}
    stage_drive {VGN left VGP left OUT right}
    rcomp {OUT1 left OUT right}
}

proc band_leaf {name table options} {
    global band_nets band_edges
    set nets [dict get $band_nets $name]
    band_cell $name $table [dict keys $nets] $nets [dict get $band_edges $name] $options
}

mos_cell bias $bias {VDD VSS IBIAS VBN VBNC VBP VBPC VFN VFP VRN VRP}
mos_cell clamp $clamp {VDD VSS VBN VFN VFP GP GN VGN VGP} \
    [dict create capacitors $clamp_capacitors exits left at_stub {GP GN VGN VGP}]
band_leaf input_stage $input_stage [dict create matched $input_matched mirrored {mln3 mln2 mln1 mlp1}]
band_leaf cmp_pull $cmp_pull [dict create resistors [list [list rd [dict get $diode_resistor pull] nd VSS]] \
    capacitors [list $pull_capacitor] mirrored {mn mp}]
band_leaf cmp_push $cmp_push [dict create resistors [list [list rd [dict get $diode_resistor push] VDD pd]] \
    capacitors [list $push_capacitor] mirrored {mn mp}]
band_leaf stage_loop $stage_loop [dict create resistors [list \
    [list rn $source_resistor sn VSS] [list rp $source_resistor VDD sp]]]
band_leaf stage_drive $stage_drive {widths {OUT 1.0}}
band_leaf rcomp {} [dict create across [list rc $rcomp_length OUT1 OUT] widths {OUT 1.0}]

top_cell

# One GDS for every cell. Magic drops a res_high_po's RPM layer from any GDS written after
# the first that holds it, so the cells are never written one by one.
load rakline
gds write $out/rakline.gds
puts "LAYOUT WRITTEN $out/rakline.gds"

quit -noprompt
