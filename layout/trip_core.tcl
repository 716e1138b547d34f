# trip_core drawn from one sg13_lv NMOS unit, for Magic in batch mode:
#   cd build/layout && magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc ../../layout/trip_core.tcl
# It writes trip_core.gds, trip_core.mag and trip_unit.mag into the current folder.

set here [file dirname [file normalize [info script]]]

# Unit and M1 sizes; M1's may name the unit's
proc read_sizes {path} {
    set text [read [set channel [open $path]]]
    close $channel
    foreach name {UNIT_W UNIT_L M1_W M1_L} {
        if {[regexp -line "^$name = \"(\[0-9.\]+)u\"" $text -> value]} {
            set sizes($name) $value
        } elseif {[regexp -line "^$name = (UNIT_\[WL\])$" $text -> other] && [info exists sizes($other)]} {
            set sizes($name) $sizes($other)
        } else {
            error "$path: no $name"
        }
    }
    return [array get sizes]
}

# Geometry is kept in integer nanometres and handed to Magic in microns.
proc um {value} { return [format %.3f [expr {$value / 1000.0}]] }
proc nm {value} { return [expr {round($value * 1000.0)}] }

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc bbox_nm {} {
    return [lmap value [select bbox] {nm $value}]
}

# Netlist of the core, one entry per unit: name drain gate source
proc quad {name drain gate source} {
    set low [string tolower [string range $name 1 end]]
    return [list \
        [list ${name}a1 $drain $gate ${low}a] [list ${name}a2 ${low}a $gate $source] \
        [list ${name}b1 $drain $gate ${low}b] [list ${name}b2 ${low}b $gate $source]]
}

proc ladder {x} {
    set units [dict create]
    for {set bit 5} {$bit >= 0} {incr bit -1} {
        set node [expr {$bit == 5 ? "t$x" : "${x}_n$bit"}]
        set leg ${x}_k$bit
        set elements [list \
            L [list $node vgl $leg] S [list $leg s$x$bit in] D [list $leg d$x$bit vbuf]]
        if {$bit > 0} {
            lappend elements R [list $node vgl ${x}_n[expr {$bit - 1}]]
        }
        foreach {kind nets} $elements {
            set name M${x}_$kind$bit
            if {$bit == 5} {
                foreach unit [quad $name {*}$nets] {
                    dict set units [lindex $unit 0] [lrange $unit 1 end]
                }
            } else {
                dict set units $name $nets
            }
        }
    }
    dict set units M${x}_Lt [list ${x}_n0 vgl ${x}_kt]
    dict set units M${x}_St [list ${x}_kt vgl in]
    return $units
}

# Placement of the live units on quartets
# A quartet is the four cells (u,v) (-u,-v) (-u,v) (u,-v) about the array centre. Ladder A
# takes the first two and ladder B the other two, so every element of either ladder is made of
# point-symmetric pairs and ladder B is ladder A mirrored left to right.
proc quartet_items {} {
    set items {}
    foreach branch {a b} {
        foreach kind {L S D R} {
            lappend items [list M%_${kind}5${branch}1 M%_${kind}5${branch}2]
        }
    }
    foreach bit {4 3 2 1} {
        lappend items [list M%_L$bit M%_S$bit] [list M%_D$bit M%_R$bit]
    }
    lappend items [list M%_L0 M%_S0] [list M%_D0 M%_Lt]
    return $items
}

