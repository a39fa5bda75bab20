# SETUP
set schematic [file normalize cells/sec_hq.spice]
set out [file normalize build/layout]
file mkdir $out
cd $out
foreach old [glob -nocomplain *.mag *.gds] { file delete $old }
drc off
load sec_hq
set pitch 0.8                  ;# track pitch, 0.4 wire and 0.4 space
set upper {}                   ;# pins reached from above the bus: net x y
set lower {}                   ;# pins reached from below the bus

proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}]um [expr {min($y1, $y2)}]um \
        [expr {max($x1, $x2)}]um [expr {max($y1, $y2)}]um
    paint $layer
}

proc pad {layer x y w {h ""}} {
    if {$h eq ""} { set h $w }
    rect $layer [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] \
        [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
}

proc via12 {x y {m1w 0.38} {m1h 0.38}} {
    pad m1 $x $y $m1w $m1h
    pad m2 $x $y 0.38
    pad via1 $x $y 0.26
}

proc via2 {x y} {
    pad m2 $x $y 0.38
    pad m3 $x $y 0.40
    pad via2 $x $y 0.28
}

proc via3 {x y} {
    pad m3 $x $y 0.44
    pad m4 $x $y 0.44
    pad via3 $x $y 0.32
}

proc stack {x y {m1w 0.38} {m1h 0.38}} {
    via12 $x $y $m1w $m1h
    via2 $x $y
}

# DEVICES
# Each generated cell is saved once and its first metal read back, so pins follow
# whatever the kit's generator draws.

proc rects {path} {
    set found {}
    set layer ""
    set file [open $path]
    foreach line [split [read $file] \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} { continue }
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            lappend found $layer [expr {$x1 * 0.005}] [expr {$y1 * 0.005}] \
                [expr {$x2 * 0.005}] [expr {$y2 * 0.005}]
        }
    }
    close $file
    return $found
}

proc grow {bbox x1 y1 x2 y2} {
    if {$bbox eq ""} { return [list $x1 $y1 $x2 $y2] }
    lassign $bbox a b c d
    return [list [expr {min($a, $x1)}] [expr {min($b, $y1)}] \
        [expr {max($c, $x2)}] [expr {max($d, $y2)}]]
}

proc device {kind w l side {turn 0}} {
    global devices
    set key "$kind $w $l $side $turn"
    if {[info exists devices($key)]} { return $devices($key) }
    if {$turn} {
        set contacts {topc 1 botc 0 viagt 0 viagb 0 viagl 100}
    } elseif {$side eq "up"} {
        set contacts {topc 1 botc 0 viagt 100 viagb 0}
    } else {
        set contacts {topc 0 botc 1 viagt 0 viagb 100}
    }
    set name [magic::gencell_makecell sky130::sky130_fd_pr__$kind w $w l $l nf 1 {*}$contacts]
    load $name
    save $name
    load sec_hq
    set half [expr {$l / 2.0}]
    foreach part {all diff left right gate ring} { set box($part) "" }
    set found {}
    foreach {layer x1 y1 x2 y2} [rects $name.mag] {
        if {$turn} {
            lappend found $layer $y1 [expr {-$x2}] $y2 [expr {-$x1}]
        } else {
            lappend found $layer $x1 $y1 $x2 $y2
        }
    }
    foreach {layer x1 y1 x2 y2} $found {
        if {$layer eq "checkpaint"} { continue }
        set box(all) [grow $box(all) $x1 $y1 $x2 $y2]
        if {[regexp {^[np]diff} $layer]} { set box(diff) [grow $box(diff) $x1 $y1 $x2 $y2] }
    }
    lassign $box(diff) diff_x1 diff_y1 diff_x2 diff_y2
    foreach {layer x1 y1 x2 y2} $found {
        if {$layer ne "metal1"} { continue }
        set middle_x [expr {($x1 + $x2) / 2.0}]
        set middle_y [expr {($y1 + $y2) / 2.0}]
        if {$turn} {
            # turned a quarter clockwise: strips above and below the gate, contact on the right
            if {$middle_x > $diff_x1 && $middle_x < $diff_x2 && abs($middle_y) < $half + 0.5} {
                set part [expr {$middle_y > 0 ? "left" : "right"}]
            } elseif {$x1 >= $diff_x2 && max(abs($y1), abs($y2)) <= $half + 0.2} {
                set part gate
            } else {
                set part ring
            }
        } elseif {$middle_y > $diff_y1 && $middle_y < $diff_y2} {
            set part [expr {$x2 <= -$half ? "left" : "right"}]
        } elseif {max(abs($x1), abs($x2)) <= $half + 0.2} {
            set part gate
        } else {
            set part ring
        }
        set box($part) [grow $box($part) $x1 $y1 $x2 $y2]
    }
    set devices($key) [list $name $box(all) $box(left) $box(right) $box(gate) $box(ring)]
    return $devices($key)
}

