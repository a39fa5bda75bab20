# SETUP
set out [file normalize build/layout]
file mkdir $out
cd $out
foreach old [glob -nocomplain *.mag] { file delete $old }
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
# proportion. An odd count takes the centre unit, a second odd count a triangle of three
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

    # small capacitors first, taking turns on the nearest pairs
    set small [lsort [lmap name [array names want] {
        expr {$want($name) * 8 <= $total ? $name : [continue]}
    }]]
    while {[llength $small] > 0} {
        foreach name $small {
            if {$want($name) == 0} { continue }
            lassign [lindex $pairs 0] distance angle r c mr mc
            set pairs [lrange $pairs 1 end]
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

# Every unit sees the same wiring, so coupling adds to each capacitor in step with its
# units. The channel left of each column carries every top net over the full height:
# vss nearest the plates, then the virtual ground and the switched plate, which are
# joined above the array and leave by the first channel, and a quiet net on the far side.
# A top plate leaves on metal4 into the channel on its left. Units of the turned net are
# turned half round and reach the far track of the channel on their right, so that no
# strap crosses a track that would add to a ratio. A bottom plate drops beside its MIM
# layer to a metal1 line under its column, and the lines leave downwards, so top and
# bottom wiring never cross. Metal4 shields between the rows, tied to vss, stop the top
# plates of one row from coupling to the next. Returns the array's right edge; every
# track and line ends on the array's lower edge as an upper pin.
proc capacitors {x0 y0 rows cols counts plates top_nets bottom_nets {turned ""}} {
    global upper pitch unit
    set grid [deal $rows $cols $counts]
    set rows [expr {$rows + 2}]
    set cols [expr {$cols + 2}]
    lassign $unit name ux1 uy1 ux2 uy2 tx1 ty1 tx2 ty2
    set uw [expr {$ux2 - $ux1}]
    set uh [expr {$uy2 - $uy1}]
    set hchan 1.2              ;# keeps each MIM layer 1.34 from the next row's plate
    set vchan [expr {1.27 + $pitch * [llength $top_nets]}]
    # keeps a turned unit's MIM layer 1.34 from the far track
    if {$turned ne ""} { set vchan [expr {$vchan + 0.7}] }
    set px [expr {$uw + $vchan}]
    set py [expr {$uh + $hchan}]
    set bottom0 [expr {$y0 + 0.4}]
    set right [expr {$x0 + $cols * $px}]
    set top [expr {$bottom0 + $rows * $py}]
    set count [llength $bottom_nets]
    set last [expr {[llength $top_nets] - 1}]

    for {set c 0} {$c < $cols} {incr c} {
        set left [expr {$x0 + $c * $px + $vchan}]
        set dx [expr {$left - $ux1}]
        for {set r 0} {$r < $rows} {incr r} {
            if {$r == 0 || $c == 0 || $r == $rows - 1 || $c == $cols - 1} {
                set cap dummy
            } else {
                set cap [lindex $grid [expr {$r - 1}] [expr {$c - 1}]]
            }
            lassign [dict get $plates $cap] top_net bottom_net
            set dy [expr {$bottom0 + $r * $py + $hchan - $uy1}]
            set ty [expr {$dy + $ty2 - 0.8}]
            box values 0 0 0 0
            if {$top_net eq $turned} {
                getcell $name 180 child 0 0 parent ${dx}um ${dy}um
                set tx [expr {$left + $px - 1.4 - $last * $pitch}]
                rect m4 [expr {$dx - $tx1 - 0.5}] [expr {$ty - 0.22}] $tx [expr {$ty + 0.22}]
                set sx [expr {$dx - $tx2 - 0.45}]
            } else {
                getcell $name child 0 0 parent ${dx}um ${dy}um
                set tx [expr {$left - 1.4 - [lsearch $top_nets $top_net] * $pitch}]
                rect m4 $tx [expr {$ty - 0.22}] [expr {$dx + $tx1 + 0.5}] [expr {$ty + 0.22}]
                set sx [expr {$dx + $tx2 + 0.45}]
            }
            via3 $tx $ty
            set lx [expr {$dx + ([lsearch $bottom_nets $bottom_net] - ($count - 1) / 2.0) * $pitch}]
            via2 $sx $dy
            via12 $lx $dy
            rect m2 [expr {min($sx, $lx) - 0.1}] [expr {$dy - 0.1}] [expr {max($sx, $lx) + 0.1}] [expr {$dy + 0.1}]
            set reach($c,$bottom_net) $dy
        }
        foreach net $bottom_nets {
            if {![info exists reach($c,$net)]} { continue }
            set lx [expr {$dx + ([lsearch $bottom_nets $net] - ($count - 1) / 2.0) * $pitch}]
            rect m1 [expr {$lx - 0.1}] $y0 [expr {$lx + 0.1}] $reach($c,$net)
            stack $lx $y0
            lappend upper $net $lx $y0
        }
    }

    # row shields
    for {set r 1} {$r < $rows} {incr r} {
        set sy [expr {$bottom0 + $r * $py + $hchan / 2.0}]
        rect m4 $x0 [expr {$sy - 0.15}] $right [expr {$sy + 0.15}]
        for {set c 0} {$c < $cols} {incr c} { via3 [expr {$x0 + $c * $px + $vchan - 1.4}] $sy }
    }

    # top nets: full-height tracks, the switched ones joined above the array
    set joined [lmap net $top_nets { expr {$net in [list vss $turned] ? [continue] : $net} }]
    for {set c 0} {$c < $cols} {incr c} {
        set left [expr {$x0 + $c * $px + $vchan}]
        for {set k 0} {$k <= $last} {incr k} {
            set net [lindex $top_nets $k]
            set tx [expr {$left - 1.4 - $k * $pitch}]
            set j [lsearch $joined $net]
            if {$j < 0} {
                rect m3 [expr {$tx - 0.15}] $y0 [expr {$tx + 0.15}] $top
                lappend upper $net $tx $y0
                continue
            }
            set high [expr {$top + 0.6 + $j * $pitch}]
            rect m3 [expr {$tx - 0.15}] $y0 [expr {$tx + 0.15}] $high
            via2 $tx $high
            if {$c == 0} { lappend upper $net $tx $y0 }
        }
    }
    foreach net $joined {
        set k [lsearch $top_nets $net]
        set ty [expr {$top + 0.6 + [lsearch $joined $net] * $pitch}]
        set first [expr {$x0 + $vchan - 1.4 - $k * $pitch}]
        set final [expr {$x0 + ($cols - 1) * $px + $vchan - 1.4 - $k * $pitch}]
        rect m2 [expr {$first - 0.2}] [expr {$ty - 0.2}] [expr {$final + 0.2}] [expr {$ty + 0.2}]
    }
    return $right
}

set name [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 5 l 5]
load $name
save $name
load sec_hq
set plate ""
set metal ""
foreach {layer x1 y1 x2 y2} [rects $name.mag] {
    if {$layer eq "metal3"} { set plate [grow $plate $x1 $y1 $x2 $y2] }
    if {$layer eq "mimcap"} { set metal [grow $metal $x1 $y1 $x2 $y2] }
}
set unit [list $name {*}$plate {*}$metal]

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
proc switches {x rail_y list} {
    foreach set {left other} {
        set nfets {}
        set pfets {}
        foreach {a b on size} $list {
            if {[regexp {^l} $a] != ($set eq "left")} { continue }
            set w [expr {$size eq "signal" ? 2.5 : 0.42}]
            lappend nfets nfet_01v8_lvt $w 0.5 $a $on $b
            lappend pfets pfet_01v8 $w 0.18 $a ${on}b $b
        }
        set x [group down [expr {$x + 2.0}] $rail_y vss "" $nfets]
        set x [group down [expr {$x + 4.0}] $rail_y vdd nwell $pfets]
    }
    return $x
}

# FIRST INTEGRATOR
set array_y [expr {$bus_top + 1.5}]
set x [capacitors $x $array_y 14 7 {ca 30 cc 64 c1 2 c3 2} \
    {ca {vg1 v1} cc {v1 vss} c1 {r1 l1} c3 {r1 l3} dummy {vss vss}} \
    {vss vg1 r1 v1} {v1 vss l1 l3} v1]
set x [switches $x [expr {$bus_top + 2.0}] {
    l1 in ph2 signal   l1 vcm ph1 min   l3 out ph2 signal   l3 vcm ph1 min
    r1 vcm ph1e min   r1 vg1 ph2e min   vg1 v1 rst min}]

# SECOND INTEGRATOR
set x [capacitors [expr {$x + 3.0}] $array_y 15 15 {cb 131 cu 72 c2 9 cf 8} \
    {cb {vg2 out} cu {vg2 in} c2 {r2 l2} cf {r2 lf} dummy {vss vss}} \
    {vss vg2 r2 vss} {out in l2 lf vss}]
set x [switches $x [expr {$bus_top + 2.0}] {
    l2 v1 ph1 signal   l2 vcm ph2 min   lf out ph2 signal   lf vcm ph1 min
    r2 vcm ph1e min   r2 vg2 ph2e min   vg2 out rst min}]
set upper_end $x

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