# One device from the kit's generator in its own cell; returns its outline and terminal taps.
# Source and drain taps sit at different heights where the contact column allows, otherwise
# both on its middle row, where their Metal2 bars still stay apart because they run to opposite
# sides of the cell.
proc device_cell {name width length} {
    set parameters [dict merge [sg13g2::sg13_lv_nmos_defaults] [list \
        w $width l $length nf 1 m 1 guard 0 topc 1 botc 0 doports 0 \
        viasrc 0 viadrn 0 viagate 0]]
    set parameters [sg13g2::sg13_lv_nmos_check $parameters]
    load $name
    box values 0 0 0 0
    sg13g2::sg13_lv_nmos_draw $parameters
    select top cell
    set cell [bbox_nm]
    select clear
    box values {*}[lmap value $cell {um $value}]
    select area ndc
    set contacts [bbox_nm]
    select clear
    select area pc
    set gate_contact [bbox_nm]
    select clear
    lassign $contacts contact_x1 contact_y1 contact_x2 contact_y2
    set source_x [expr {$contact_x1 + 80}]
    set drain_x [expr {$contact_x2 - 80}]
    set source_y [expr {$contact_y1 + 200}]
    set drain_y [expr {$source_y + 450}]
    if {$drain_y + 120 > $contact_y2} {
        set source_y [expr {($contact_y1 + $contact_y2) / 2}]
        set drain_y $source_y
    }
    lassign $gate_contact gate_x1 gate_y1 gate_x2 gate_y2
    return [dict create cell $cell gate $gate_contact \
        source_x $source_x drain_x $drain_x source_y $source_y drain_y $drain_y \
        gate_y [expr {($gate_y1 + $gate_y2) / 2}] split [expr {$drain_y > $source_y}]]
}