# One transistor with its guard ring, left edge at x, ring metal on the rail at rail_y.
# Pins face the bus: a and b jog out over the ring to a via stack, the gate takes its
# contact's own stack. A turned device (long gates) has a on its upper strip, b brought
# up beside it, and its gate contact on the right. Returns the right edge.
proc transistor {kind w l side x rail_y nets {turn 0}} {
    global upper lower
    lassign [device $kind $w $l $side $turn] name all left right gate ring
    set dx [expr {$x - [lindex $all 0]}]
    if {$side eq "up"} {
        set dy [expr {$rail_y - [lindex $ring 3]}]
    } else {
        set dy [expr {$rail_y - [lindex $ring 1]}]
    }
    box values 0 0 0 0
    if {$turn} {
        getcell $name 90 child 0 0 parent ${dx}um ${dy}um
    } else {
        getcell $name child 0 0 parent ${dx}um ${dy}um
    }
    set pins {}
    lassign $nets net_a net_g net_b
    if {$turn} {
        lassign $left x1 y1 x2 y2
        set top_y [expr {($y1 + $y2) / 2.0 + $dy}]
        set ax [expr {($x1 + $x2) / 2.0 + $dx}]
        stack $ax $top_y 0.38 0.32
        lappend pins $net_a $ax $top_y
        lassign $right x1 y1 x2 y2
        set bx [expr {$x1 - 0.45 + $dx}]
        rect m1 [expr {$bx - 0.115}] [expr {$y1 + $dy}] [expr {$x1 + 0.1 + $dx}] [expr {$y2 + $dy}]
        rect m1 [expr {$bx - 0.115}] [expr {$y1 + $dy}] [expr {$bx + 0.115}] $top_y
        stack $bx $top_y
        lappend pins $net_b $bx $top_y
        lassign $gate x1 y1 x2 y2
        set gx [expr {($x1 + $x2) / 2.0 + $dx}]
        set gy [expr {$y2 - 0.16 + $dy}]
        stack $gx $gy 0.26 0.32
        lappend pins $net_g $gx $gy
    } else {
        foreach {net strip direction} [list $net_a $left -1 $net_b $right 1] {
            lassign $strip x1 y1 x2 y2
            if {$direction < 0} {
                set px [expr {$x1 - 0.45 + $dx}]
                set inner [expr {$x2 + $dx}]
            } else {
                set px [expr {$x2 + 0.45 + $dx}]
                set inner [expr {$x1 + $dx}]
            }
            if {$side eq "up"} {
                set py [expr {$y2 - 0.19 + $dy}]
            } else {
                set py [expr {$y1 + 0.19 + $dy}]
            }
            rect m1 $px [expr {$py - 0.19}] $inner [expr {$py + 0.19}]
            stack $px $py
            lappend pins $net $px $py
        }
        lassign $gate x1 y1 x2 y2
        set gx [expr {($x1 + $x2) / 2.0 + $dx}]
        set gy [expr {($y1 + $y2) / 2.0 + $dy}]
        stack $gx $gy 0.32 0.26
        lappend pins $net_g $gx $gy
    }
    if {$side eq "up"} { lappend lower {*}$pins } else { lappend upper {*}$pins }
    return [expr {[lindex $all 2] + $dx}]
}

# A row of transistors sharing one bulk rail on their ring metal; the rail's own stack
# sits left of the group. Each entry: kind w l net_a net_g net_b, with "/turned" after
# the kind for a device laid on its side.
proc group {side x rail_y bulk well entries} {
    global upper lower
    set start $x
    set ringh 0.23
    set low 1e9
    set high -1e9
    foreach {kind w l net_a net_g net_b} $entries {
        set turn [regexp {^(.*)/turned$} $kind -> kind]
        set right [transistor $kind $w $l $side $x $rail_y [list $net_a $net_g $net_b] $turn]
        set x [expr {$right + 0.3}]
        lassign [device $kind $w $l $side $turn] name all left right gate ring
        if {$side eq "up"} {
            set low [expr {min($low, $rail_y - ([lindex $ring 3] - [lindex $all 1]))}]
            set high [expr {max($high, $rail_y + ([lindex $all 3] - [lindex $ring 3]))}]
        } else {
            set low [expr {min($low, $rail_y - ([lindex $ring 1] - [lindex $all 1]))}]
            set high [expr {max($high, $rail_y + ([lindex $all 3] - [lindex $ring 1]))}]
        }
    }
    set end [expr {$x - 0.3}]
    if {$side eq "up"} {
        set rail [list [expr {$rail_y - $ringh}] $rail_y]
    } else {
        set rail [list $rail_y [expr {$rail_y + $ringh}]]
    }
    set tap [expr {$start - 1.2}]
    rect m1 [expr {$tap - 0.19}] [lindex $rail 0] $end [lindex $rail 1]
    set ty [expr {([lindex $rail 0] + [lindex $rail 1]) / 2.0}]
    stack $tap $ty
    if {$side eq "up"} { lappend lower $bulk $tap $ty } else { lappend upper $bulk $tap $ty }
    if {$well ne ""} { rect $well $start $low $end $high }
    return $end
}

# CAPACITOR ARRAYS
# Units are dealt to the capacitors in mirrored pairs about the array centre, nearest
# first, so that every capacitor's centroid is the centre. The small capacitors take the
# pairs nearest the centre, side by side, and the large ones share the rest in
# proportion. The small ones stay off the centre column of an odd array, whose strips
# face plates. An odd count takes the centre unit, a second odd count a triangle of three
# around it; the mirror images of that triangle and any spare pair stay dummies. A ring
# of dummy units surrounds the array.

