# Rakline layout, SKY130 generated devices placed from tables and joined by explicit straps

set out [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout"}]
file mkdir $out
array set via_cut {1 0.26 2 0.28 3 0.32}
array set via_pad {1 0.38 2 0.38 3 0.5 4 0.5}

# Everything is drawn in the frame y' = sense * y + offset, so that the band's upper row
# is the lower row's drawing turned over. Pins are only drawn in the upright frame.
set frame {1 0}
proc frame_y {y} { expr {[lindex $::frame 0] * $y + [lindex $::frame 1]} }
proc ongrid {value} { expr {round($value / 0.005) * 0.005} }
proc um {value} { format %.3fum [ongrid $value] }
proc lowest {values} { tcl::mathfunc::min {*}$values }
proc highest {values} { tcl::mathfunc::max {*}$values }
proc scaled {values} { lmap value $values { expr {$value * [cif scale out]} } }
proc swap_xy {box} { lmap index {1 0 3 2} { lindex $box $index } }
proc moved {box dx dy} { lmap value $box delta [list $dx $dy $dx $dy] { expr {$value + $delta} } }

# OUT carries the panel's current.
proc net_width {net} { expr {$net eq "OUT" ? 1.0 : 0.3} }

# Metal around the via that a wire of this width ends on, and the via's size
proc pad {width {least 0.5}} { expr {$width > 0.5 ? $width + 0.24 : $least} }
proc via_size {width} { expr {$width > 0.5 ? $width : 0} }

proc rect {layer x1 y1 x2 y2} {
    set ys [list [frame_y $y1] [frame_y $y2]]
    box values [um [expr {min($x1, $x2)}]] [um [lowest $ys]] [um [expr {max($x1, $x2)}]] [um [highest $ys]]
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
        rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
            [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
    }
}

# Via stack, with a cut array above the least size
proc via {x y bottom top {size 0}} {
    for {set level $bottom} {$level <= $top} {incr level} {
        square m$level $x $y [expr {max($size + 0.24, $::via_pad($level))}]
        if {$level < $top} { square via$level $x $y [expr {max($size, $::via_cut($level))}] }
    }
}

proc pin {name layer x y {index 0}} {
    box values [um [expr {$x - 0.05}]] [um [expr {$y - 0.05}]] [um [expr {$x + 0.05}]] [um [expr {$y + 0.05}]]
    label $name c $layer
    if {$index > 0} { port make $index }
}

proc place {cell x y {orient 0}} {
    set y [frame_y $y]
    if {[lindex $::frame 0] < 0} { set orient [expr {$orient eq "0" ? "v" : "${orient}v"}] }
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $cell $orient child 0 0 parent [um $x] [um $y]
    select clear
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
        dict append parameters l [expr {[string first . [dict get $parameters l]] < 0 ? ".0" : "0"}]
    }
    set generated_cells($name) $full
    return [magic::gencell_makecell sky130::$device {*}$parameters]
}

# Outline of a generated cell about its own origin
proc outline_of {cell} {
    global outline
    if {![info exists outline($cell)]} {
        box values 0 0 0 0
        select cell [getcell $cell 0 child 0 0 parent 0 0]
        set outline($cell) [scaled [box values]]
        delete
        select clear
    }
    return $outline($cell)
}

proc finger_width {name width count fingers} {
    set finger [expr {round(100.0 * $width * $count / $fingers) / 100.0}]
    if {abs($finger * $fingers / ($width * $count) - 1) > 0.002} {
        error "$name: $fingers fingers of $finger um do not make [expr {$width * $count}] um"
    }
    return $finger
}

