# Rakline layout, SKY130 generated devices placed from tables and joined by explicit straps

set out [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout"}]
file mkdir $out

# OUT carries the panel's current.
set wide_nets {OUT 1.0}

# Via stacks, m1 to m4
array set via_cut {1 0.26 2 0.28 3 0.32}
array set via_pad {1 0.38 2 0.38 3 0.5 4 0.5}

# Geometry helpers
#
# Everything is drawn in the frame y' = sense * y + offset, so that the band's upper row
# is the lower row's drawing turned over.

set frame {1 0}

proc frame_y {y} { global frame; expr {[lindex $frame 0] * $y + [lindex $frame 1]} }

proc ongrid {value} { expr {round($value / 0.005) * 0.005} }
proc um {value} { format %.3fum [ongrid $value] }
proc lowest {values} { tcl::mathfunc::min {*}$values }
proc highest {values} { tcl::mathfunc::max {*}$values }

proc rect {layer x1 y1 x2 y2} {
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

# Manhattan path through {x y x y ...}, each segment extended by half the width
proc wire {layer width points} {
    set half [expr {$width / 2.0}]
    foreach {x1 y1} [lrange $points 0 end-2] {x2 y2} [lrange $points 2 end] {
        if {$x1 != $x2 && $y1 != $y2} { error "wire on $layer from ($x1, $y1) to ($x2, $y2) is not Manhattan" }
        rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
            [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
    }
}

# Via stack from metal level bottom to top. A size above the least gives a cut array.
proc via {x y bottom top {size 0}} {
    global via_cut via_pad
    for {set level $bottom} {$level <= $top} {incr level} {
        square m$level $x $y [expr {max($size + 0.24, $via_pad($level))}]
    }
    for {set level $bottom} {$level < $top} {incr level} {
        square via$level $x $y [expr {max($size, $via_cut($level))}]
    }
}

# Metal around the via that a wire of this width ends on, and the via's size
proc pad {width {least 0.5}} { expr {$width > 0.5 ? $width + 0.24 : $least} }
proc via_size {width} { expr {$width > 0.5 ? $width : 0} }

proc net_width {net} {
    global wide_nets
    expr {[dict exists $wide_nets $net] ? [dict get $wide_nets $net] : 0.3}
}

proc pin {name layer x y {index 0}} {
    set y [frame_y $y]
    box values [um [expr {$x - 0.05}]] [um [expr {$y - 0.05}]] [um [expr {$x + 0.05}]] [um [expr {$y + 0.05}]]
    label $name c $layer
    if {$index > 0} { port make $index }
}

proc place {cell x y {orient 0}} {
    global frame
    set y [frame_y $y]
    if {[lindex $frame 0] < 0} { set orient [expr {$orient eq "0" ? "v" : "${orient}v"}] }
    box values [um $x] [um $y] [um $x] [um $y]
    set instance [getcell $cell $orient child 0 0 parent [um $x] [um $y]]
    select clear
    return $instance
}

# Magic names a generated cell by a hash of its parameters, and two different devices can
# get one name, the second then being drawn into the first one's cell. On a clash we write
# the length with one more zero, which is the same device under another name.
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

# Ring centre line and outline of a generated cell, about its own origin
proc ring_of {cell} {
    set scale [cif scale out]
    return [lmap value [cellname property $cell FIXED_BBOX] { expr {$value * $scale} }]
}

proc outline_of {cell} {
    global outline frame
    if {![info exists outline($cell)]} {
        set kept $frame
        set frame {1 0}
        select cell [place $cell 0 0]
        set scale [cif scale out]
        set outline($cell) [lmap value [box values] { expr {$value * $scale} }]
        delete
        select clear
        set frame $kept
    }
    return $outline($cell)
}

# Devices

proc finger_width {name width count fingers} {
    set finger [expr {round(100.0 * $width * $count / $fingers) / 100.0}]
    if {abs($finger * $fingers / ($width * $count) - 1) > 0.002} {
        error "$name: $fingers fingers of $finger um do not make [expr {$width * $count}] um"
    }
    return $finger
}

proc device {name type width length count fingers drain gate source {mirror 0}} {
    set record [dict create name $name type n body VSS l $length mirror $mirror drain $drain gate $gate source $source \
        kind [dict get {n mos p mos r res rx across c cap} $type]]
    switch $type {
        n - p {
            # A source on the body is tied to the ring's side, and the ring's bottom carries the rail.
            set body [expr {$type eq "n" ? "VSS" : "VDD"}]
            set finger [finger_width $name $width $count $fingers]
            set tie [expr {$source eq $body ? 80 : 0}]
            set record [dict merge $record [dict create type $type body $body w $finger nf $fingers]]
            set cell [generated sky130_fd_pr__${type}fet_g5v0d10v5 [list w $finger l $length nf $fingers viagb 100 \
                viagr [expr {$mirror ? 0 : $tie}] viagl [expr {$mirror ? $tie : 0}]]]
        }
        r { set cell [generated sky130_fd_pr__res_high_po_1p41 [list l $length viagb 100]] }
        rx { set cell [generated sky130_fd_pr__res_high_po_1p41 [list l $length viagr 100]] }
        c {
            set record [dict merge $record {type c body ""}]
            set cell [generated sky130_fd_pr__cap_mim_m3_1 [list w $width l $length]]
        }
    }
    return [dict merge $record [dict create cell $cell]]
}

# A matched pair {A B pattern} is drawn where A stands in the table, as units in the
# pattern's order between two one-finger dummies tied to the body.
proc table_devices {table {matched {}} {mirrored {}}} {
    set lines [dict create]
    foreach {name type width length count fingers drain gate source} $table {
        dict set lines $name [list $type $width $length $count $fingers $drain $gate $source]
    }
    set devices {}
    set done {}
    dict for {name line} $lines {
        if {$name in $done} continue
        set pair [lsearch -inline -index 0 $matched $name]
        if {$pair eq ""} {
            lappend devices [device $name {*}$line [expr {$name in $mirrored}]]
            continue
        }
        lassign $pair first second pattern
        lassign [dict get $lines $first] type width length count fingers
        set finger [finger_width $first $width $count $fingers]
        set body [expr {$type eq "n" ? "VSS" : "VDD"}]
        lappend devices [device ${first}_dummy $type $finger $length 1 1 $body $body $body]
        set index 0
        foreach letter [split $pattern ""] {
            set unit [expr {$letter eq "A" ? $first : $second}]
            lassign [dict get $lines $unit] type width length count fingers drain gate source
            set share [expr {$fingers / [llength [lsearch -all [split $pattern ""] $letter]]}]
            set finger [finger_width $unit $width $count $fingers]
            lappend devices [device ${unit}_[incr index] $type [expr {$finger * $share}] $length 1 $share $drain $gate $source]
        }
        lappend devices [device ${second}_dummy $type $finger $length 1 1 $body $body $body]
        lappend done $first $second
    }
    return $devices
}

# Outline, ring, orientation, and the heights of the ring's bottom and the top
proc device_frame {device} {
    set cell [dict get $device cell]
    set box [outline_of $cell]
    switch [dict get $device kind] {
        across {
            lassign [ring_of $cell] y1 x1 y2 x2
            lassign $box b1 a1 b2 a2
            return [list [list $a1 $b1 $a2 $b2] [list $x1 $y1 $x2 $y2] 90 $y1 $b2]
        }
        cap { return [list $box $box 0 [expr {[lindex $box 1] - 0.6}] [expr {[lindex $box 3] + 2.0}]] }
        default {
            set ring [ring_of $cell]
            return [list $box $ring 0 [lindex $ring 1] [lindex $box 3]]
        }
    }
}

# Terminal stubs: net, x, y where the stub starts, width, and the lowest metal at the start
proc stub {net x y width {bottom 2}} {
    global stubs
    lappend stubs [list $net [ongrid $x] [ongrid [frame_y $y]] $width $bottom]
}

# m2 strap between the vias at its ends, so that wide fingers keep neighbours apart
proc strap {from to y width} { rect m2 $from [expr {$y - $width / 2.0}] $to [expr {$y + $width / 2.0}] }

# Gate bar, finger straps and stubs of a MOS
proc wire_mos {device} {
    dict with device {}
    set side [expr {$mirror ? -1 : 1}]
    set pitch [expr {$l + 0.29}]
    lassign $ring left bottom right
    set near [expr {$mirror ? $x - $right : $left - $x}]
    set far [expr {$mirror ? $x - $left : $right - $x}]
    set drains {}
    set sources {}
    for {set k 0} {$k <= $nf} {incr k} {
        set column [expr {($k - $nf / 2.0) * $pitch}]
        if {($k + $nf) % 2 == 1} { lappend drains $column } else { lappend sources $column }
    }
    set drain_y $y
    set source_y $y
    if {$nf > 1} {
        if {$w < 1.2} { error "$name: fingers of $w um leave no room for two straps" }
        set drain_y [ongrid [expr {$y + $w / 4.0}]]
        set source_y [ongrid [expr {$y - $w / 4.0}]]
    }
    set strap_width [expr {$nf == 1 ? 0.3 : min(1.0, $w / 4.0)}]

    # gate bar over the top contacts
    set gate_y [expr {$y + $w / 2.0 + ($type eq "n" ? 0.275 : 0.32)}]
    set half [expr {($l - 0.04) / 2.0}]
    rect m1 [expr {$x - ($nf - 1) * $pitch / 2.0 - $half}] [expr {$gate_y - 0.115}] \
        [expr {$x + ($nf - 1) * $pitch / 2.0 + $half}] [expr {$gate_y + 0.115}]
    via $x [expr {$gate_y + 0.08}] 1 2
    stub $gate $x [expr {$gate_y + 0.08}] [net_width $gate]

    # drain, beyond the ring where a wide stub's pad needs the room
    foreach column $drains { via [expr {$x + $side * $column}] $drain_y 1 2 }
    set width [net_width $drain]
    set at [expr {min($near, [lindex $drains 0] - [pad $width 0.38] / 2.0 - 0.35)}]
    strap [expr {$x + $side * $at}] [expr {$x + $side * [lindex $drains end]}] $drain_y $strap_width
    stub $drain [expr {$x + $side * $at}] $drain_y $width

    # source
    foreach column $sources { via [expr {$x + $side * $column}] $source_y 1 2 }
    strap [expr {$x + $side * [lindex $sources 0]}] [expr {$x + $side * max($far, [lindex $sources end])}] $source_y $strap_width
    if {$source eq $body} {
        # The tie runs down the ring's side on m1, since the ring's own li would add tens
        # of ohms. A multi-finger device gets a cut array just outside its ring.
        set tie [expr {$nf > 1 ? 0.6 : 0}]
        set out [expr {$nf > 1 ? 0.3 : 0}]
        set tie_x [expr {$x + $side * ($far + $out)}]
        wire m2 $strap_width [list [expr {$x + $side * $far}] $source_y $tie_x $source_y]
        via $tie_x $source_y 1 2 $tie
        rect m1 [expr {$x + $side * ($far - 0.115)}] $bottom [expr {$x + $side * ($far + $out + max(0.3, [pad $tie 0] / 2.0))}] $source_y
    } else {
        set width [net_width $source]
        set at [expr {max($far, [lindex $sources end] + [pad $width 0.38] / 2.0 + 0.35)}]
        strap [expr {$x + $side * $far}] [expr {$x + $side * $at}] $source_y $strap_width
        stub $source [expr {$x + $side * $at}] $source_y $width
    }
}

# Resistor along y, its lower end beside the body or down to the ring
proc wire_res {device} {
    dict with device {}
    set end [expr {$l / 2.0 + 1.0}]
    via $x [expr {$y + $end}] 1 2
    stub $drain $x [expr {$y + $end}] [net_width $drain]
    if {$source eq "VSS"} {
        rect m1 [expr {$x - 0.3}] [lindex $ring 1] [expr {$x + 0.3}] [expr {$y - $end}]
    } else {
        via $x [expr {$y - $end}] 1 2
        wire m2 0.3 [list $x [expr {$y - $end}] [expr {$x + 1.0}] [expr {$y - $end}]]
        stub $source [expr {$x + 1.0}] [expr {$y - $end}] [net_width $source]
    }
}

proc wire_across {device} {
    dict with device {}
    set end [expr {$l / 2.0 + 1.0}]
    foreach net [list $drain $source] at [list [expr {$x - $end}] [expr {$x + $end}]] {
        via $at $y 1 2
        stub $net $at $y [net_width $net]
    }
}

# The generator draws the top plate on m4 and the bottom plate on m3. The top plate rises
# on m4 past the bottom plate before it drops to its stub, because a bottom plate must keep
# 1.34 um from any other m3.
proc wire_cap {device} {
    dict with device {}
    lassign $box x1 y1 x2 y2
    set plate_x [expr {$x - 0.73}]
    set turn [expr {$y + $y2 + 1.7}]
    wire m4 0.5 [list $plate_x $y $plate_x $turn]
    via $plate_x $turn 3 4
    stub $drain $plate_x $turn [net_width $drain]
    stub $source [expr {$x + $x2 - 0.45}] [expr {$y + $y2 - 0.4}] [net_width $source]
}

# Rows
#
# A row lies left to right from x = start with its rings' bottoms on y = 0. In the band
# the devices' tops are lined up instead, so that no stub runs the height of a tall ring.

proc arrange {devices start band} {
    set line 0
    foreach device $devices {
        lassign [device_frame $device] - - - bottom top
        if {$band} { set line [expr {max($line, $top - $bottom)}] }
    }
    set x $start
    set previous ""
    set placed {}
    foreach device $devices {
        set type [dict get $device type]
        lassign [device_frame $device] box ring orient bottom top
        if {$previous ne "" && $previous ne $type} {
            set x [expr {$x + ($type eq "c" ? 4.0 : 3.0)}]
        } elseif {$previous eq "n"} {
            set x [expr {$x + 0.5}]
        } elseif {$previous eq "c"} {
            set x [expr {$x + 2.0}]
        }
        lassign $box x1 y1 x2 y2
        set cx [ongrid [expr {$x - $x1}]]
        set cy [ongrid [expr {($band ? $line - ($top - $bottom) : 0) - $bottom}]]
        lappend placed [dict merge $device [dict create x $cx y $cy orient $orient box $box top [expr {$cy + $top}] \
            ring [list [expr {$cx + [lindex $ring 0]}] [expr {$cy + $bottom}] [expr {$cx + [lindex $ring 2]}] [expr {$cy + [lindex $ring 3]}]] \
            bottom [expr {$cy + $y1}] left [expr {$cx + $x1}] right [expr {$cx + $x2}]]]
        set x [expr {$cx + $x2}]
        set previous $type
    }
    return $placed
}

proc row_top {row} { highest [concat 0 [lmap device $row { dict get $device top }]] }

# Devices, rails and the PMOS group's n-well
proc draw_row {row band} {
    global rails
    foreach device $row {
        place [dict get $device cell] [dict get $device x] [dict get $device y] [dict get $device orient]
        wire_[dict get $device kind] $device
    }
    set y [expr {(0.115 - 1.0) / 2.0}]
    foreach type {n p} {
        set group [lmap device $row { expr {[dict get $device type] eq $type ? $device : [continue]} }]
        if {$group eq ""} continue
        set left [dict get [lindex $group 0] left]
        set right [dict get [lindex $group end] right]
        set net [dict get [lindex $group 0] body]
        if {$band} {
            rect m1 [expr {$left - 2.0}] -1.0 [expr {$right + 2.0}] 0.115
            foreach device $group {
                lassign [dict get $device ring] ring_left bottom ring_right
                if {$bottom > 0 && $ring_right - $ring_left > 2.0} { rect m1 [expr {$ring_left + 0.5}] 0 [expr {$ring_right - 0.5}] [expr {$bottom + 0.115}] }
            }
            dict set rails $type [list $net [frame_y $y] [expr {$left - 2.0}] [expr {$right + 2.0}]]
        } else {
            set exit [expr {$type eq "n" ? $left - 1.5 : $right + 1.5}]
            rect m1 [expr {min($left, $exit - 0.5)}] -1.0 [expr {max($right, $exit + 0.5)}] 0.115
            via $exit $y 1 4 0.9
            dict set rails $type [list $net $y $exit]
        }
        if {$type eq "p"} {
            set bottom [lowest [concat 0 [lmap device $group { dict get $device bottom }]]]
            rect nwell $left $bottom $right [row_top $group]
        }
    }
}

# Straps
#
# A strap is an m2 track fed by an m3 stub from every terminal of its net. Stubs of one
# net closer than two pads are joined on m3, since their pads cannot stand apart.

proc strap_lines {table} {
    set found {}
    foreach line [split $table \n] {
        foreach strap [lrange $line 1 end] { lappend found [lindex $strap 0] [lindex $line 0] [lrange $strap 1 end] }
    }
    return $found
}

# Returns net -> {y width low high}.
proc draw_straps {heights reach} {
    global stubs
    set tracks [dict create]
    dict for {net y} $heights {
        set xs [lmap stub $stubs { expr {[lindex $stub 0] eq $net ? [lindex $stub 1] : [continue]} }]
        if {[dict exists $reach $net]} { lappend xs {*}[dict get $reach $net] }
        dict set tracks $net [list $y [net_width $net] [lowest $xs] [highest $xs]]
        wire m2 [net_width $net] [list [lowest $xs] $y [highest $xs] $y]
    }
    foreach stub $stubs {
        lassign $stub net x start width bottom
        if {![dict exists $heights $net]} { error "no strap for $net" }
        set y [dict get $heights $net]
        wire m3 $width [list $x $start $x $y]
        via $x $start $bottom 3 [via_size $width]
        via $x $y 2 3 [via_size $width]
        foreach other $stubs {
            lassign $other other_net other_x - other_width
            set size [expr {max([pad $width], [pad $other_width])}]
            if {$other_net eq $net && $other_x > $x && $other_x - $x < $size + 0.3} {
                rect m3 $x [expr {$y - $size / 2.0}] $other_x [expr {$y + $size / 2.0}]
            }
        }
    }
    return $tracks
}

proc cell_begin {name} {
    global stubs rails
    load $name -silent
    set stubs {}
    set rails [dict create]
}

proc cell_end {name} {
    global extent
    select top cell
    expand
    select clear
    select top cell
    set scale [cif scale out]
    set extent($name) [lmap value [box values] { format %.3f [expr {$value * $scale}] }]
    select clear
    puts "CELL $name $extent($name)"
}

# One-row cells
#
# Level k lies 0.99 + 0.58 k over the tallest device. A port leaves on a via stack to m4
# past the row's end ({left d}, {right d}) or at the top of its stub (up).
proc row_cell {name ports devices straps} {
    global stubs rails pins
    cell_begin $name
    set row [arrange $devices 0 0]
    draw_row $row 0
    set left [lowest [concat 0 [lmap device $row { dict get $device left }]]]
    set right [highest [lmap device $row { dict get $device right }]]
    set heights [dict create]
    set exits [dict create]
    foreach {net level exit} [strap_lines $straps] {
        dict set heights $net [ongrid [expr {[row_top $row] + 0.99 + 0.58 * $level}]]
        lassign $exit side distance
        if {$side eq "left"} { dict set exits $net [expr {$left - $distance}] }
        if {$side eq "right"} { dict set exits $net [expr {$right + $distance}] }
    }
    dict for {type rail} $rails {
        lassign $rail net y exit
        if {[dict exists $heights $net]} { stub $net $exit $y 0.3 1 }
    }
    draw_straps $heights $exits
    foreach {net level exit} [strap_lines $straps] {
        if {$exit eq "up"} {
            dict set exits $net [lindex [lsearch -inline -index 0 $stubs $net] 1]
            via [dict get $exits $net] [dict get $heights $net] 3 4
        } elseif {[dict exists $exits $net]} {
            via [dict get $exits $net] [dict get $heights $net] 2 4
        }
    }

    # ports at their exits, supplies on their rails
    set index 0
    foreach port $ports {
        if {[dict exists $exits $port]} {
            dict set pins($name) $port [list [dict get $exits $port] [dict get $heights $port]]
            pin $port m2 {*}[dict get $pins($name) $port] [incr index]
        } else {
            lassign [dict get $rails [expr {$port eq "VSS" ? "n" : "p"}]] net y exit
            dict set pins($name) $port [list $exit $y]
            pin $port m1 [expr {$exit + ($port eq "VSS" ? 0.8 : -0.8)}] $y [incr index]
        }
    }
    cell_end $name
}

# The band
#
# y = 0 is the top of the lower row. The shared nets keep one height along the band, and
# a leaf's own level k lies at 8.59 + 0.58 k. A supply's ends say where its rail feeds
# its strap, and shift moves the upper row so that no stub from below meets one from above.

set band_levels {GN 1.05 OUT1 2.55 VGN 4.05 VGP 5.55 GP 7.42 OUT 7.42}

proc band_cell {name ports devices straps shift} {
    global band_levels frame rails tracks_of rails_of
    cell_begin $name
    set lower [lmap device $devices { expr {[dict get $device type] eq "n" ? $device : [continue]} }]
    set upper [concat [lmap device $devices { expr {[dict get $device type] eq "c" ? $device : [continue]} }] \
        [lmap device $devices { expr {[dict get $device type] eq "p" ? $device : [continue]} }]]
    set lower_row [arrange $lower 0 1]
    set upper_row [arrange $upper 0 1]
    set lower_right [dict get [lindex $lower_row end] right]
    set upper_right [expr {[llength $upper] ? [dict get [lindex $upper_row end] right] : $lower_right}]

    set heights [dict create]
    set ends [dict create]
    set channel 8.04
    foreach {net level at} [strap_lines $straps] {
        if {[string is integer $level]} {
            dict set heights $net [ongrid [expr {8.59 + 0.58 * $level}]]
            set channel [expr {max($channel, [dict get $heights $net] + 0.19)}]
        } else {
            dict set heights $net [dict get $band_levels $level]
        }
        dict set ends $net $at
    }

    set frame [list 1 [expr {-[row_top $lower_row]}]]
    draw_row [arrange $lower [expr {max(0, $upper_right - $lower_right)}] 1] 1
    if {[llength $upper]} {
        set frame [list -1 [expr {$channel + 0.6 + [row_top $upper_row]}]]
        draw_row [arrange $upper [expr {max(0, $lower_right - $upper_right) + $shift}] 1] 1
    }
    set frame {1 0}

    set left [lowest [lmap {type rail} $rails { lindex $rail 2 }]]
    set right [highest [lmap {type rail} $rails { lindex $rail 3 }]]
    set reach [dict create]
    dict for {net at} $ends {
        set rail [lsearch -inline -index 0 [dict values $rails] $net]
        foreach end $at {
            if {$rail ne ""} {
                lassign $rail - y low high
                stub $net [expr {$end eq "left" ? $low + 0.5 : $high - 0.5}] $y 0.3 1
            } else {
                dict lappend reach $net [expr {$end eq "left" ? $left : $right}]
            }
        }
    }
    set tracks_of($name) [draw_straps $heights $reach]
    set rails_of($name) $rails

    # supplies on their rails, other ports on their straps at the end that runs on
    set index 0
    foreach port $ports {
        set rail [lsearch -inline -index 0 [dict values $rails] $port]
        if {$rail ne ""} {
            pin $port m1 [expr {[lindex $rail 2] + 0.5}] [lindex $rail 1] [incr index]
        } else {
            lassign [dict get $tracks_of($name) $port] y width low high
            pin $port m2 [expr {"right" in [dict get $ends $port] ? $high - 0.2 : $low + 0.2}] $y [incr index]
        }
    }
    cell_end $name
}

# Top cell

proc width_of {cell} {
    global extent
    expr {[lindex $extent($cell) 2] - [lindex $extent($cell) 0]}
}

# m1 from the end of one leaf's rail to the start of the next, stepped in the gap
proc join_rails {y1 high y2 low} {
    set middle [expr {($high + $low) / 2.0}]
    wire m1 1.0 [list [expr {$high - 0.5}] $y1 $middle $y1 $middle $y2 [expr {$low + 0.5}] $y2]
}

proc top_cell {} {
    global extent pins tracks_of rails_of band_order band_straps below channel channel_height landings feeds
    cell_begin rakline

    # band from x = 6, with 3.5 um more before Rc for the feeds on the right
    set x 6.0
    foreach cell $band_order {
        if {$cell eq "rcomp"} { set x [expr {$x + 3.5}] }
        dict set origin $cell [expr {$x - [lindex $extent($cell) 0]}]
        set x [expr {$x + [width_of $cell] + 2.0}]
    }

    # clamp switches centred under the comparators, bias 4 um to the clamp's left
    set switches [expr {[tcl::mathop::+ {*}[lmap net {GP GN VGN VGP} { lindex [dict get $pins(clamp) $net] 0 }]] / 4.0}]
    set middle [expr {([dict get $origin cmp_pull] + [lindex $extent(cmp_pull) 0] + \
        [dict get $origin cmp_push] + [lindex $extent(cmp_push) 2]) / 2.0}]
    set clamp_x [expr {$middle - $switches + [lindex $extent(clamp) 0]}]
    set corners [list bias [expr {$clamp_x - 4.0 - [width_of bias]}] clamp $clamp_x]

    # m4 stubs as {net x y from_above}, first those of bias and the clamp
    set stubs {}
    set base 0
    set right [expr {[dict get $origin rcomp] + [lindex $extent(rcomp) 2]}]
    dict for {cell x} $corners {
        lassign $extent($cell) x1 y1 x2 y2
        place $cell [expr {$x - $x1}] [expr {-$y1}]
        set base [expr {max($base, $y2 - $y1 + 1.0)}]
        set right [expr {max($right, $x + $x2 - $x1)}]
        dict for {port net} [dict get $below $cell] {
            lassign [dict get $pins($cell) $port] px py
            lappend stubs [list $net [ongrid [expr {$x - $x1 + $px}]] [ongrid [expr {$py - $y1}]] 0]
        }
    }
    set y0 [expr {$base + $channel_height - [lowest [concat 0 [lmap cell $band_order { lindex $extent($cell) 1 }]]]}]
    foreach cell $band_order { place $cell [dict get $origin $cell] $y0 }

    # landings on the band's straps, and supply feeds onto its rails
    foreach {net cell port x} $landings {
        set x [expr {[dict get $origin $cell] + $x}]
        set y [expr {$y0 + [lindex [dict get $tracks_of($cell) $port] 0]}]
        via $x $y 2 4
        lappend stubs [list $net $x $y 1]
    }
    foreach {net cell row end distance} $feeds {
        lassign [dict get $rails_of($cell) $row] - y low high
        set y [expr {$y0 + $y}]
        set edge [expr {[dict get $origin $cell] + ($end eq "left" ? $low : $high)}]
        set x [expr {$end eq "left" ? $edge - $distance : $edge + $distance}]
        via $x $y 1 4 0.9
        wire m1 1.0 [list $x $y $edge $y]
        lappend stubs [list $net $x $y 1]
    }

    # channel straps, with the supplies and IBIAS run on to the left edge
    foreach {net height width} [strap_lines $channel] {
        set xs [lmap stub $stubs { expr {[lindex $stub 0] eq $net ? [lindex $stub 1] : [continue]} }]
        if {$net in {VDD VSS IBIAS}} { lappend xs -4.0 }
        set y [ongrid [expr {$base + $height}]]
        dict set tracks $net [list $y [lowest $xs] [highest $xs]]
        wire m3 [expr {$width eq "" ? 0.5 : $width}] [list [lowest $xs] $y [highest $xs] $y]
    }
    foreach stub $stubs {
        lassign $stub net x y above
        set width [expr {$net in {VDD VSS} ? 1.0 : 0.3}]
        set track [lindex [dict get $tracks $net] 0]
        wire m4 $width [list $x $y $x $track]
        via $x $track 3 4 [via_size $width]
        if {$above} { square m4 $x $y [pad $width] }
    }

    # rails from leaf to leaf
    foreach row {n p} {
        set previous ""
        foreach cell $band_order {
            if {![dict exists $rails_of($cell) $row]} continue
            lassign [dict get $rails_of($cell) $row] - y low high
            set dx [dict get $origin $cell]
            if {$previous ne ""} { join_rails {*}$previous [expr {$y0 + $y}] [expr {$low + $dx}] }
            set previous [list [expr {$y0 + $y}] [expr {$high + $dx}]]
        }
    }

    # shared nets straight from leaf to leaf, IN from the left edge and OUT to the right
    foreach net {GN OUT1 VGN VGP GP OUT} {
        set segments {}
        foreach cell $band_order {
            foreach {port level at} [strap_lines [dict get $band_straps $cell]] {
                if {$level ne $net} continue
                lassign [dict get $tracks_of($cell) $port] y width low high
                lappend segments [expr {$low + [dict get $origin $cell]}] [expr {$high + [dict get $origin $cell]}]
            }
        }
        set high [expr {$net eq "OUT" ? $right + 4.0 : [highest $segments]}]
        dict set shared $net [list [expr {$y0 + $y}] [lowest $segments] $high]
        wire m2 $width [list [lowest $segments] [expr {$y0 + $y}] $high [expr {$y0 + $y}]]
    }
    lassign [dict get $tracks_of(input_stage) INP] y width low
    dict set shared IN [list [expr {$y0 + $y}] -4.0 [expr {[dict get $origin input_stage] + $low}]]
    wire m2 0.3 [list -4.0 [expr {$y0 + $y}] [expr {[dict get $origin input_stage] + $low}] [expr {$y0 + $y}]]

    # ports at the outer ends of their straps, the probed nets and bias lines at the middle
    set index 0
    foreach net {VDD VSS IBIAS} {
        lassign [dict get $tracks $net] y low
        pin $net m3 [expr {$low + 0.5}] $y [incr index]
    }
    lassign [dict get $shared IN] y low
    pin IN m2 [expr {$low + 0.5}] $y [incr index]
    lassign [dict get $shared OUT] y low high
    pin OUT m2 [expr {$high - 0.5}] $y [incr index]
    foreach net {OUT1 VGN VGP GP GN} {
        lassign [dict get $shared $net] y low high
        pin $net m2 [expr {($low + $high) / 2.0}] $y
    }
    foreach net {VBNC VBP VBPC VFN VFP} {
        lassign [dict get $tracks $net] y low high
        pin $net m3 [expr {($low + $high) / 2.0}] $y
    }
    cell_end rakline
}

# Device tables: name, type, W and L of one schematic instance, the instances that the
# drawn device stands for, fingers, drain, gate and source. Types are n and p, r (a
# res_high_po along y, upper end first), rx (along x, left end first) and c (MIM, top plate
# first).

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
set bias_straps {
    0  {IBIAS right 3.0}  ncas
    1  {VBN right 4.5}    ncas2
    2  {VBNC right 6.0}
    3  {VBP right 7.5}    nref
    4  {VBPC right 9.0}
    5  {VFN right 10.5}
    6  {VFP right 12.0}
    7  {VRN right 13.5}
    8  {VRP right 15.0}
    9  fp1  pcas2  pref2
}

# The switches on GP, GN, VGN and VGP stand together, and those ports leave upwards from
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
    cup   c  4     4    1  1  nhold  -      VDD
    cdn   c  4     4    1  1  hold   -      VSS
}
set clamp_straps {
    0   VDD  pu1  pu2
    1   VSS
    2   {VBN left 3.0}
    3   {VFN left 4.5}
    4   {VFP left 6.0}
    5   {GP up}
    6   {GN up}
    7   {VGN up}
    8   {VGP up}
    9   hold
    10  nhold
}

# Tails, pairs, summing mirror, cascodes, floating control and rest loads. The devices on
# GP and GN close both rows at the right, next to the comparators, and mln3, mln2, mln1
# and mlp1 are mirrored so that the rest loads' drains face that group.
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

# The pairs and fold sources keep the schematic's two-finger form in each unit, with the
# drain between the fingers.
set input_matched {
    {mn1 mn2 ABBA}
    {mna mnb AB}
    {mpa mpb ABBA}
    {mp1 mp2 ABBA}
}
set input_straps {
    GN    {GN right}
    OUT1  {INN right}
    GP    {GP right}
    0     {VSS left}
    1     tn  gni  VFP
    2     VBN  VBNC
    3     gpi  nl2  nl1  VBP
    4     VFN
    5     VRN  ba
    6     fa
    7     {INP left}
    8     fb
    9     VBPC
    10    tp
    11    {VDD right}
    13    bb
    15    VRP
}

# The comparators' devices take the finger widths of the devices that they mirror, the
# class-AB references in bias and the output stages, except that the NMOS on GN have
# fingers of 2 um, twice those of mn4a, because a finger of a multi-finger device needs
# 1.2 um for its two straps. mn and mp are mirrored so that their drains face the output
# stages. The MIM opens the upper row, since the m4 stubs from the channel pass the lower.
set cmp_pull {
    mn  n  10    1     1  5  VGN  GN   VSS
    md  n  7     0.5   1  2  VGN  VGN  nd
    rd  r  1.41  4.5   1  1  nd   -    VSS
    cc  c  4.4   3.65  1  1  VGN  -    GP
    mp  p  12    1     1  6  VGN  GP   VDD
}
set pull_straps {
    GN   {GN left right}
    VGN  {VGN right}
    GP   {GP left right}
    0    nd
}

set cmp_push {
    mn  n  4     1     1  2  VGP  GN   VSS
    rd  r  1.41  3.5   1  1  VDD  -    pd
    cc  c  4.4   3.65  1  1  VGP  -    GN
    mp  p  16    1     1  8  VGP  GP   VDD
    md  p  16    0.5   1  4  VGP  VGP  pd
}
set push_straps {
    GN   {GN left}
    VGP  {VGP right}
    GP   {GP left}
    0    {VDD right}
    1    pd
}

set stage_loop {
    mn  n  3.5   0.5  1  1  OUT1  VGN  sn
    rn  r  1.41  9    1  1  sn    -    VSS
    rp  r  1.41  9    1  1  VDD   -    sp
    mp  p  8     0.5  1  2  OUT1  VGP  sp
}
set loop_straps {
    OUT1  {OUT1 left right}
    VGN   {VGN left right}
    VGP   {VGP left right}
    0     sn  {VDD right}
    2     sp
}

# six loop stages, drawn as one device of each type with the loop stage's fingers
set stage_drive {
    mn  n  3.5  0.5  6  6   OUT  VGN  VSS
    mp  p  8    0.5  6  12  OUT  VGP  VDD
}
set drive_straps {
    VGN  {VGN left}
    VGP  {VGP left}
    OUT  {OUT right}
}

set rcomp {
    rc  rx  1.41  64  1  1  OUT1  -  OUT
}
set rcomp_straps {
    OUT1  {OUT1 left}
    OUT   {OUT right}
}

# The band from left to right, and the nets of bias and the clamp in the top cell. The
# reference diode's drain is its gate line, so VBN of bias joins IBIAS here.
set band_order {input_stage cmp_pull cmp_push stage_loop stage_drive rcomp}
set band_straps [dict create input_stage $input_straps cmp_pull $pull_straps cmp_push $push_straps \
    stage_loop $loop_straps stage_drive $drive_straps rcomp $rcomp_straps]
set below {
    bias   {VDD VDD VSS VSS IBIAS IBIAS VBN IBIAS VBNC VBNC VBP VBP VBPC VBPC VFN VFN VFP VFP VRN VRN VRP VRP}
    clamp  {VDD VDD VSS VSS VBN IBIAS VFN VFN VFP VFP GP GP GN GN VGN VGN VGP VGP}
}

# Channel straps over bias and the clamp, at their height above the taller cell plus
# 1 um, 0.5 um wide unless given
set channel {
    0.65  GN  GP  IBIAS
    1.55  VBNC  VFN  VGN  VGP
    2.45  VBP  VRP
    3.35  VBPC
    5.0   {VDD 2.0}
    6.65  VFP
    7.55  VRN
    9.2   {VSS 2.0}
}
set channel_height 11.2

# Landings of the channel's stubs on the band: net, leaf, the leaf's strap, x in the leaf
set landings {
    GP     cmp_push     GP    7.26
    GN     cmp_pull     GN    21.26
    VGN    cmp_pull     VGN   20.2
    VGP    cmp_push     VGP   9.1
    IBIAS  input_stage  VBN   60.47
    VBNC   input_stage  VBNC  214.85
    VBP    input_stage  VBP   93.045
    VBPC   input_stage  VBPC  197.89
    VFN    input_stage  VFN   225.0
    VFP    input_stage  VFP   201.22
    VRN    input_stage  VRN   153.215
    VRP    input_stage  VRP   223.545
}

# Supply feeds: net, leaf, rail (n below, p above), its end, and the feed's distance past
# that end. The drive stage's current enters its own rails on the right.
set feeds {
    VSS  input_stage  n  left   1.0
    VDD  input_stage  p  left   3.0
    VSS  stage_drive  n  right  1.0
    VDD  stage_drive  p  right  3.3
}

row_cell bias {VDD VSS IBIAS VBN VBNC VBP VBPC VFN VFP VRN VRP} [table_devices $bias] $bias_straps
row_cell clamp {VDD VSS VBN VFN VFP GP GN VGN VGP} [table_devices $clamp] $clamp_straps
band_cell input_stage {VDD VSS INP INN VBN VBNC VBP VBPC VFN VFP VRN VRP GP GN} \
    [table_devices $input_stage $input_matched {mln3 mln2 mln1 mlp1}] $input_straps -2.45
band_cell cmp_pull {VDD VSS GP GN VGN} [table_devices $cmp_pull {} {mn mp}] $pull_straps 0
band_cell cmp_push {VDD VSS GP GN VGP} [table_devices $cmp_push {} {mn mp}] $push_straps 0
band_cell stage_loop {VDD VSS VGP VGN OUT1} [table_devices $stage_loop] $loop_straps -0.7
band_cell stage_drive {VDD VSS VGP VGN OUT} [table_devices $stage_drive] $drive_straps 0.7
band_cell rcomp {OUT1 OUT VSS} [table_devices $rcomp] $rcomp_straps 0
top_cell

# One GDS for every cell. Magic drops a res_high_po's RPM layer from any GDS written after
# the first that holds it, so the cells are never written one by one.
load rakline
gds write $out/rakline.gds
puts "LAYOUT WRITTEN $out/rakline.gds"

quit -noprompt