proc deal {rows cols counts} {
    set rc [expr {($rows - 1) / 2.0}]
    set cc [expr {($cols - 1) / 2.0}]
    foreach {name count} $counts { set left($name) $count }
    set odd {}
    foreach {name count} $counts { if {$count % 2} { lappend odd $name } }
    if {[llength $odd] > 2} { error "more than two odd capacitors" }
    if {[llength $odd] > 0} {
        if {$rows % 2 == 0 || $cols % 2 == 0} { error "an odd capacitor needs a centre unit" }
        set centre [list [expr {int($rc)}] [expr {int($cc)}]]
        set owner($centre) [lindex $odd 0]
        incr left([lindex $odd 0]) -1
    }
    if {[llength $odd] == 2} {
        lassign $centre r c
        set name [lindex $odd 1]
        foreach {dr dc} {2 0 -1 -1 -1 1} {
            set owner([list [expr {$r + $dr}] [expr {$c + $dc}]]) $name
            set owner([list [expr {$r - $dr}] [expr {$c - $dc}]]) dummy
        }
        incr left($name) -3
    }
    set pairs {}
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $cols} {incr c} {
            set mr [expr {$rows - 1 - $r}]
            set mc [expr {$cols - 1 - $c}]
            if {$r * $cols + $c >= $mr * $cols + $mc} { continue }
            if {[info exists owner([list $r $c])]} { continue }
            set distance [expr {hypot($r - $rc, $c - $cc)}]
            set angle [expr {atan2($r - $rc, $c - $cc)}]
            lappend pairs [list $distance $angle $r $c $mr $mc]
        }
    }
    set pairs [lsort -real -index 1 $pairs]
    set pairs [lsort -real -index 0 $pairs]
    set total 0
    foreach name [array names left] {
        set want($name) [expr {$left($name) / 2}]
        incr total $want($name)
    }
    if {$total > [llength $pairs]} { error "array too small" }

    # small capacitors first, taking turns on the nearest pairs off the centre column
    set middle [expr {$cols % 2 ? $cols / 2 : -1}]
    set small [lsort [lmap name [array names want] {
        expr {$want($name) * 8 <= $total ? $name : [continue]}
    }]]
    while {[llength $small] > 0} {
        foreach name $small {
            if {$want($name) == 0} { continue }
            set k [expr {max(0, [lsearch -not -exact -index 3 $pairs $middle])}]
            lassign [lindex $pairs $k] distance angle r c mr mc
            set pairs [lreplace $pairs $k $k]
            set owner([list $r $c]) $name
            set owner([list $mr $mc]) $name
            incr want($name) -1
            incr total -1
        }
        set small [lmap name $small { expr {$want($name) > 0 ? $name : [continue]} }]
    }

    # the rest in proportion, so that each spreads from the centre to the edge
    foreach name [array names want] { set score($name) 0.0 }
    foreach pair [lrange $pairs 0 [expr {$total - 1}]] {
        lassign $pair distance angle r c mr mc
        foreach name [array names want] { set score($name) [expr {$score($name) + $want($name)}] }
        set best ""
        foreach name [lsort [array names want]] {
            if {$best eq "" || $score($name) > $score($best)} { set best $name }
        }
        set score($best) [expr {$score($best) - $total}]
        set owner([list $r $c]) $best
        set owner([list $mr $mc]) $best
    }
    set grid {}
    for {set r 0} {$r < $rows} {incr r} {
        set line {}
        for {set c 0} {$c < $cols} {incr c} {
            set cell [list $r $c]
            lappend line [expr {[info exists owner($cell)] ? $owner($cell) : "dummy"}]
        }
        lappend grid $line
    }
    return $grid
}

# Every MIM instance in the section's schematic: name, top net, bottom net and unit
# count. All units must share one size, which the arrays are drawn with.
proc schematic_capacitors {path cell} {
    set file [open $path]
    set text [string map {"\n+" " "} [read $file]]
    close $file
    set found {}
    set size {}
    set inside 0
    foreach line [split $text \n] {
        set line [string trim [lindex [split $line \$] 0]]
        if {[regexp -nocase "^\\.subckt\\s+$cell\\s" $line]} { set inside 1 }
        if {[regexp -nocase {^\.ends} $line]} { set inside 0 }
        if {!$inside || [string index $line 0] eq "*"} { continue }
        if {![string match -nocase "*cap_mim_m3_1*" $line]} { continue }
        if {![regexp -nocase {^x(\S+)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__cap_mim_m3_1((?:\s+\S+=\S+)*)$} \
                $line -> name top bottom params]} {
            error "$path: unread capacitor line: $line"
        }
        set values {}
        foreach pair $params {
            lassign [split $pair =] key value
            dict set values [string tolower $key] $value
        }
        foreach key {w l} {
            if {![dict exists $values $key] || ![string is double -strict [dict get $values $key]]} {
                error "$path: x$name has no plain $key"
            }
        }
        set counts [dict values [dict filter $values key m mult]]
        if {[llength $counts] == 0 || [llength [lsort -unique $counts]] > 1} {
            error "$path: x$name has no single unit count"
        }
        set count [lindex $counts 0]
        if {![string is digit -strict $count] || $count < 1} {
            error "$path: x$name has unit count $count"
        }
        set unit_size [list [dict get $values w] [dict get $values l]]
        if {$size eq ""} { set size $unit_size }
        if {$unit_size != $size} { error "$path: x$name is not drawn from a $size unit" }
        lappend found [string tolower $name] $top $bottom $count
    }
    if {$found eq ""} { error "$path: no cap_mim_m3_1 in $cell" }
    return [list $size $found]
}