# Resistors stand with the NMOS on VSS, and Rc is the generator's resistor turned by 90
# degrees. A MIM's span leaves room for its top plate to rise. A source on the body is
# tied to the ring's side, and the ring's bottom carries the rail.
proc device {name type width length count fingers drain gate source {mirror 0}} {
    set body [dict get {n VSS p VDD r VSS rx VSS c ""} $type]
    set finger [finger_width $name $width $count $fingers]
    set tie [expr {$source eq $body ? 80 : 0}]
    set cell [switch $type {
        r { generated sky130_fd_pr__res_high_po_1p41 [list l $length viagb 100] }
        rx { generated sky130_fd_pr__res_high_po_1p41 [list l $length viagr 100] }
        c { generated sky130_fd_pr__cap_mim_m3_1 [list w $width l $length] }
        default {
            generated sky130_fd_pr__${type}fet_g5v0d10v5 [list w $finger l $length nf $fingers viagb 100 \
                viagr [expr {$mirror ? 0 : $tie}] viagl [expr {$mirror ? $tie : 0}]]
        }
    }]
    set box [outline_of $cell]
    set ring [expr {$type eq "c" ? $box : [scaled [cellname property $cell FIXED_BBOX]]}]
    if {$type eq "rx"} {
        set box [swap_xy $box]
        set ring [swap_xy $ring]
    }
    set span [list [lindex $ring 1] [lindex $box 3]]
    if {$type eq "c"} { set span [list [expr {[lindex $box 1] - 0.6}] [expr {[lindex $box 3] + 2.0}]] }
    dict create name $name type [expr {$type in {p c} ? $type : "n"}] body $body w $finger nf $fingers \
        l $length mirror $mirror drain $drain gate $gate source $source cell $cell box $box ring $ring \
        span $span height [expr {[lindex $span 1] - [lindex $span 0]}] orient [expr {$type eq "rx" ? 90 : 0}] \
        kind [dict get {n mos p mos r res rx res c cap} $type]
}

proc of_type {devices type} {
    lmap device $devices { expr {[dict get $device type] eq $type ? $device : [continue]} }
}

# A matched pair {A B pattern} is drawn where A stands in the table, as units in the
# pattern's order between two one-finger dummies tied to the body.
proc table_devices {table {matched {}} {mirrored {}}} {
    foreach {name type width length count fingers drain gate source} $table {
        dict set lines $name [list $type $width $length $count $fingers $drain $gate $source]
    }
    set devices {}
    dict for {name line} $lines {
        set pair [lsearch -exact -inline -index 0 $matched $name]
        if {$pair eq "" && [lsearch -exact -index 1 $matched $name] < 0} {
            lappend devices [device $name {*}$line [expr {$name in $mirrored}]]
        }
        if {$pair eq ""} continue
        lassign $pair first second pattern
        lassign $line type width length count fingers
        set body [expr {$type eq "n" ? "VSS" : "VDD"}]
        set dummy [list $type [finger_width $first $width $count $fingers] $length 1 1 $body $body $body]
        lappend devices [device ${first}_dummy {*}$dummy]
        set index 0
        foreach letter [split $pattern ""] {
            set unit [expr {$letter eq "A" ? $first : $second}]
            lassign [dict get $lines $unit] type width length count fingers drain gate source
            set share [expr {$fingers / [regexp -all $letter $pattern]}]
            set width [expr {[finger_width $unit $width $count $fingers] * $share}]
            lappend devices [device ${unit}_[incr index] $type $width $length 1 $share $drain $gate $source]
        }
        lappend devices [device ${second}_dummy {*}$dummy]
    }
    return $devices
}

# Terminal stubs as {net x y bottom}, where bottom is the lowest metal at the start
proc stub {net x y {bottom 2}} { lappend ::stubs [list $net [ongrid $x] [ongrid [frame_y $y]] $bottom] }

proc terminal {net x y} {
    via $x $y 1 2
    stub $net $x $y
}

# m2 strap between the vias at its ends, so that wide fingers keep neighbours apart
proc strap {from to y width} { rect m2 $from [expr {$y - $width / 2.0}] $to [expr {$y + $width / 2.0}] }