proc draw {sizes} {
    set width [dict get $sizes UNIT_W]
    set length [dict get $sizes UNIT_L]
    set m1_width [dict get $sizes M1_W]
    set m1_length [dict get $sizes M1_L]

    # Netlist
    set units [dict merge [ladder a] [ladder b]]
    foreach x {a b} {
        dict set units M${x}_f [list f$x en_$x t$x]
        dict set units M${x}_i [list f$x en_${x}n vbuf]
    }
    dict set units M_m1 {n2 on in}

    # Unit and M1 from the kit's generator
    set devices [dict create \
        trip_unit [device_cell trip_unit $width $length] \
        trip_m1 [device_cell trip_m1 $m1_width $m1_length]]
    if {![dict get $devices trip_unit split]} {
        error "unit W of $width um leaves no room for separate source and drain taps"
    }
    lassign [dict get $devices trip_unit cell] cell_x1 cell_y1 cell_x2 cell_y2
    lassign [dict get $devices trip_unit gate] gate_x1 gate_y1 gate_x2 gate_y2
    lassign [dict get $devices trip_m1 cell] m1_x1 m1_y1 m1_x2 m1_y2
    lassign [dict get $devices trip_m1 gate] m1_gate_x1 - m1_gate_x2
    if {$m1_x1 < $cell_x1 || $m1_x2 > $cell_x2 || $m1_y1 < $cell_y1 || $m1_y2 > $cell_y2} {
        error "M1 of $m1_width by $m1_length um does not fit in a unit's cell"
    }

    # Array size
    set rows 6
    set live [dict size $units]
    set columns [expr {2 * int(ceil($live / (2.0 * $rows)))}]
    set track_pitch 420
    set lanes [expr {3 * $rows}]
    set cell_width [expr {$cell_x2 - $cell_x1}]
    set pitch_x [expr {max($cell_width + 600, $lanes * $track_pitch)}]
    set pitch_x [expr {20 * int(ceil($pitch_x / 20.0))}]
    set top_reach [expr {max($cell_y2, $gate_y2 + 100)}]
    set pitch_y [expr {$top_reach - $cell_y1 + 450}]
    set pitch_y [expr {20 * int(ceil($pitch_y / 20.0))}]
    set gate_lane_reach [expr {(($rows - 1) / 2.0 + 0.5) * $track_pitch + 150}]
    if {$gate_lane_reach > min($gate_x2, $m1_gate_x2) - 100} {
        error "unit or M1 L of $length um is too short for $rows gate lanes"
    }

    # Cells of each unit, ladder pairs first from the centre out
    set quartets {}
    for {set i 0} {$i < $columns / 2} {incr i} {
        for {set j 0} {$j < $rows / 2} {incr j} {
            set u [expr {$i + 0.5}]
            set v [expr {$j + 0.5}]
            lappend quartets [list [expr {pow($u * $pitch_x, 2) + pow($v * $pitch_y, 2)}] $u $v]
        }
    }
    set quartets [lsort -real -index 0 $quartets]
    set slots {}
    foreach quartet $quartets {
        lassign $quartet -> u v
        lappend slots [list [list $u $v] [list [expr {-$u}] [expr {-$v}]] \
            [list [expr {-$u}] $v] [list $u [expr {-$v}]]]
    }
    # The termination switches are the one unit of each ladder without a point-symmetric
    # partner, so they take the centre quartet, level with each other, beside the feed switches.
    set place [dict create]
    lassign [lindex $slots 0] a1 a2 b1 b2
    dict set place Ma_St $a1
    dict set place Mb_St $b1
    dict set place Mb_f $a2
    dict set place Ma_f $b2
    set next 1
    foreach item [quartet_items] {
        lassign [lindex $slots $next] a1 a2 b1 b2
        dict set place [string map {% a} [lindex $item 0]] $a1
        dict set place [string map {% a} [lindex $item 1]] $a2
        dict set place [string map {% b} [lindex $item 0]] $b1
        dict set place [string map {% b} [lindex $item 1]] $b2
        incr next
    }
    set spare {}
    foreach quartet [lrange $slots $next end] {
        lassign $quartet a1 a2 b1 b2
        lappend spare $a1 $b1 $a2 $b2
    }
    foreach name {Ma_i Mb_i} {
        if {[llength $spare] == 0} { error "array of $rows by $columns is full" }
        dict set place $name [lindex $spare 0]
        set spare [lrange $spare 1 end]
    }

    # M1 keeps off the top and bottom rows, where its short bars would still reach a neighbour's.
    set inner [lsearch -exact -index 1 -not -all -inline \
        [lsearch -exact -index 1 -not -all -inline $spare [expr {-$rows / 2.0 + 0.5}]] [expr {$rows / 2.0 - 0.5}]]
    if {[llength $inner] == 0} { error "no spare cell for M1 off the edge rows" }
    dict set place M_m1 [lindex $inner 0]
    set spare [lsearch -exact -not -all -inline $spare [lindex $inner 0]]
    foreach name [dict keys $units] {
        if {![dict exists $place $name]} { error "$name has no cell" }
    }

    # Spare cells inside the array hold dummies wired like live units, all on vss.
    set count 0
    foreach uv $spare {
        dict set units dummy_$count {vss vss vss}
        dict set place dummy_$count $uv
        incr count
    }

    load trip_core
    box values 0 0 0 0

    # Units and their taps
    set cell_of [dict create]
    dict for {name uv} $place {
        lassign $uv u v
        dict set cell_of [list [expr {int($u + $columns / 2.0)}] [expr {int($v + $rows / 2.0)}]] $name
    }
    set lanes_of [dict create]
    set dummies {}
    for {set c -1} {$c <= $columns} {incr c} {
        for {set r -1} {$r <= $rows} {incr r} {
            lassign [cell_origin $c $r $pitch_x $pitch_y] x0 y0
            set device trip_unit
            if {[dict exists $cell_of [list $c $r]] && [dict get $cell_of [list $c $r]] eq "M_m1"} {
                set device trip_m1
            }
            getcell $device child 0 0 parent [um $x0] [um $y0]
            if {$c < 0 || $c >= $columns || $r < 0 || $r >= $rows} {
                lappend dummies [list $c $r]
            }
        }
    }

    dict for {key name} $cell_of {
        lassign $key c r
        lassign [cell_origin $c $r $pitch_x $pitch_y] x0 y0
        lassign [dict get $units $name] drain gate source
        set device [expr {$name eq "M_m1" ? "trip_m1" : "trip_unit"}]
        foreach key {source_x drain_x source_y drain_y gate_y} {
            set $key [dict get $devices $device $key]
        }
        lassign [dict get $devices $device gate] - gate_y1 - gate_y2
        set lane0 [expr {$x0 - ($lanes - 1) * $track_pitch / 2}]
        set source_lane [expr {$lane0 + $r * $track_pitch}]
        set gate_lane [expr {$lane0 + ($rows + $r) * $track_pitch}]
        set drain_lane [expr {$lane0 + (2 * $rows + $r) * $track_pitch}]

        # source and drain: via on the contact column, bar on Metal2 across the lanes of its kind
        # Every bar spans all six lanes of its kind, so none is too short for Metal2's minimum area.
        set source_bar [list $lane0 [expr {$lane0 + ($rows - 1) * $track_pitch}]]
        set drain_bar [list [expr {$lane0 + 2 * $rows * $track_pitch}] [expr {$lane0 + (3 * $rows - 1) * $track_pitch}]]
        set pad_low 120

        # M1's taps share one row, which would meet the neighbours' full bars diagonally, so its
        # bars run only from tap to lane (at least 600 nm, toward the cell's middle). Its short
        # contact column also needs a longer Metal1 pad for Metal1's minimum area.
        if {$device eq "trip_m1"} {
            set source_bar [list $source_lane [expr {max($source_lane, $x0 + $source_x + 300)}]]
            set drain_bar [list [expr {min($drain_lane, $x0 + $drain_x - 300)}] $drain_lane]
            set pad_low 220
        }
        foreach {tap_x tap_y lane bar net} [list \
                [expr {$x0 + $source_x}] [expr {$y0 + $source_y}] $source_lane $source_bar $source \
                [expr {$x0 + $drain_x}] [expr {$y0 + $drain_y}] $drain_lane $drain_bar $drain] {
            rect metal1 [expr {$tap_x - 150}] [expr {$tap_y - $pad_low}] [expr {$tap_x + 150}] [expr {$tap_y + 120}]
            rect via1 [expr {$tap_x - 100}] [expr {$tap_y - 100}] [expr {$tap_x + 100}] [expr {$tap_y + 100}]
            set low [expr {min($tap_x, [lindex $bar 0])}]
            set high [expr {max($tap_x, [lindex $bar 1])}]
            rect metal2 [expr {$low - 150}] [expr {$tap_y - 100}] [expr {$high + 150}] [expr {$tap_y + 100}]
            rect via2 [expr {$lane - 100}] [expr {$tap_y - 100}] [expr {$lane + 100}] [expr {$tap_y + 100}]
            dict lappend lanes_of $net [list $lane $tap_y $name]
        }

        # gate: stacked vias on the contact row
        set tap_y [expr {$y0 + $gate_y}]
        rect metal1 [expr {$gate_lane - 150}] [expr {$y0 + $gate_y1 - 45}] [expr {$gate_lane + 150}] [expr {$y0 + $gate_y2 + 45}]
        rect via1 [expr {$gate_lane - 100}] [expr {$tap_y - 100}] [expr {$gate_lane + 100}] [expr {$tap_y + 100}]
        rect metal2 [expr {$gate_lane - 380}] [expr {$tap_y - 100}] [expr {$gate_lane + 380}] [expr {$tap_y + 100}]
        rect via2 [expr {$gate_lane - 100}] [expr {$tap_y - 100}] [expr {$gate_lane + 100}] [expr {$tap_y + 100}]
        dict lappend lanes_of $gate [list $gate_lane $tap_y $name]
    }

    # Substrate tie ring
    set ring_width 800
    set ring_gap 1000
    set inner_x1 [expr {-$pitch_x + $cell_x1 - $ring_gap}]
    set inner_x2 [expr {$columns * $pitch_x + $cell_x2 + $ring_gap}]
    set inner_y1 [expr {-$pitch_y + $cell_y1 - $ring_gap}]
    set inner_y2 [expr {$rows * $pitch_y + $top_reach + $ring_gap}]
    set outer_x1 [expr {$inner_x1 - $ring_width}]
    set outer_x2 [expr {$inner_x2 + $ring_width}]
    set outer_y1 [expr {$inner_y1 - $ring_width}]
    set outer_y2 [expr {$inner_y2 + $ring_width}]
    foreach {x1 y1 x2 y2} [list \
            $outer_x1 $outer_y1 $outer_x2 $inner_y1 \
            $outer_x1 $inner_y2 $outer_x2 $outer_y2 \
            $outer_x1 $inner_y1 $inner_x1 $inner_y2 \
            $inner_x2 $inner_y1 $outer_x2 $inner_y2] {
        rect psd $x1 $y1 $x2 $y2
    }
    foreach {x1 y1 x2 y2} [list \
            $outer_x1 $outer_y1 $outer_x2 $inner_y1 \
            $outer_x1 $inner_y2 $outer_x2 $outer_y2 \
            $outer_x1 $outer_y1 $inner_x1 $outer_y2 \
            $inner_x2 $outer_y1 $outer_x2 $outer_y2] {
        rect metal1 [expr {$x1 + 150}] [expr {$y1 + 150}] [expr {$x2 - 150}] [expr {$y2 - 150}]
        rect psc [expr {$x1 + 250}] [expr {$y1 + 250}] [expr {$x2 - 250}] [expr {$y2 - 250}]
    }

    # Ring dummies: every terminal on Metal1 to the ring
    foreach cell_cr $dummies {
        lassign $cell_cr c r
        lassign [cell_origin $c $r $pitch_x $pitch_y] x0 y0
        set x1 [expr {$x0 + $cell_x1}]
        set x2 [expr {$x0 + $cell_x2}]
        set y1 [expr {$y0 + $cell_y1}]
        set y2 [expr {$y0 + $cell_y2}]
        if {$c < 0} { set x1 [expr {$inner_x1 - 200}] }
        if {$c >= $columns} { set x2 [expr {$inner_x2 + 200}] }
        if {$r < 0} { set y1 [expr {$inner_y1 - 200}] }
        if {$r >= $rows} { set y2 [expr {$inner_y2 + 200}] }
        rect metal1 $x1 $y1 $x2 $y2
    }

    # Track bank under the array, one Metal2 track a net
    set ports [concat on vgl vss in n2 vbuf fa fb en_a en_an en_b en_bn \
        [lmap bit {5 4 3 2 1 0} {string cat sa $bit}] [lmap bit {5 4 3 2 1 0} {string cat da $bit}] \
        [lmap bit {5 4 3 2 1 0} {string cat sb $bit}] [lmap bit {5 4 3 2 1 0} {string cat db $bit}]]
    set order {}
    foreach net [lsort -dictionary [dict keys $lanes_of]] {
        set twin [twin_of $net]
        if {$twin eq $net} {
            lappend order $net
        } elseif {[lsearch $order $net] < 0} {
            lappend order {*}[lsort [list $net $twin]]
        }
    }
    set bank_top [expr {$outer_y1 - 600}]
    set track_y [dict create]
    set k 0
    foreach net $order {
        dict set track_y $net [expr {$bank_top - 100 - $k * $track_pitch}]
        incr k
    }
    set bank_bottom [expr {$bank_top - 200 - ($k - 1) * $track_pitch}]

    # Track spans, then padding so that each net of ladder A is as long as its twin
    set span [dict create]
    set wire [dict create]
    foreach net $order {
        set xs [lmap tap [dict get $lanes_of $net] {lindex $tap 0}]
        set low [expr {[tcl::mathfunc::min {*}$xs] - 150}]
        set high [expr {[tcl::mathfunc::max {*}$xs] + 150}]
        if {[lsearch $ports $net] >= 0} { set low $outer_x1 }
        set lane_sum 0
        foreach tap [dict get $lanes_of $net] {
            incr lane_sum [expr {[lindex $tap 1] - [dict get $track_y $net]}]
        }
        dict set span $net [list $low $high]
        dict set wire $net [expr {$high - $low + $lane_sum}]
    }
    foreach net $order {
        set twin [twin_of $net]
        if {$twin eq $net} continue
        set short [expr {[dict get $wire $net] - [dict get $wire $twin]}]
        if {$short < 0} {
            lassign [dict get $span $net] low high
            dict set span $net [list $low [expr {$high - $short}]]
            dict set wire $net [dict get $wire $twin]
        }
    }

    foreach net $order {
        set y [dict get $track_y $net]
        lassign [dict get $span $net] low high
        rect metal2 $low [expr {$y - 100}] $high [expr {$y + 100}]
        foreach tap [dict get $lanes_of $net] {
            lassign $tap x top
            rect metal3 [expr {$x - 100}] [expr {$y - 150}] [expr {$x + 100}] [expr {$top + 150}]
            rect via2 [expr {$x - 100}] [expr {$y - 100}] [expr {$x + 100}] [expr {$y + 100}]
        }
    }

    # vss track, where spare cells use one, down to the ring
    if {[dict exists $track_y vss]} {
        set y [dict get $track_y vss]
        set x [expr {$outer_x1 + 300}]
        rect via1 [expr {$x - 100}] [expr {$y - 100}] [expr {$x + 100}] [expr {$y + 100}]
        rect metal1 [expr {$x - 150}] [expr {$y - 150}] [expr {$x + 150}] [expr {$outer_y1 + 400}]
    }

    # Port labels on metal
    set index 0
    foreach net $ports {
        incr index
        if {$net eq "vss"} {
            box values [um [expr {$outer_x1 + 150}]] [um [expr {$outer_y2 - 650}]] [um [expr {$outer_x1 + 950}]] [um [expr {$outer_y2 - 150}]]
            label vss c metal1
        } else {
            if {![dict exists $track_y $net]} { error "port $net has no track" }
            set y [dict get $track_y $net]
            box values [um $outer_x1] [um [expr {$y - 100}]] [um [expr {$outer_x1 + 400}]] [um [expr {$y + 100}]]
            label $net c metal2
        }
        port make $index
    }

    # Summary for the build log
    set area [expr {($outer_x2 - $outer_x1) / 1000.0 * ($outer_y2 - $bank_bottom) / 1000.0}]
    puts "trip_core: unit W=$width L=$length, M1 W=$m1_width L=$m1_length, $live live devices and\
        [expr {[llength $dummies] + $count}] dummies in $rows + 2 rows by $columns + 2 columns,\
        [llength $order] tracks, [format %.0f $area] um2"
    foreach net $order {
        set twin [twin_of $net]
        if {$twin ne $net && [string compare $net $twin] < 0} {
            puts [format "  %-8s %-8s %8.2f um each" $net $twin [expr {[dict get $wire $net] / 1000.0}]]
        }
    }

    # Shared lines: the lanes that each ladder adds to them
    foreach net {in vbuf vgl} {
        set length [dict create a 0 b 0]
        foreach tap [dict get $lanes_of $net] {
            lassign $tap x top name
            if {[regexp {^M([ab])_} $name -> ladder]} {
                dict incr length $ladder [expr {$top - [dict get $track_y $net]}]
            }
        }
        puts [format "  %-8s lanes of ladder A %8.2f um, of ladder B %8.2f um" $net \
            [expr {[dict get $length a] / 1000.0}] [expr {[dict get $length b] / 1000.0}]]
    }
}

# Ladder B's net for one of ladder A's, and the reverse; shared nets map to themselves.
proc twin_of {net} {
    foreach {pattern swap} {
        {^([sd])a([0-5])$} {\1b\2} {^([sd])b([0-5])$} {\1a\2}
        {^en_a(n?)$} {en_b\1} {^en_b(n?)$} {en_a\1}
        {^fa$} fb {^fb$} fa {^ta$} tb {^tb$} ta
        {^a_(.*)$} {b_\1} {^b_(.*)$} {a_\1}
    } {
        if {[regexp $pattern $net]} { return [regsub $pattern $net $swap] }
    }
    return $net
}

proc cell_origin {c r pitch_x pitch_y} {
    return [list [expr {$c * $pitch_x}] [expr {$r * $pitch_y}]]
}

if {[catch {
    drc off
    set sizes [read_sizes [file join $here .. xschem unit_cells.py]]
    draw $sizes
    writeall force trip_unit trip_m1 trip_core
    gds write trip_core
} message]} {
    puts stderr "trip_core.tcl: $message"
    exit 1
}
exit 0