# Core rows and columns for the counts within a given row count. An odd count needs a
# centre unit, so odd rows and columns, and room for the triangle of a second odd count.
# Without an odd count the columns are kept even where fewer rows allow it: the centre
# column of an odd array has its strips facing plates, which adds to the big capacitors.
proc shape {rows counts} {
    set total 0
    set odd 0
    foreach {name count} $counts {
        incr total $count
        if {$count % 2} { incr odd }
    }
    if {$odd == 2} { incr total 3 }
    if {$odd} {
        set cols [expr {($total + $rows - 1) / $rows}]
        if {$cols % 2 == 0} { incr cols }
        return [list $rows [expr {max($cols, 3)}]]
    }
    set best [list $rows [expr {($total + $rows - 1) / $rows}]]
    set found 0
    for {set height $rows} {$height >= 3} {incr height -2} {
        set cols [expr {($total + $height - 1) / $height}]
        if {$cols % 2} { continue }
        lassign $best other_rows other_cols
        if {!$found || $cols < $other_cols || ($cols == $other_cols && $height < $other_rows)} {
            set best [list $height $cols]
            set found 1
        }
    }
    return $best
}

# Column turns and offsets. A column as drawn has its bottom-plate strip on the right,
# a turned one on the left; strips face strips and MIM edges face MIM edges, which packs
# closest. A unit's mirror image about the array centre lies in the opposite turn, so
# each capacitor has as many units one way as the other. Gaps are made symmetric about
# the centre, which keeps every centroid there.
proc columns {cols tracks} {
    global unit_gap
    set half [expr {$cols / 2}]
    set turns [lrepeat $cols 0]
    set turn 1
    for {set c [expr {$half - 1}]} {$c >= 0} {incr c -1} {
        lset turns $c $turn
        lset turns [expr {$cols - 1 - $c}] [expr {1 - $turn}]
        set turn [expr {1 - $turn}]
    }
    set gaps {}
    for {set c 0} {$c < $cols - 1} {incr c} {
        lappend gaps [dict get $unit_gap($tracks) [lindex $turns $c][lindex $turns [expr {$c + 1}]]]
    }
    set offsets 0.0
    for {set c 0} {$c < $cols - 1} {incr c} {
        set gap [expr {max([lindex $gaps $c], [lindex $gaps end-$c])}]
        lappend offsets [expr {[lindex $offsets end] + $gap}]
    }
    return [list $turns $offsets]
}

# x of a point u along a unit (from its MIM layer's left edge), in a column at mx
proc along {turn mx u} {
    global unit_w
    return [expr {$turn ? $mx + $unit_w - $u : $mx + $u}]
}

# metal5 track i of a unit as drawn, from its MIM layer's left edge
proc track {i} {
    global unit_w
    if {$i == 0} { return {0.1 1.7} }
    set left [expr {max(3.3, $unit_w - 1.7)}]
    return [list $left [expr {$left + 1.6}]]
}

proc extent {turn tracks} {
    global unit_w unit_margin unit_side
    set low [expr {min(-$unit_margin, 0.1)}]
    set high [expr {max($unit_w + $unit_side, [lindex [track [expr {$tracks - 1}]] 1])}]
    if {$turn} { return [list [expr {$unit_w - $high}] [expr {$unit_w - $low}]] }
    return [list $low $high]
}

proc array_width {rows counts tracks} {
    global pitch
    lassign [shape $rows $counts] rows cols
    lassign [columns [expr {$cols + 2}] $tracks] turns offsets
    set left [lindex [extent [lindex $turns 0] $tracks] 0]
    set right [expr {[lindex $offsets end] + [lindex [extent [lindex $turns end] $tracks] 1]}]
    return [expr {1.22 + $pitch * ($tracks - 1) + $right - $left + 1.5}]
}