proc wire_mos {device} {
    dict with device {}
    set side [expr {$mirror ? -1 : 1}]
    set pitch [expr {$l + 0.29}]
    lassign $ring left bottom right
    set near [expr {$mirror ? $x - $right : $left - $x}]
    set far [expr {$mirror ? $x - $left : $right - $x}]
    for {set k 0} {$k <= $nf} {incr k} {
        lappend [expr {($k + $nf) % 2 ? "drains" : "sources"}] [expr {($k - $nf / 2.0) * $pitch}]
    }
    if {$nf > 1 && $w < 1.2} { error "$name: fingers of $w um leave no room for two straps" }
    set offset [expr {$nf > 1 ? $w / 4.0 : 0}]
    set drain_y [ongrid [expr {$y + $offset}]]
    set source_y [ongrid [expr {$y - $offset}]]
    set strap_width [expr {$nf == 1 ? 0.3 : min(1.0, $w / 4.0)}]

    # gate bar over the top contacts
    set gate_y [expr {$y + $w / 2.0 + ($type eq "n" ? 0.275 : 0.32)}]
    set half [expr {($l - 0.04) / 2.0 + ($nf - 1) * $pitch / 2.0}]
    rect m1 [expr {$x - $half}] [expr {$gate_y - 0.115}] [expr {$x + $half}] [expr {$gate_y + 0.115}]
    terminal $gate $x [expr {$gate_y + 0.08}]

    # drain, beyond the ring where a wide stub's pad needs the room
    foreach column $drains { via [expr {$x + $side * $column}] $drain_y 1 2 }
    set at [expr {min($near, [lindex $drains 0] - [pad [net_width $drain] 0.38] / 2.0 - 0.35)}]
    strap [expr {$x + $side * $at}] [expr {$x + $side * [lindex $drains end]}] $drain_y $strap_width
    stub $drain [expr {$x + $side * $at}] $drain_y

    # source
    foreach column $sources { via [expr {$x + $side * $column}] $source_y 1 2 }
    set end [expr {$x + $side * max($far, [lindex $sources end])}]
    strap [expr {$x + $side * [lindex $sources 0]}] $end $source_y $strap_width
    if {$source eq $body} {
        # The tie runs down the ring's side on m1, since the ring's own li would add tens
        # of ohms. A multi-finger device gets a cut array just outside its ring.
        set tie [expr {$nf > 1 ? 0.6 : 0}]
        set out [expr {$nf > 1 ? 0.3 : 0}]
        set tie_x [expr {$x + $side * ($far + $out)}]
        wire m2 $strap_width [list [expr {$x + $side * $far}] $source_y $tie_x $source_y]
        via $tie_x $source_y 1 2 $tie
        set outer [expr {$x + $side * ($far + $out + max(0.3, [pad $tie 0] / 2.0))}]
        rect m1 [expr {$x + $side * ($far - 0.115)}] $bottom $outer $source_y
    } else {
        set at [expr {max($far, [lindex $sources end] + [pad [net_width $source] 0.38] / 2.0 + 0.35)}]
        set at [expr {$x + $side * $at}]
        strap $end $at $source_y $strap_width
        stub $source $at $source_y
    }
}

# Along x both ends rise. Along y the lower end goes beside the body, or down to the ring.
proc wire_res {device} {
    dict with device {}
    set end [expr {$l / 2.0 + 1.0}]
    if {$orient == 90} {
        terminal $drain [expr {$x - $end}] $y
        terminal $source [expr {$x + $end}] $y
    } elseif {$source eq "VSS"} {
        terminal $drain $x [expr {$y + $end}]
        rect m1 [expr {$x - 0.3}] [lindex $ring 1] [expr {$x + 0.3}] [expr {$y - $end}]
    } else {
        terminal $drain $x [expr {$y + $end}]
        via $x [expr {$y - $end}] 1 2
        wire m2 0.3 [list $x [expr {$y - $end}] [expr {$x + 1.0}] [expr {$y - $end}]]
        stub $source [expr {$x + 1.0}] [expr {$y - $end}]
    }
}