# Every unit is wired alike, so coupling adds to each capacitor in step with its units.
# Top plates rise through a metal4 strap and via4 beside the plate (a via4 may not sit on
# the plate's own contact) to metal5 tracks over the MIM layer of every column, one a top
# net, which join on metal4 above the array and leave down its left side. Turned columns
# swap the tracks, so a capacitor's plate has its own track near its strip in half of
# its units. The centre column, its own mirror image, is turned below the centre row.
# A bottom plate drops by via2 from its strip to a metal2 jog under its own plate and on
# to a metal1 line of its net. Every column has a line of every bottom net over the full
# height, and the lines leave downwards as upper pins.
proc capacitors {x0 y0 rows cols counts plates top_nets bottom_nets} {
    global upper unit py pitch unit_w unit_h
    set grid [deal $rows $cols $counts]
    set rows [expr {$rows + 2}]
    set cols [expr {$cols + 2}]
    lassign $unit name ux1 uy1 ux2 uy2 tx1 ty1 tx2 ty2 cx1 cy1 cx2 cy2 sx1 sy1 sx2 sy2
    set tracks [llength $top_nets]
    set count [llength $bottom_nets]
    set hchan [expr {$py - ($uy2 - $uy1)}]
    set bottom0 [expr {$y0 + 1.6 - ($ty1 - $uy1) - $hchan}]
    lassign [columns $cols $tracks] turns offsets
    set edge [expr {$x0 + 1.22 + $pitch * ($tracks - 1)}]
    set origin [expr {$edge - [lindex [extent [lindex $turns 0] $tracks] 0]}]
    set low [expr {$bottom0 + $hchan - $uy1 + $ty1}]
    set high [expr {$bottom0 + ($rows - 1) * $py + $hchan - $uy1 + $sy2}]
    set join [expr {$high + 0.6}]
    set via2_u [expr {$unit_w + 0.45}]
    set centre -1
    if {$cols % 2 && abs($unit_w - [lindex [track [expr {$tracks - 1}]] 1] - 0.1) < 0.001} {
        set centre [expr {$cols / 2}]
    }

    for {set c 0} {$c < $cols} {incr c} {
        set turn [lindex $turns $c]
        set mx [expr {$origin + [lindex $offsets $c]}]
        for {set r 0} {$r < $rows} {incr r} {
            if {$r == 0 || $c == 0 || $r == $rows - 1 || $c == $cols - 1} {
                set cap dummy
            } else {
                set cap [lindex $grid [expr {$r - 1}] [expr {$c - 1}]]
            }
            lassign [dict get $plates $cap] top_net bottom_net
            set dy [expr {$bottom0 + $r * $py + $hchan - $uy1}]
            set ty [expr {$dy + $ty2 - 0.8}]
            set flip $turn
            if {$c == $centre} { set flip [expr {$r < $rows / 2}] }
            set dx [expr {$flip ? $mx + $tx2 : $mx - $tx1}]
            box values 0 0 0 0
            if {$flip} {
                getcell $name 180 child 0 0 parent ${dx}um ${dy}um
            } else {
                getcell $name child 0 0 parent ${dx}um ${dy}um
            }

            # top plate
            if {$cap eq "dummy"} {
                rect m4 [along $flip $mx [expr {$cx2 - $tx1 - 0.3}]] [expr {$dy - 0.3}] \
                    [along $flip $mx [expr {$sx1 - $tx1 + 0.2}]] [expr {$dy + 0.3}]
            } else {
                set i [lsearch $top_nets $top_net]
                if {$flip} { set i [expr {$tracks - 1 - $i}] }
                lassign [track $i] t1 t2
                set vx [along $flip $mx [expr {($t1 + $t2) / 2.0}]]
                if {$flip} {
                    set v1 [expr {$dy - $cy2 - 1.23}]
                    set v2 [expr {$dy - $cy2 - 0.05}]
                    rect m4 [expr {$vx - 0.59}] $v1 [expr {$vx + 0.59}] [expr {2 * $dy - $ty}]
                } else {
                    set v1 [expr {$dy + $cy2 + 0.05}]
                    set v2 [expr {$dy + $cy2 + 1.23}]
                    rect m4 [expr {$vx - 0.59}] $ty [expr {$vx + 0.59}] $v2
                }
                rect via4 [expr {$vx - 0.59}] $v1 [expr {$vx + 0.59}] $v2
            }

            # bottom plate
            set j [lsearch $bottom_nets $bottom_net]
            set sx [along $flip $mx $via2_u]
            set lx [along $turn $mx [expr {$unit_w / 2.0 + ($j - ($count - 1) / 2.0) * $pitch}]]
            via2 $sx $dy
            via12 $lx $dy
            rect m2 [expr {min($sx, $lx) - 0.1}] [expr {$dy - 0.1}] [expr {max($sx, $lx) + 0.1}] [expr {$dy + 0.1}]
        }

        # bottom lines
        for {set j 0} {$j < $count} {incr j} {
            set lx [along $turn $mx [expr {$unit_w / 2.0 + ($j - ($count - 1) / 2.0) * $pitch}]]
            rect m1 [expr {$lx - 0.1}] $y0 [expr {$lx + 0.1}] $high
            stack $lx $y0
            lappend upper [lindex $bottom_nets $j] $lx $y0
        }

        # top tracks
        for {set i 0} {$i < $tracks} {incr i} {
            set k [expr {$turn ? $tracks - 1 - $i : $i}]
            lassign [track $k] t1 t2
            set row [expr {$join + $i * 1.6}]
            rect m5 [along $turn $mx $t1] [expr {$low - 0.6}] [along $turn $mx $t2] [expr {$row + 1.39}]
            set vx [along $turn $mx [expr {($t1 + $t2) / 2.0}]]
            rect via4 [expr {$vx - 0.59}] $row [expr {$vx + 0.59}] [expr {$row + 1.18}]
            set reach($i) $vx
        }
    }

    # joins above the array, leaving down the left side
    for {set i 0} {$i < $tracks} {incr i} {
        set row [expr {$join + $i * 1.6}]
        set spine [expr {$edge - 1.0 - $i * $pitch}]
        rect m4 [expr {$spine - 0.22}] $row [expr {$reach($i) + 0.59}] [expr {$row + 1.18}]
        rect m4 [expr {$spine - 0.22}] $y0 [expr {$spine + 0.22}] [expr {$row + 1.18}]
        via3 $spine $y0
        lappend upper [lindex $top_nets $i] $spine $y0
    }
    set last [expr {$origin + [lindex $offsets end]}]
    set first [expr {[lindex $turns 0] ? $ux2 - $tx2 : $tx1 - $ux1}]
    set final [expr {[lindex $turns end] ? $tx1 - $ux1 : $ux2 - $tx2}]
    set width [expr {[lindex $offsets end] + $first + $unit_w + $final}]
    set height [expr {($rows - 1) * $py + $uy2 - $uy1}]
    set share [expr {$width * $height / ($rows * $cols)}]
    puts [format "%s: %d x %d units, %.2f um2 a unit, %.2f times the unit" [dict keys $counts] \
        $rows $cols $share [expr {$share / ($unit_w * $unit_h)}]]
    return [expr {$last + [lindex [extent [lindex $turns end] $tracks] 1] + 1.5}]
}

# UNIT AND ARRAYS
# The unit and every count come from the schematic. Capacitors on the first or second
# integrator's virtual ground or switched plate form that integrator's array, with the
# virtual ground's track first; any other capacitor is a load and goes to an array of its
# own, so that no load plate runs beside a ratio.
lassign [schematic_capacitors $schematic sec_hq] size capacitor_list
lassign $size unit_w unit_l
set name [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $unit_w l $unit_l]
load $name
save $name
load sec_hq
foreach part {plate metal contact strip} { set found($part) "" }
set shapes [rects $name.mag]
foreach {layer x1 y1 x2 y2} $shapes {
    switch $layer {
        metal3 { set found(plate) [grow $found(plate) $x1 $y1 $x2 $y2] }
        mimcap { set found(metal) [grow $found(metal) $x1 $y1 $x2 $y2] }
        mimcapcontact { set found(contact) [grow $found(contact) $x1 $y1 $x2 $y2] }
    }
}
foreach {layer x1 y1 x2 y2} $shapes {
    if {$layer eq "metal4" && $x1 >= [lindex $found(metal) 2]} {
        set found(strip) [grow $found(strip) $x1 $y1 $x2 $y2]
    }
}
foreach part {plate metal contact strip} {
    if {$found($part) eq ""} { error "$name: no $part in the generated unit" }
    lassign $found($part) x1 y1 x2 y2
    if {abs($y1 + $y2) > 0.01} { error "$name: $part is not centred on the unit" }
}
set unit [list $name {*}$found(plate) {*}$found(metal) {*}$found(contact) {*}$found(strip)]
lassign $unit name ux1 uy1 ux2 uy2 tx1 ty1 tx2 ty2 cx1 cy1 cx2 cy2 sx1 sy1 sx2 sy2
set unit_w [expr {$tx2 - $tx1}]
set unit_h [expr {$ty2 - $ty1}]
set unit_margin [expr {$tx1 - $ux1}]
set unit_side [expr {$ux2 - $tx2}]

# Spacings: capm.11 keeps every MIM layer 1.34 from another unit's metal3, met3.3d
# keeps plates 0.4 apart, met5.2 keeps tracks 1.6 apart.
proc on_grid {value} { return [expr {ceil($value * 200 - 1e-6) / 200.0}] }
set py [on_grid [expr {max($unit_h + ($ty1 - $uy1) + 1.34, 2 * $sy2 + 0.3, 2 * $cy2 + 1.53)}]]
foreach tracks {1 2} {
    set high [lindex [track [expr {$tracks - 1}]] 1]
    set w $unit_w
    set e $unit_margin
    set s $unit_side
    set strip [expr {$sx2 - $tx1}]
    set facing [expr {max($w + 2 * $s + 0.4, $w + $s + 1.34, 2 * $high - $w + 1.6, 2 * $strip - $w + 0.3)}]
    set backing [expr {max($w + $e + 1.34, $w + 2 * $e + 0.4, $w - 0.2 + 1.6)}]
    set same [expr {max($w + $s + 1.34, $w + $e + 1.34, $w + $s + $e + 0.4, $high - 0.1 + 1.6)}]
    set unit_gap($tracks) [dict create 01 [on_grid $facing] 10 [on_grid $backing] \
        00 [on_grid $same] 11 [on_grid $same]]
}