# The generator draws the top plate on m4 and the bottom plate on m3. The top plate rises
# on m4 past the bottom plate before it drops to its stub, because a bottom plate must keep
# 1.34 um from any other m3.
proc wire_cap {device} {
    dict with device {}
    lassign $box - - x2 y2
    set plate_x [expr {$x - 0.73}]
    set turn [expr {$y + $y2 + 1.7}]
    wire m4 0.5 [list $plate_x $y $plate_x $turn]
    via $plate_x $turn 3 4
    stub $drain $plate_x $turn
    stub $source [expr {$x + $x2 - 0.45}] [expr {$y + $y2 - 0.4}]
}

# A row runs right from x = start with its rings' bottoms on y = 0. The band lines up the
# tops instead, so that no stub runs the height of a tall ring.
proc arrange {devices start band} {
    set line [highest [concat 0 [lmap device $devices { dict get $device height }]]]
    set x $start
    set previous ""
    set placed {}
    foreach device $devices {
        set type [dict get $device type]
        set gap [expr {$previous eq $type ? [dict get {n 0.5 p 0 c 2.0} $type] : ($type eq "c" ? 4.0 : 3.0)}]
        set x [expr {$previous eq "" ? $x : $x + $gap}]
        lassign [dict get $device span] bottom top
        set cx [ongrid [expr {$x - [lindex [dict get $device box] 0]}]]
        set cy [ongrid [expr {($band ? $line - [dict get $device height] : 0) - $bottom}]]
        lassign [moved [dict get $device box] $cx $cy] left bottom right
        lappend placed [dict merge $device [dict create x $cx y $cy left $left right $right bottom $bottom \
            top [expr {$cy + $top}] ring [moved [dict get $device ring] $cx $cy]]]
        set x $right
        set previous $type
    }
    return $placed
}

proc row_top {row} { highest [concat 0 [lmap device $row { dict get $device top }]] }