set stages {first {vg1 r1} second {vg2 r2}}
set arrays {}
foreach {capacitor top bottom count} $capacitor_list {
    set stage load
    foreach {candidate nets} $stages {
        if {$top in $nets} { set stage $candidate }
    }
    if {![dict exists $arrays $stage]} {
        dict set arrays $stage [dict create counts {} plates {dummy {vss vss}} tops {} bottoms {}]
    }
    dict with arrays $stage {
        lappend counts $capacitor $count
        dict set plates $capacitor [list $top $bottom]
        if {$top ni $tops} { lappend tops $top }
        if {$bottom ni $bottoms} { lappend bottoms $bottom }
    }
}
foreach {stage nets} $stages {
    if {![dict exists $arrays $stage]} { error "$schematic: no capacitor on the $stage integrator" }
    dict with arrays $stage {
        set tops [lmap net $nets { expr {$net in $tops ? $net : [continue]} }]
    }
}
dict for {stage description} $arrays {
    dict with description {
        if {"vss" ni $bottoms} { lappend bottoms vss }
        if {[llength $tops] > 2} { error "$stage array: more than two top nets ($tops)" }
    }
    dict set arrays $stage $description
}

# FLOORPLAN
# One bus of metal2 tracks runs the width of the core: the capacitor arrays and switches
# sit above it, the two amplifiers below. Nets used on both sides have a track in each
# half, joined at the left end. Any coupling between a left plate (l1 to lf) and its
# virtual ground or switched top plate (vg1, r1, vg2, r2) adds to a capacitor ratio, so
# those tracks are kept apart by tracks that run the whole width (vss, vcm, vdd, v1), and
# the left plates lie above them, where the virtual-ground and top-plate stubs do not
# pass: those stubs sit outside the left-plate spans.

set upper_nets {vg2 vss vg1 vcm r1 vdd r2 v1 l1 l3 l2 lf out in
    rst rstb ph1 ph1b ph2 ph2b ph1e ph1eb ph2e ph2eb}
set lower_nets {out v1 fa fb mg sa sb tail nt pb pc nc vdd vcm vg1 vss vg2}
set shared {vss vdd vcm out vg1 v1 vg2}
set ports {in out vcm ph1 ph1b ph2 ph2b ph1e ph1eb ph2e ph2eb rst rstb nt pb pc nc vdd vss}
foreach net $lower_nets { set track_y(lower,$net) [expr {[lsearch $lower_nets $net] * $pitch}] }
set base [expr {([llength $lower_nets] + 1) * $pitch}]
foreach net $upper_nets {
    set track_y(upper,$net) [expr {$base + [lsearch $upper_nets $net] * $pitch}]
}
set bus_top [expr {$base + ([llength $upper_nets] - 1) * $pitch}]
set x [expr {1.0 + [llength $shared] * $pitch + 2.0}]
set start $x

# SWITCHES (transmission gates beside their capacitors)
# The left-plate switches come first, nearest the array, and the top-plate and reset
# switches after them, each set with its own n and p rows.
proc switch_rows {list} {
    set rows {}
    foreach kind {left other} {
        set nfets {}
        set pfets {}
        foreach {a b on size} $list {
            if {[regexp {^l} $a] != ($kind eq "left")} { continue }
            set w [expr {$size eq "signal" ? 2.5 : 0.42}]
            lappend nfets nfet_01v8_lvt $w 0.5 $a $on $b
            lappend pfets pfet_01v8 $w 0.18 $a ${on}b $b
        }
        lappend rows $nfets $pfets
    }
    return $rows
}

proc switches {x rail_y list} {
    foreach {nfets pfets} [switch_rows $list] {
        set x [group down [expr {$x + 2.0}] $rail_y vss "" $nfets]
        set x [group down [expr {$x + 4.0}] $rail_y vdd nwell $pfets]
    }
    return $x
}

proc switches_width {list} {
    set width 0.0
    foreach entries [switch_rows $list] {
        foreach {kind w l net_a net_g net_b} $entries {
            lassign [device $kind $w $l down] name all
            set width [expr {$width + [lindex $all 2] - [lindex $all 0] + 0.3}]
        }
        set width [expr {$width + 3.0 - 0.3}]
    }
    return $width
}

set first_switches {
    l1 in ph2 signal   l1 vcm ph1 min   l3 out ph2 signal   l3 vcm ph1 min
    r1 vcm ph1e min   r1 vg1 ph2e min   vg1 v1 rst min}
set second_switches {
    l2 v1 ph1 signal   l2 vcm ph2 min   lf out ph2 signal   lf vcm ph1 min
    r2 vcm ph1e min   r2 vg2 ph2e min   vg2 out rst min}