# Devices, rails and the PMOS group's n-well, returning the rails by type
proc draw_row {row band} {
    foreach device $row {
        place [dict get $device cell] [dict get $device x] [dict get $device y] [dict get $device orient]
        wire_[dict get $device kind] $device
    }
    set y [expr {(0.115 - 1.0) / 2.0}]
    set rails {}
    foreach type {n p} {
        set group [of_type $row $type]
        if {$group eq ""} continue
        set left [dict get [lindex $group 0] left]
        set right [dict get [lindex $group end] right]
        set net [dict get [lindex $group 0] body]
        if {$band} {
            # The rail rises only under the middle of each shorter ring, clear of the gate
            # contacts' m1 at the rail's end of a taller neighbour.
            rect m1 [expr {$left - 2.0}] -1.0 [expr {$right + 2.0}] 0.115
            foreach device $group {
                lassign [dict get $device ring] ring_left bottom ring_right
                if {$bottom > 0 && $ring_right - $ring_left > 2.0} {
                    rect m1 [expr {$ring_left + 0.5}] 0 [expr {$ring_right - 0.5}] [expr {$bottom + 0.115}]
                }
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
    return $rails
}

proc strap_lines {table} {
    set found {}
    foreach line [split $table \n] {
        foreach strap [lrange $line 1 end] {
            lappend found [lindex $strap 0] [lindex $line 0] [lrange $strap 1 end]
        }
    }
    return $found
}

proc xs_of {stubs net} { lmap stub [lsearch -all -exact -inline -index 0 $stubs $net] { lindex $stub 1 } }

# An m2 track per net, fed by an m3 stub from each terminal, returned as net -> {y width low high}.
# Stubs of one net closer than two pads are joined on m3, since their pads cannot stand apart.
proc draw_straps {heights reach} {
    global stubs
    set tracks [dict create]
    dict for {net y} $heights {
        set xs [concat [xs_of $stubs $net] [expr {[dict exists $reach $net] ? [dict get $reach $net] : ""}]]
        dict set tracks $net [list $y [net_width $net] [lowest $xs] [highest $xs]]
        wire m2 [net_width $net] [list [lowest $xs] $y [highest $xs] $y]
    }
    foreach stub $stubs {
        lassign $stub net x start bottom
        if {![dict exists $heights $net]} { error "no strap for $net" }
        set y [dict get $heights $net]
        set width [net_width $net]
        set size [pad $width]
        wire m3 $width [list $x $start $x $y]
        via $x $start $bottom 3 [via_size $width]
        via $x $y 2 3 [via_size $width]
        foreach other_x [xs_of $stubs $net] {
            if {$other_x > $x && $other_x - $x < $size + 0.3} {
                rect m3 $x [expr {$y - $size / 2.0}] $other_x [expr {$y + $size / 2.0}]
            }
        }
    }
    return $tracks
}

proc cell_end {name} {
    select top cell
    set ::extent($name) [lmap value [scaled [box values]] { format %.3f $value }]
    select clear
    puts "CELL $name $::extent($name)"
}

# One-row cells, with level k at 0.99 + 0.58 k over the tallest device
proc row_cell {name ports devices straps} {
    global stubs pins
    load $name -silent
    set stubs {}
    set row [arrange $devices 0 0]
    set rails [draw_row $row 0]
    set left [lowest [concat 0 [lmap device $row { dict get $device left }]]]
    set right [highest [lmap device $row { dict get $device right }]]
    set exits {}
    foreach {net level exit} [strap_lines $straps] {
        dict set heights $net [ongrid [expr {[row_top $row] + 0.99 + 0.58 * $level}]]
        lassign $exit side distance
        if {$side eq "left"} { dict set exits $net [expr {$left - $distance}] }
        if {$side eq "right"} { dict set exits $net [expr {$right + $distance}] }
    }
    dict for {type rail} $rails {
        lassign $rail net y exit
        if {[dict exists $heights $net]} { stub $net $exit $y 1 }
    }
    draw_straps $heights $exits
    foreach {net level exit} [strap_lines $straps] {
        if {$exit eq "up"} { dict set exits $net [lindex [xs_of $stubs $net] 0] }
        if {$exit ne ""} {
            via [dict get $exits $net] [dict get $heights $net] [expr {$exit eq "up" ? 3 : 2}] 4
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

# Band leaves, with y = 0 on the lower row's top and a leaf's own level k at 8.59 + 0.58 k.
# The shift moves the upper row so that no stub from below meets one from above.
set band_levels {GN 1.05 OUT1 2.55 VGN 4.05 VGP 5.55 GP 7.42 OUT 7.42}

proc band_cell {name ports devices straps shift} {
    global frame stubs tracks_of rails_of straps_of
    load $name -silent
    set stubs {}
    set straps_of($name) $straps
    set lower [of_type $devices n]
    set upper [concat [of_type $devices c] [of_type $devices p]]
    set lower_row [arrange $lower 0 1]
    set upper_row [arrange $upper 0 1]
    set lower_right [dict get [lindex $lower_row end] right]
    set upper_right [expr {[llength $upper] ? [dict get [lindex $upper_row end] right] : $lower_right}]

    set channel 8.04
    foreach {net level at} [strap_lines $straps] {
        if {[string is integer $level]} {
            dict set heights $net [ongrid [expr {8.59 + 0.58 * $level}]]
            set channel [expr {max($channel, [dict get $heights $net] + 0.19)}]
        } else {
            dict set heights $net [dict get $::band_levels $level]
        }
        dict set ends $net $at
    }

    set frame [list 1 [expr {-[row_top $lower_row]}]]
    set rails [draw_row [arrange $lower [expr {max(0, $upper_right - $lower_right)}] 1] 1]
    if {[llength $upper]} {
        set frame [list -1 [expr {$channel + 0.6 + [row_top $upper_row]}]]
        lappend rails {*}[draw_row [arrange $upper [expr {max(0, $lower_right - $upper_right) + $shift}] 1] 1]
    }
    set frame {1 0}

    set left [lowest [lmap {type rail} $rails { lindex $rail 2 }]]
    set right [highest [lmap {type rail} $rails { lindex $rail 3 }]]
    set reach [dict create]
    dict for {net at} $ends {
        set rail [lsearch -exact -inline -index 0 [dict values $rails] $net]
        foreach end $at {
            if {$rail ne ""} {
                lassign $rail - y low high
                stub $net [expr {$end eq "left" ? $low + 0.5 : $high - 0.5}] $y 1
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
        set rail [lsearch -exact -inline -index 0 [dict values $rails] $port]
        if {$rail ne ""} {
            pin $port m1 [expr {[lindex $rail 2] + 0.5}] [lindex $rail 1] [incr index]
        } else {
            lassign [dict get $tracks_of($name) $port] y width low high
            pin $port m2 [expr {"right" in [dict get $ends $port] ? $high - 0.2 : $low + 0.2}] $y [incr index]
        }
    }
    cell_end $name
}

proc top_cell {} {
    global extent pins tracks_of rails_of straps_of band_order joined channel channel_height landings feeds
    load rakline -silent

    # band from x = 6, with 3.5 um more before Rc for the feeds on the right
    set x 6.0
    foreach cell $band_order {
        if {$cell eq "rcomp"} { set x [expr {$x + 3.5}] }
        lassign $extent($cell) x1 - x2
        dict set origin $cell [expr {$x - $x1}]
        set x [expr {$x + ($x2 - $x1) + 2.0}]
    }

    # clamp switches centred under the comparators, bias 4 um to the clamp's left
    set switches [lmap net {GP GN VGN VGP} { lindex [dict get $pins(clamp) $net] 0 }]
    set switches [expr {[tcl::mathop::+ {*}$switches] / 4.0}]
    set middle [expr {([dict get $origin cmp_pull] + [lindex $extent(cmp_pull) 0] + \
        [dict get $origin cmp_push] + [lindex $extent(cmp_push) 2]) / 2.0}]
    set clamp_x [expr {$middle - $switches + [lindex $extent(clamp) 0]}]
    lassign $extent(bias) x1 - x2
    set corners [list bias [expr {$clamp_x - 4.0 - ($x2 - $x1)}] clamp $clamp_x]

    # m4 stubs as {net x y from_above}, first from bias and the clamp
    set stubs {}
    set base 0
    set right [expr {[dict get $origin rcomp] + [lindex $extent(rcomp) 2]}]
    dict for {cell x} $corners {
        lassign $extent($cell) x1 y1 x2 y2
        place $cell [expr {$x - $x1}] [expr {-$y1}]
        set base [expr {max($base, $y2 - $y1 + 1.0)}]
        set right [expr {max($right, $x + $x2 - $x1)}]
        dict for {port at} $pins($cell) {
            lassign $at px py
            set net [expr {[dict exists $joined $port] ? [dict get $joined $port] : $port}]
            lappend stubs [list $net [ongrid [expr {$x - $x1 + $px}]] [ongrid [expr {$py - $y1}]] 0]
        }
    }
    set y0 [lowest [concat 0 [lmap cell $band_order { lindex $extent($cell) 1 }]]]
    set y0 [expr {$base + $channel_height - $y0}]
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
        set xs [xs_of $stubs $net]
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

    # rails from leaf to leaf, stepped in the gaps
    foreach row {n p} {
        set previous ""
        foreach cell $band_order {
            if {![dict exists $rails_of($cell) $row]} continue
            lassign [dict get $rails_of($cell) $row] - y low high
            set y [expr {$y0 + $y}]
            set low [expr {$low + [dict get $origin $cell]}]
            if {$previous ne ""} {
                lassign $previous previous_y end
                set middle [expr {($end + $low) / 2.0}]
                set steps [list $middle $previous_y $middle $y [expr {$low + 0.5}] $y]
                wire m1 1.0 [list [expr {$end - 0.5}] $previous_y {*}$steps]
            }
            set previous [list $y [expr {$high + [dict get $origin $cell]}]]
        }
    }

    # shared nets straight from leaf to leaf, IN from the left edge and OUT to the right
    foreach net {GN OUT1 VGN VGP GP OUT} {
        set segments {}
        foreach cell $band_order {
            foreach {port level at} [strap_lines $straps_of($cell)] {
                if {$level ne $net} continue
                lassign [dict get $tracks_of($cell) $port] y width low high
                set dx [dict get $origin $cell]
                lappend segments [expr {$low + $dx}] [expr {$high + $dx}]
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
    foreach {net layer} {VDD m3 VSS m3 IBIAS m3 IN m2 OUT m2} {
        lassign [dict get [expr {$layer eq "m2" ? $shared : $tracks}] $net] y low high
        pin $net $layer [expr {$net eq "OUT" ? $high - 0.5 : $low + 0.5}] $y [incr index]
    }
    foreach {net layer} {OUT1 m2 VGN m2 VGP m2 GP m2 GN m2 VBNC m3 VBP m3 VBPC m3 VFN m3 VFP m3} {
        lassign [dict get [expr {$layer eq "m2" ? $shared : $tracks}] $net] y low high
        pin $net $layer [expr {($low + $high) / 2.0}] $y
    }
    cell_end rakline
}

# Device tables: name, type, W and L of one schematic instance, the instances that the drawn
# device stands for, fingers, drain, gate and source. A resistor's upper or left end and a
# MIM's top plate are its drain.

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

# mln3, mln2, mln1 and mlp1 are mirrored so that the rest loads' drains face the devices on
# GP and GN at the right. The pairs and fold sources keep the schematic's two-finger form in
# each unit, with the drain between the fingers.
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
    cf     c  3.65  9.4  1  1  ba    -     INN
}
set input_matched {{mn1 mn2 ABBA} {mna mnb AB} {mpa mpb ABBA} {mp1 mp2 ABBA}}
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

# The comparators' NMOS on GN have fingers of 2 um, twice those of mn4a, because a finger of
# a multi-finger device needs 1.2 um for its two straps.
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
    rn  r  1.41  14   1  1  sn    -    VSS
    rp  r  1.41  14   1  1  VDD   -    sp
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

set rcomp {rc  rx  1.41  64  1  1  OUT1  -  OUT}
set rcomp_straps {
    OUT1  {OUT1 left}
    OUT   {OUT right}
}

# Top cell. The ports of bias and the clamp join the channel strap of their own net, except
# VBN, since the reference diode's drain is its gate line.
set band_order {input_stage cmp_pull cmp_push stage_loop stage_drive rcomp}
set joined {VBN IBIAS}
set channel_height 11.2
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
set landings {
    GP     cmp_push     GP    7.26     GN     cmp_pull     GN    21.26
    VGN    cmp_pull     VGN   20.2     VGP    cmp_push     VGP   9.1
    IBIAS  input_stage  VBN   68.98    VBNC   input_stage  VBNC  223.36
    VBP    input_stage  VBP   101.555  VBPC   input_stage  VBPC  206.4
    VFN    input_stage  VFN   233.51   VFP    input_stage  VFP   209.73
    VRN    input_stage  VRN   161.725  VRP    input_stage  VRP   232.055
}
set feeds {
    VSS  input_stage  n  left   1.0    VDD  input_stage  p  left   11.0
    VSS  stage_drive  n  right  1.0    VDD  stage_drive  p  right  3.3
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