# AMPLIFIERS
# Input pair ABBAABBA between two dummies, folding sources and the mirror ABBA, cascodes
# and tail side by side. A dummy has every terminal on vss, so LVS drops it. The mirror's
# long gates lie on their side to keep the row short.
proc amplifier {x rail_y vg out suffix} {
    global lower
    set f1 fa$suffix
    set f2 fb$suffix
    set pair {}
    foreach side {d a b b a a b b a d} {
        switch $side {
            a { lappend pair nfet_01v8_lvt 15 5 $f1 vcm tail$suffix }
            b { lappend pair nfet_01v8_lvt 15 5 tail$suffix $vg $f2 }
            d { lappend pair nfet_01v8_lvt 15 5 vss vss vss }
        }
    }
    set mirror {}
    foreach side {a b b a} {
        if {$side eq "a"} {
            lappend mirror nfet_01v8/turned 2.5 20 sa$suffix mg$suffix vss
        } else {
            lappend mirror nfet_01v8/turned 2.5 20 vss mg$suffix sb$suffix
        }
    }
    set folding {}
    foreach side {a b b a} {
        if {$side eq "a"} {
            lappend folding pfet_01v8 14 14 $f1 pb vdd
        } else {
            lappend folding pfet_01v8 14 14 vdd pb $f2
        }
    }
    set x [group up $x $rail_y vdd nwell [concat $folding \
        [list pfet_01v8 16 1 $f1 pc mg$suffix pfet_01v8 16 1 $out pc $f2]]]
    set tails {}
    for {set i 0} {$i < 4} {incr i} { lappend tails nfet_01v8 4 2 tail$suffix nt vss }
    return [group up [expr {$x + 4.0}] $rail_y vss "" [concat \
        [list nfet_01v8 8 1 mg$suffix nc sa$suffix nfet_01v8 8 1 sb$suffix nc $out] \
        $mirror $pair $tails]]
}

set x [amplifier [expr {$start + 2.0}] -1.2 vg1 v1 1]
set x [amplifier [expr {$x + 6.0}] -1.2 vg2 out 2]
set lower_end $x

# CAPACITORS AND SWITCHES
# The arrays take the odd row count (for a centre unit) that gives the smallest core, the
# row of arrays and switches against the amplifiers below; loads come first, then each
# integrator with its switches.
set order [lmap stage {load first second} { expr {[dict exists $arrays $stage] ? $stage : [continue]} }]
set fixed [expr {[switches_width $first_switches] + [switches_width $second_switches]}]
select top cell
set bottom [expr {[lindex [box values] 1] / 200.0}]
set best ""
for {set height 5} {$height < 41} {incr height 2} {
    set width $fixed
    set tracks 1
    foreach stage $order {
        dict with arrays $stage {}
        set width [expr {$width + 3.0 + [array_width $height $counts [llength $tops]]}]
        set tracks [expr {max($tracks, [llength $tops])}]
    }
    set top [expr {$bus_top + 3.1 + ($height + 2) * $py + 0.6 + 1.6 * $tracks}]
    set area [expr {max($start + $width, $lower_end) * ($top - $bottom)}]
    if {$best eq "" || $area < $best} {
        set best $area
        set rows $height
    }
}

set array_y [expr {$bus_top + 1.5}]
set x $start
foreach stage $order {
    dict with arrays $stage {}
    set x [capacitors [expr {$x + 3.0}] $array_y {*}[shape $rows $counts] $counts $plates $tops $bottoms]
    if {$stage ne "load"} {
        set x [switches $x [expr {$bus_top + 2.0}] [set ${stage}_switches]]
    }
}
set upper_end $x

# BUS
# Amplifier-internal nets share tracks: the two amplifiers lie side by side, so the
# script checks that no two stubs on one half come closer than a metal3 space.
proc net_track {half net} {
    global track_y
    if {[regexp {^(tail|fa|fb|mg|sa|sb)\d$} $net -> stem]} { set net $stem }
    return $track_y($half,$net)
}

foreach half {upper lower} {
    set pins [set $half]
    set sorted [lsort -real -index 1 [lmap {net px py} $pins { list $net $px $py }]]
    set previous {"" -1e9}
    foreach pin $sorted {
        lassign $pin net px py
        if {$px - [lindex $previous 1] < 0.7} { error "$half stubs $previous and $pin collide" }
        set previous $pin
        set ty [net_track $half $net]
        rect m3 [expr {$px - 0.2}] $ty [expr {$px + 0.2}] $py
        via2 $px $ty
        lappend extent($half,$net) $px
    }
}

set link_x 1.0
foreach net $shared {
    via2 $link_x $track_y(lower,$net)
    via2 $link_x $track_y(upper,$net)
    rect m3 [expr {$link_x - 0.2}] $track_y(lower,$net) [expr {$link_x + 0.2}] $track_y(upper,$net)
    lappend extent(upper,$net) $link_x
    lappend extent(lower,$net) $link_x
    set link_x [expr {$link_x + $pitch}]
}

foreach key [array names extent] {
    lassign [split $key ,] half net
    set ty [net_track $half $net]
    set x1 [tcl::mathfunc::min {*}$extent($key)]
    set x2 [tcl::mathfunc::max {*}$extent($key)]
    rect m2 [expr {$x1 - 0.2}] [expr {$ty - 0.2}] [expr {$x2 + 0.2}] [expr {$ty + 0.2}]
    set left($net) [list [expr {$x1 - 0.2}] $ty]
}

# PORTS
set index 0
foreach net $ports {
    lassign $left($net) lx ly
    box values ${lx}um [expr {$ly - 0.2}]um [expr {$lx + 0.4}]um [expr {$ly + 0.2}]um
    label $net c metal2
    port make [incr index]
    port use [expr {$net in {vdd vss} ? ($net eq "vdd" ? "power" : "ground") : "signal"}]
    port class bidirectional
}

# OUTPUT
select top cell
units microns
puts "sec_hq: [box values] um, upper row to $upper_end, amplifiers to $lower_end"
save sec_hq
gds write sec_hq.gds
quit -noprompt
