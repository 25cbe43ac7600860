# Device cells drawn by the kit's generators

namespace eval dev {
    variable made [dict create]
}

# Bounding box of one paint type in the edit cell, in microns, or empty
proc dev::extent {type} {
    select top cell
    select area $type
    set box [select bbox]
    select clear
    if {$box eq "" || [lindex $box 2] - [lindex $box 0] <= 1} {
        return ""
    }
    return [microns $box]
}

# Draw a device cell with the kit's generator and measure it
proc dev::generate {cell model params} {
    variable made
    if {[dict exists $made $cell]} {
        return [dict get $made $cell]
    }
    cellname create $cell
    load $cell
    units internal
    box values 0 0 0 0
    set parameters [dict merge [sky130::sky130_fd_pr__${model}_defaults] $params]
    if {[catch {sky130::sky130_fd_pr__${model}_draw $parameters} problem]} {
        fail "the kit's generator for $model failed on $cell: $problem"
    }
    select top cell
    set shape [dict create model $model params $parameters bbox [microns [box values]]]
    if {![catch {property FIXED_BBOX} fixed] && $fixed ne ""} {
        dict set shape ring [microns $fixed]
    }
    foreach type {ndc pdc mvndc mvpdc pc xpres m1 mimcc} {
        set box [extent $type]
        if {$box ne ""} {
            dict set shape $type $box
        }
    }
    dict set made $cell $shape
    return $shape
}

# Geometry of a MOS cell: contact columns, finger centres and gate rows
proc dev::mos_geometry {shape nf} {
    foreach type {ndc pdc mvndc mvpdc} {
        if {[dict exists $shape $type]} {
            lassign [dict get $shape $type] x0 y0 x1 y1
        }
    }
    set pitch [expr {($x1 - $x0 - 0.17) / $nf}]
    set columns {}
    for {set j 0} {$j <= $nf} {incr j} {
        lappend columns [expr {$x0 + 0.085 + $j * $pitch}]
    }
    set fingers {}
    for {set k 0} {$k < $nf} {incr k} {
        lappend fingers [expr {([lindex $columns $k] + [lindex $columns $k+1]) / 2.0}]
    }
    lassign [dict get $shape pc] px0 py0 px1 py1
    dict set shape columns $columns
    dict set shape fingers $fingers
    dict set shape contact [list $y0 $y1]
    dict set shape gate_top [expr {$py1 - 0.085}]
    dict set shape gate_bottom [expr {$py0 + 0.085}]
    dict set shape ring_top [lindex [dict get $shape ring] 3]
    dict set shape ring_bottom [lindex [dict get $shape ring] 1]
    return $shape
}

proc dev::mos_cell {name model w l nf params} {
    set cell "ldo_[string map {/ _} [string tolower $name]]"
    set base [dict create w $w l $l nf $nf m 1 guard 1 topc 1 botc 1 full_metal 1 \
        viasrc 0 viadrn 0 viagate 0 viagl 0 viagr 0 viagb 0 viagt 100 diffcov 100 polycov 100]
    set shape [generate $cell $model [dict merge $base $params]]
    dict set shape cell $cell
    return [mos_geometry $shape $nf]
}

# Horizontal metal 1 bar with a contact to local interconnect at each x
proc bar {y x0 x1 contacts} {
    item::rect m1 $x0 [expr {$y - 0.13}] $x1 [expr {$y + 0.13}]
    foreach x $contacts {
        item::dot mcon $x $y
    }
}

# Evenly spaced riser slots around a centre
proc slots {order {centre 0.0} {pitch 0.8}} {
    set count [llength $order]
    set result [dict create]
    set i 0
    foreach net $order {
        dict set result $net [expr {$centre + ($i - ($count - 1) / 2.0) * $pitch}]
        incr i
    }
    return $result
}

# Risers from the bars of each net up to the item top
proc risers {places bars top} {
    dict for {net x} $places {
        set low ""
        foreach entry $bars {
            lassign $entry bar_net y
            if {$bar_net eq $net} {
                item::dot via1 $x $y
                if {$low eq "" || $y < $low} {
                    set low $y
                }
            }
        }
        item::rect m2 [expr {$x - 0.13}] [expr {$low - 0.18}] [expr {$x + 0.13}] $top
        item::pin $net $x $top
    }
}

# Unique nets in order
proc distinct {nets} {
    set result {}
    foreach net $nets {
        if {$net ni $result} {
            lappend result $net
        }
    }
    return $result
}

# One MOS device with its straps and risers. With a height, the fingers fold into
# as many stacked rows as fit in it, with the guard rings of the rows overlapping.
proc mos_item {device {height 0}} {
    set name [dict get $device name]
    set model [dict get $device model]
    lassign [dict get $device nets] drain gate source body
    set w [netlist::size $device w]
    set l [netlist::size $device l]
    set nf [expr {int([netlist::size $device nf 1])}]
    set finger [expr {$w / $nf}]

    # Fall back to one finger where two straps would not fit
    if {$nf > 1 && $finger < 0.9} {
        set nf 1
        set finger $w
    }
    set shape [dev::mos_cell $name $model [format %.2f $finger] [format %.2f $l] $nf {}]
    lassign [dict get $shape ring] rx0 ry0 rx1 ry1
    set pitch [expr {$ry1 - $ry0}]

    # Split the fingers evenly over the rows
    set rows 1
    for {set k $nf} {$k > 1} {incr k -1} {
        if {$nf % $k == 0 && $k * $pitch <= $height} {
            set rows $k
            break
        }
    }
    if {$rows > 1} {
        set nf [expr {$nf / $rows}]
        set shape [dev::mos_cell ${name}_$rows $model [format %.2f $finger] [format %.2f $l] $nf {}]
    }
    set columns [dict get $shape columns]
    set fingers [dict get $shape fingers]
    lassign [dict get $shape contact] c0 c1
    lassign [dict get $shape bbox] bx0 by0 bx1 by1
    set by1 [expr {$by1 + ($rows - 1) * $pitch}]
    set middle [expr {($c0 + $c1) / 2.0}]

    item::begin
    for {set r 0} {$r < $rows} {incr r} {
        item::cell [dict get $shape cell] 0 [expr {$r * $pitch}]
    }
    item::grow $bx0 $by0 $bx1 $by1

    set drains {}
    set sources {}
    for {set j 0} {$j <= $nf} {incr j} {
        if {$j % 2 == 0} {
            lappend drains [lindex $columns $j]
        } else {
            lappend sources [lindex $columns $j]
        }
    }
    set staggered [expr {$c1 - $c0 >= 0.78}]
    if {$staggered} {
        set offset [expr {min(1.0, max(0.2, ($c1 - $c0) / 4.0))}]
        set y_drain [expr {$middle + $offset}]
        set y_source [expr {$middle - $offset}]
        set order [distinct [list $drain $gate $source $body]]
    } else {
        set y_drain $middle
        set y_source $middle
        set order [distinct [list $drain $gate $body $source]]
    }
    set places [slots $order]
    set xs [dict values $places]
    set left [expr {min([lindex $columns 0], [tcl::mathfunc::min {*}$xs]) - 0.2}]
    set right [expr {max([lindex $columns end], [tcl::mathfunc::max {*}$xs]) + 0.2}]

    # Straps over the columns and the gate row of every row
    set bars {}
    for {set r 0} {$r < $rows} {incr r} {
        set oy [expr {$r * $pitch}]
        if {$staggered} {
            bar [expr {$oy + $y_drain}] $left $right $drains
            bar [expr {$oy + $y_source}] $left $right $sources
        } else {
            bar [expr {$oy + $y_drain}] $left [expr {max([lindex $drains 0] + 0.145, [dict get $places $drain] + 0.2)}] $drains
            bar [expr {$oy + $y_source}] [expr {min([lindex $sources 0] - 0.145, [dict get $places $source] - 0.2)}] $right $sources
        }
        set y_gate [expr {$oy + [dict get $shape gate_top]}]
        bar $y_gate $left $right $fingers
        lappend bars [list $drain [expr {$oy + $y_drain}]] [list $source [expr {$oy + $y_source}]] [list $gate $y_gate]
    }

    # Strap over the top of the ring
    set y_body [expr {[dict get $shape ring_top] + ($rows - 1) * $pitch}]
    item::rect m1 $left [expr {$y_body - 0.13}] $right [expr {$y_body + 0.13}]
    lappend bars [list $body $y_body]

    set top [expr {$by1 + 0.4}]
    risers $places $bars $top
    item::grow [expr {$left - 0.2}] $by0 [expr {$right + 0.2}] $top
    set result [item::end]
    dict set result thick [expr {[string match *g5v0* $model] || [string match *nvt* $model]}]
    dict set result thick_well [string match *pfet_g5v0* $model]
    return $result
}

proc per_row {fingers rows} {
    return [expr {max(1, int(round(double($fingers) / $rows)))}]
}

# Row pitch of a power device, from one finger of its width. The pitch follows the
# finger width alone, so a narrow follower takes more rows than a wide pass device.
proc power_pitch {device} {
    set name [dict get $device name]
    set w [netlist::size $device w]
    set nf [expr {int([netlist::size $device nf 1])}]
    set shape [dev::mos_cell ${name}_pitch [dict get $device model] [format %.2f [expr {$w / $nf}]] \
        [format %.2f [netlist::size $device l]] 1 {viasrc 100 viadrn 100 viagb 100}]
    lassign [dict get $shape ring] rx0 ry0 rx1 ry1
    return [expr {$ry1 - $ry0}]
}

# Rows of the follower that stack as high as the pass device's rows
proc follower_rows {rows pass_pitch follower_pitch} {
    return [expr {max(1, int(round($rows * $pass_pitch / $follower_pitch)))}]
}

# A power device as stacked rows of fingers whose guard rings overlap
proc power_rows {device rows} {
    set name [dict get $device name]
    set w [netlist::size $device w]
    set l [netlist::size $device l]
    set nf [expr {int([netlist::size $device nf 1])}]
    set per_row [per_row $nf $rows]
    set finger [format %.2f [expr {$w / ($rows * $per_row)}]]
    set shape [dev::mos_cell ${name}_$per_row [dict get $device model] $finger [format %.2f $l] $per_row \
        {viasrc 100 viadrn 100 viagb 100}]
    lassign [dict get $shape ring] rx0 ry0 rx1 ry1
    set columns [dict get $shape columns]
    dict set shape pitch [expr {$ry1 - $ry0}]
    dict set shape rows $rows
    dict set shape count $nf
    dict set shape per_row $per_row
    dict set shape finger_pitch [expr {([lindex $columns end] - [lindex $columns 0]) / $per_row}]
    return $shape
}

# Outline of the power item at another row count of the pass device, scaled from one
# already drawn. The generator steps its fingers at a fixed pitch, so the width follows
# the fingers in a row, and the height the taller of the two stacks.
proc power_extent {item rows} {
    lassign [dict get $item bbox] x0 y0 x1 y1
    lassign [dict get $item arrays] follower pass
    set pass_pitch [lindex $pass 3]
    set counts [list [follower_rows $rows $pass_pitch [lindex $follower 3]] $rows]
    set width [expr {$x1 - $x0}]
    set drawn_stack 0.0
    set stack 0.0
    foreach array [list $follower $pass] count $counts {
        lassign $array fingers drawn pitch row_pitch drawn_rows
        set width [expr {$width + ([per_row $fingers $count] - $drawn) * $pitch}]
        set drawn_stack [expr {max($drawn_stack, $drawn_rows * $row_pitch)}]
        set stack [expr {max($stack, $count * $row_pitch)}]
    }
    return [list $width [expr {$y1 - $y0 + $stack - $drawn_stack}]]
}

# Rows of one power array: straps, gate bars and ring bars, in local coordinates
proc power_array {shape upper lower gate_end body_end} {
    set pitch [dict get $shape pitch]
    set rows [dict get $shape rows]
    set columns [dict get $shape columns]
    set fingers [dict get $shape fingers]
    lassign [dict get $shape contact] c0 c1
    lassign [dict get $shape ring] rx0 ry0 rx1 ry1
    set middle [expr {($c0 + $c1) / 2.0}]
    set straps {}
    for {set r 0} {$r < $rows} {incr r} {
        set oy [expr {$r * $pitch}]
        item::cell [dict get $shape cell] 0 $oy

        # Straps on metal 2 over the drain and source columns
        set up [list [expr {$oy + $middle + 0.3}] [expr {$oy + $c1 - 0.25}]]
        set down [list [expr {$oy + $c0 + 0.25}] [expr {$oy + $middle - 0.3}]]
        foreach range [list $up $down] parity {0 1} {
            lassign $range y0 y1
            for {set j $parity} {$j < [llength $columns]} {incr j 2} {
                set x [lindex $columns $j]
                item::via via1 [expr {$x - 0.13}] [expr {$y0 + 0.06}] [expr {$x + 0.13}] [expr {$y1 - 0.06}]
            }
        }
        lappend straps [list $upper {*}$up] [list $lower {*}$down]

        # Gate bars above and below each row
        foreach y [list [expr {$oy + [dict get $shape gate_top]}] [expr {$oy + [dict get $shape gate_bottom]}]] {
            set x0 [expr {[lindex $fingers 0] - 0.145}]
            set x1 [expr {[lindex $fingers end] + 0.145}]
            if {$gate_end < $x0} {
                set x0 $gate_end
            } else {
                set x1 $gate_end
            }
            bar $y $x0 $x1 $fingers
        }
    }

    # Ring bars on every side shared by two rows
    set ring_bars {}
    for {set r 0} {$r <= $rows} {incr r} {
        set y [expr {$ry0 + $r * $pitch}]
        set x0 [expr {$rx0 - 0.1}]
        set x1 [expr {$rx1 + 0.1}]
        if {$body_end < $x0} {
            set x0 $body_end
        } else {
            set x1 $body_end
        }
        item::rect m1 $x0 [expr {$y - 0.13}] $x1 [expr {$y + 0.13}]
        lappend ring_bars $y
    }
    return [list $straps $ring_bars]
}

# Vertical metal 3 trunk fed by metal 2 straps and metal 1 bars
proc trunk {x0 x1 y0 y1 straps bars} {
    item::rect m3 $x0 $y0 $x1 $y1
    foreach strap $straps {
        lassign $strap s0 s1
        item::rect m2 [expr {$x0 - 0.01}] $s0 $x1 $s1
        item::via via2 [expr {$x0 + 0.1}] [expr {$s0 + 0.05}] [expr {$x1 - 0.1}] [expr {$s1 - 0.05}]
    }
    foreach y $bars {
        item::via via1 [expr {$x0 + 0.1}] [expr {$y - 0.13}] [expr {$x1 - 0.1}] [expr {$y + 0.13}]
        item::via via2 [expr {$x0 + 0.1}] [expr {$y - 0.14}] [expr {$x1 - 0.1}] [expr {$y + 0.14}]
    }
}

# The pass devices: M00 from VIN to VREG, then MP from VREG to VOUT
proc power_item {follower pass rows trunk_width} {
    lassign [dict get $follower nets] f_drain f_gate f_source f_body
    lassign [dict get $pass nets] p_drain p_gate p_source p_body
    if {$f_gate ne $f_drain || $p_body ne $p_source || $f_source ne $p_source} {
        fail "[dict get $follower name] and [dict get $pass name] are no longer a follower driving a\
            pass device from a shared node, which the power floorplan assumes"
    }
    set second [power_rows $pass $rows]
    set first [power_rows $follower [follower_rows $rows [dict get $second pitch] [power_pitch $follower]]]

    # Columns from left to right: VIN trunk, follower, ground collector, VREG trunk, pass device, gate collector, VOUT trunk
    lassign [dict get $first ring] ax0 ay0 ax1 ay1
    lassign [dict get $second ring] bx0 by0 bx1 by1
    set in_x1 [expr {$ax0 - 1.2}]
    set in_x0 [expr {$in_x1 - $trunk_width}]
    set ground_x0 [expr {$ax1 + 0.7}]
    set ground_x1 [expr {$ground_x0 + 0.5}]
    set reg_x0 [expr {$ground_x1 + 1.2}]
    set reg_x1 [expr {$reg_x0 + $trunk_width}]
    set shift [expr {$reg_x1 + 1.2 - $bx0}]
    set gate_x0 [expr {$bx1 + $shift + 0.7}]
    set gate_x1 [expr {$gate_x0 + 0.5}]
    set out_x0 [expr {$gate_x1 + 1.2}]
    set out_x1 [expr {$out_x0 + $trunk_width}]

    item::begin
    lassign [power_array $second $p_drain $p_source [expr {$gate_x1 - $shift}] [expr {$reg_x0 + 0.2 - $shift}]] b_straps b_rings
    set moved [item::shift [item::end] $shift 0]
    item::begin
    item::add $moved
    lassign [power_array $first $f_drain $f_source [expr {$in_x0 + 0.2}] $ground_x1] a_straps a_rings

    # Trunks and collectors. Every strap is doubled on metal 3 to cut the drop along the rows.
    set rows_top [expr {max($ay0 + [dict get $first rows] * [dict get $first pitch], \
        $by0 + $rows * [dict get $second pitch])}]
    set bottom [expr {min($ay0, $by0) - 0.6}]
    set top [expr {$rows_top + 1.6}]
    set in_straps {}
    set reg_straps {}
    set out_straps {}
    foreach strap $a_straps {
        lassign $strap net y0 y1
        if {$net eq $f_drain} {
            lappend in_straps [list $y0 $y1]
            item::rect m2 $in_x1 $y0 $ax0 $y1
            item::rect m3 $in_x1 $y0 $ax1 $y1
        } else {
            lappend reg_straps [list $y0 $y1]
            item::rect m2 $ax1 $y0 $reg_x0 $y1
            item::rect m3 $ax0 $y0 $reg_x0 $y1
        }
        item::rect m2 $ax0 $y0 $ax1 $y1
        item::via via2 [expr {$ax0 + 0.1}] [expr {$y0 + 0.05}] [expr {$ax1 - 0.1}] [expr {$y1 - 0.05}]
    }
    foreach strap $b_straps {
        lassign $strap net y0 y1
        if {$net eq $p_source} {
            lappend reg_straps [list $y0 $y1]
            item::rect m2 $reg_x1 $y0 [expr {$bx0 + $shift}] $y1
            item::rect m3 $reg_x1 $y0 [expr {$bx1 + $shift}] $y1
        } else {
            lappend out_straps [list $y0 $y1]
            item::rect m2 [expr {$bx1 + $shift}] $y0 $out_x0 $y1
            item::rect m3 [expr {$bx0 + $shift}] $y0 $out_x0 $y1
        }
        item::rect m2 [expr {$bx0 + $shift}] $y0 [expr {$bx1 + $shift}] $y1
        item::via via2 [expr {$bx0 + $shift + 0.1}] [expr {$y0 + 0.05}] [expr {$bx1 + $shift - 0.1}] [expr {$y1 - 0.05}]
    }
    set a_gates {}
    for {set r 0} {$r < [dict get $first rows]} {incr r} {
        set oy [expr {$r * [dict get $first pitch]}]
        lappend a_gates [expr {$oy + [dict get $first gate_top]}] [expr {$oy + [dict get $first gate_bottom]}]
    }
    trunk $in_x0 $in_x1 $bottom $top $in_straps $a_gates
    trunk $reg_x0 $reg_x1 $bottom $top $reg_straps $b_rings
    trunk $out_x0 $out_x1 $bottom $top $out_straps {}
    item::rect m1 $ground_x0 [expr {[lindex $a_rings 0] - 0.13}] $ground_x1 $top
    item::rect m1 $gate_x0 [expr {$by0 - 0.13}] $gate_x1 $top

    # Pins at the top edge
    set pin_top [expr {$top + 0.6}]
    foreach {net x0 x1 kind} [list $f_body $ground_x0 $ground_x1 via1 $p_gate $gate_x0 $gate_x1 via1 \
            $p_source $reg_x0 $reg_x1 via2 $p_drain $out_x0 $out_x1 via2] {
        set x [expr {($x0 + $x1) / 2.0}]
        item::dot $kind $x [expr {$top - 0.2}]
        item::rect m2 [expr {$x - 0.14}] [expr {$top - 0.4}] [expr {$x + 0.14}] $pin_top
        item::pin $net $x $pin_top
    }
    item::label $f_drain m3 [expr {($in_x0 + $in_x1) / 2.0}] [expr {($bottom + $top) / 2.0}]
    item::label $p_drain m3 [expr {($out_x0 + $out_x1) / 2.0}] [expr {($bottom + $top) / 2.0}]
    item::label $p_source m3 [expr {($reg_x0 + $reg_x1) / 2.0}] [expr {($bottom + $top) / 2.0}]

    set a_box [dict get $first bbox]
    set b_box [dict get $second bbox]
    item::grow $in_x0 [expr {min([lindex $a_box 1], [lindex $b_box 1], $bottom)}] $out_x1 $pin_top
    set result [item::end]
    dict set result rows $rows
    foreach shape [list $first $second] {
        dict lappend result arrays [list [dict get $shape count] [dict get $shape per_row] \
            [dict get $shape finger_pitch] [dict get $shape pitch] [dict get $shape rows]]
    }
    return $result
}

# Refuse a matched group whose devices differ in W, L or finger count
proc same_size {first second what} {
    foreach key {w l nf} {
        if {[netlist::size $first $key 1] != [netlist::size $second $key 1]} {
            fail "[dict get $first name] and [dict get $second name] differ in [string toupper $key],\
                so they cannot share one common-centroid $what"
        }
    }
}

# Input pair as one row of fingers in ABBA order with a dummy at each end
proc pair_item {first second} {
    lassign [dict get $first nets] a_drain a_gate common a_body
    lassign [dict get $second nets] b_drain b_gate b_source b_body
    same_size $first $second row
    if {[lsort -unique [list $common $a_body $b_source $b_body]] ne [list $common]} {
        fail "[dict get $first name] and [dict get $second name] must share one source and body net"
    }
    set w [netlist::size $first w]
    set l [netlist::size $first l]
    set nf [expr {int([netlist::size $first nf 1])}]
    if {$nf % 2 == 0} {
        set units [expr {$nf / 2}]
        set finger [expr {$w / $nf}]
    } else {
        set units $nf
        set finger [expr {$w / (2.0 * $nf)}]
    }
    if {$units % 2} {
        fail "[dict get $first name] makes $units units of two fingers, and only an even count reads ABBA\
            with both centroids on one point"
    }
    set order {}
    for {set i 0} {$i < 2 * $units} {incr i} {
        lappend order [string index ABBA [expr {$i % 4}]]
    }
    set count [expr {4 * $units + 2}]
    set shape [dev::mos_cell [dict get $first name]_pair [dict get $first model] [format %.2f $finger] \
        [format %.2f $l] $count {}]
    set columns [dict get $shape columns]
    set fingers [dict get $shape fingers]
    lassign [dict get $shape contact] c0 c1
    lassign [dict get $shape bbox] bx0 by0 bx1 by1
    set middle [expr {($c0 + $c1) / 2.0}]
    set step [expr {min(1.5, ($c1 - $c0) / 3.0)}]

    item::begin
    item::cell [dict get $shape cell] 0 0
    item::grow $bx0 $by0 $bx1 $by1

    # Drains shared by the two fingers of each unit, sources everywhere else
    set a_columns {}
    set b_columns {}
    set a_fingers {}
    set b_fingers {}
    foreach unit $order u [lsearch -all $order *] {
        set column [lindex $columns [expr {2 + 2 * $u}]]
        set pair [lrange $fingers [expr {1 + 2 * $u}] [expr {2 + 2 * $u}]]
        if {$unit eq "A"} {
            lappend a_columns $column
            lappend a_fingers {*}$pair
        } else {
            lappend b_columns $column
            lappend b_fingers {*}$pair
        }
    }
    set common_columns [list [lindex $columns 0] [lindex $columns end]]
    for {set j 1} {$j < [llength $columns]} {incr j 2} {
        lappend common_columns [lindex $columns $j]
    }
    set places [slots [list $a_drain $a_gate $common $b_gate $b_drain]]
    set left [expr {[lindex $columns 0] - 0.2}]
    set right [expr {[lindex $columns end] + 0.2}]
    bar [expr {$middle + $step}] $left $right $a_columns
    bar $middle $left $right $common_columns
    bar [expr {$middle - $step}] $left $right $b_columns

    # Gates: A from the top row, B from the bottom row
    set top_gate [dict get $shape gate_top]
    set bottom_gate [dict get $shape gate_bottom]
    bar $top_gate [expr {[lindex $a_fingers 0] - 0.2}] [expr {[lindex $a_fingers end] + 0.2}] $a_fingers
    bar $bottom_gate $left $right $b_fingers
    set y_body [dict get $shape ring_top]
    item::rect m1 $left [expr {$y_body - 0.13}] $right [expr {$y_body + 0.13}]

    # Dummy gates tied to the ring, which is the common node
    foreach x [list [lindex $fingers 0] [lindex $fingers end]] {
        item::rect li [expr {$x - 0.2}] $top_gate [expr {$x + 0.2}] $y_body
    }

    set bars [list [list $a_drain [expr {$middle + $step}]] [list $common $middle] \
        [list $b_drain [expr {$middle - $step}]] [list $a_gate $top_gate] [list $b_gate $bottom_gate] \
        [list $common $y_body]]
    set top [expr {$by1 + 0.4}]
    risers $places $bars $top
    label_nets $places [expr {$top - 0.3}]
    item::grow $bx0 $by0 $bx1 $top
    return [item::end]
}

# Pack intervals onto as few track levels as possible
proc pack_tracks {intervals} {
    set levels {}
    set result {}
    foreach entry [lsort -real -index 1 $intervals] {
        lassign $entry net x0 x1
        set chosen -1
        for {set i 0} {$i < [llength $levels]} {incr i} {
            if {[lindex $levels $i] < $x0 - 0.8} {
                set chosen $i
                break
            }
        }
        if {$chosen < 0} {
            set chosen [llength $levels]
            lappend levels $x1
        } else {
            lset levels $chosen $x1
        }
        lappend result [list $net $x0 $x1 $chosen]
    }
    return $result
}

# Resistor bank: groups of poly strips, interleaved strings, dummies at both ends
proc bank_item {groups longest ground} {
    set counts [dict create]
    foreach group $groups {
        foreach device $group {
            foreach net [lrange [dict get $device nets] 0 1] {
                dict incr counts $net
            }
        }
    }
    item::begin
    set x 0.0
    set tops {}
    set rings {}
    set ends [dict create top {} bottom {}]
    foreach group $groups {
        set strings {}
        set length [netlist::size [lindex $group 0] l]
        foreach device $group {
            if {abs([netlist::size $device l] - $length) > 1e-6} {
                fail "[dict get $device name] and [dict get [lindex $group 0] name] share a bank group but differ in L"
            }
            lassign [dict get $device nets] a b
            if {[dict get $counts $b] > [dict get $counts $a]} {
                lassign [list $b $a] a b
            }
            lappend strings [list [dict get $device name] $a $b]
        }
        set segments [expr {int(ceil($length / $longest - 1e-9))}]
        set piece [format %.2f [expr {$length / $segments}]]
        set strips [expr {$segments * [llength $strings] + 2}]
        set cell "ldo_[string map {/ _} [string tolower [lindex $strings 0 0]]]_bank"
        set shape [dev::generate $cell res_xhigh_po_0p35 [dict create l $piece nx $strips vias 1 guard 1]]
        lassign [dict get $shape ring] rx0 ry0 rx1 ry1
        lassign [dict get $shape xpres] px0 py0 px1 py1
        lassign [dict get $shape m1] mx0 my0 mx1 my1
        set pitch [expr {($px1 - $px0 - 0.35) / ($strips - 1)}]
        set dx [expr {$x - ($rx0 - 0.085)}]
        set dy [expr {-($ry0 - 0.085)}]
        item::cell $cell $dx $dy
        lassign [dict get $shape bbox] bx0 by0 bx1 by1
        item::grow [expr {$bx0 + $dx}] [expr {$by0 + $dy}] [expr {$bx1 + $dx}] [expr {$by1 + $dy}]
        lappend tops [expr {$ry1 + 0.085 + $dy}]
        lappend rings [list [expr {$rx0 + $dx}] [expr {$ry1 + $dy}]]

        # Strip ends by node, with the dummies shorted over their length
        set top_contact [expr {$my1 + $dy}]
        set bottom_contact [expr {$my0 + $dy}]
        for {set i 0} {$i < $strips} {incr i} {
            set sx [expr {$px0 + 0.175 + $i * $pitch + $dx}]
            if {$i == 0 || $i == $strips - 1} {
                item::rect m1 [expr {$sx - 0.115}] $bottom_contact [expr {$sx + 0.115}] $top_contact
                dict lappend ends top [list $ground $sx $top_contact]
                continue
            }
            set k [expr {($i - 1) / [llength $strings]}]
            lassign [lindex $strings [expr {($i - 1) % [llength $strings]}]] name a b
            set lower [expr {$k == 0 ? $a : "$name:$k"}]
            set upper [expr {$k == $segments - 1 ? $b : "$name:[expr {$k + 1}]"}]
            if {$k % 2} {
                lassign [list $upper $lower] lower upper
            }
            dict lappend ends top [list $upper $sx $top_contact]
            dict lappend ends bottom [list $lower $sx $bottom_contact]
        }
        set x [expr {$rx1 + 0.085 + $dx + 1.0}]
    }
    lassign [dict get $item::current bbox] ix0 iy0 ix1 iy1
    set edge [expr {$ix1 + 0.5}]

    # Rings tie to ground at their top left corners
    foreach ring $rings {
        lassign $ring cx cy
        item::dot mcon $cx $cy
        dict lappend ends top [list $ground $cx $cy]
    }

    # Tracks above and below, with stubs from every strip end
    foreach side {top bottom} {
        set spans [dict create]
        foreach entry [dict get $ends $side] {
            lassign $entry net sx sy
            if {[dict exists $spans $net]} {
                lassign [dict get $spans $net] x0 x1
                dict set spans $net [list [expr {min($x0, $sx)}] [expr {max($x1, $sx)}]]
            } else {
                dict set spans $net [list $sx $sx]
            }
        }
        set intervals {}
        dict for {net span} $spans {
            lassign $span x0 x1
            if {[string first : $net] < 0} {
                set x1 $edge
            }
            lappend intervals [list $net $x0 $x1]
        }
        set levels [dict create]
        set base [expr {$side eq "top" ? [tcl::mathfunc::max {*}$tops] + 0.7 : -0.7}]
        set step [expr {$side eq "top" ? 0.6 : -0.6}]
        foreach track [pack_tracks $intervals] {
            lassign $track net x0 x1 level
            set y [expr {$base + $level * $step}]
            dict set levels $net $y
            item::rect m2 [expr {$x0 - 0.25}] [expr {$y - 0.18}] [expr {$x1 == $edge ? $edge : $x1 + 0.25}] [expr {$y + 0.18}]
            if {$x1 == $edge} {
                item::tap $net $y m2
            }
            item::grow $x0 [expr {$y - 0.4}] $edge [expr {$y + 0.4}]
        }
        foreach entry [dict get $ends $side] {
            lassign $entry net sx sy
            set y [dict get $levels $net]
            set from [expr {$side eq "top" ? $sy - 0.3 : $sy + 0.3}]
            item::rect m1 [expr {$sx - 0.115}] $from [expr {$sx + 0.115}] $y
            item::dot via1 $sx $y
        }
    }
    return [item::end]
}

# MIM capacitor array on one shared bottom plate, tops joined on metal 4
proc mim_item {device columns} {
    lassign [dict get $device nets] top_net bottom_net
    set w [netlist::size $device w]
    set l [netlist::size $device l]
    set units [expr {int(round([netlist::size $device m 1]))}]
    set cell "ldo_[string tolower [dict get $device name]]_unit"
    set shape [dev::generate $cell cap_mim_m3_1 [dict create w [format %.2f $w] l [format %.2f $l]]]
    lassign [dict get $shape bbox] bx0 by0 bx1 by1
    lassign [dict get $shape mimcc] tx0 ty0 tx1 ty1
    set px [expr {$bx1 - $bx0 + 1.2}]
    set py [expr {$by1 - $by0 + 1.2}]
    set rows [expr {int(ceil(double($units) / $columns))}]
    set margin 1.6

    item::begin
    set placed 0
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $columns && $placed < $units} {incr c} {
            set ox [expr {$margin - $bx0 + $c * $px}]
            set oy [expr {-$by0 + $r * $py}]
            item::cell $cell $ox $oy
            incr placed

            # Top plates joined up each column
            if {$r > 0} {
                item::rect m4 [expr {$ox + $tx0 - 0.005}] [expr {$oy + $ty0 - $py}] [expr {$ox + $tx1 + 0.005}] [expr {$oy + $ty0}]
            }
        }
    }

    # Shared bottom plate with a landing for its riser on the left
    set width [expr {$margin + $columns * $px - 1.2}]
    set height [expr {$rows * $py - 1.2}]
    item::rect m3 0 0 $width $height

    # Bar joining the top plates above the array. It sits 1.6 um clear so that the
    # via stack on it keeps the 1.2 um that capm.2b asks from the bottom plate.
    set bar0 [expr {$height + 1.6}]
    set bar1 [expr {$bar0 + 0.8}]
    for {set c 0} {$c < $columns} {incr c} {
        set ox [expr {$margin - $bx0 + $c * $px}]
        set r [expr {($units - 1 - $c) / $columns}]
        set oy [expr {-$by0 + $r * $py}]
        item::rect m4 [expr {$ox + $tx0 - 0.005}] [expr {$oy + $ty1}] [expr {$ox + $tx1 + 0.005}] $bar1
    }
    item::rect m4 0.2 $bar0 $width $bar1

    # Risers: bottom plate from the left landing, top plate from the bar
    set top [expr {$bar1 + 0.6}]
    set x_bottom 0.5
    set x_top [expr {$x_bottom + 0.8}]
    item::dot via2 $x_bottom [expr {$height - 0.5}]
    item::rect m2 [expr {$x_bottom - 0.14}] [expr {$height - 0.7}] [expr {$x_bottom + 0.14}] $top
    item::pin $bottom_net $x_bottom $top
    item::dot via3 $x_top [expr {($bar0 + $bar1) / 2.0}]
    item::dot via2 $x_top [expr {($bar0 + $bar1) / 2.0}]
    item::rect m3 [expr {$x_top - 0.22}] [expr {($bar0 + $bar1) / 2.0 - 0.3}] [expr {$x_top + 0.22}] [expr {($bar0 + $bar1) / 2.0 + 0.3}]
    item::rect m2 [expr {$x_top - 0.14}] [expr {($bar0 + $bar1) / 2.0 - 0.2}] [expr {$x_top + 0.14}] $top
    item::pin $top_net $x_top $top
    item::grow 0 0 $width $top
    return [item::end]
}

# One row of k unit pairs: ABBA repeated for even k, or for k = 3 mod 4 a row that reads
# the same mirrored with A and B exchanged, about a dummy in the middle
proc centroid_row {pairs} {
    if {$pairs == 0} {
        return ""
    }
    if {$pairs % 2 == 0} {
        return [string repeat ABBA [expr {$pairs / 2}]]
    }
    if {$pairs % 4 != 3} {
        return ""
    }
    set cells [dict create 0 D]
    set total 0
    for {set p $pairs} {$p > 0} {incr p -1} {
        if {$total <= 0} {
            dict set cells $p A
            dict set cells [expr {-$p}] B
            incr total $p
        } else {
            dict set cells $p B
            dict set cells [expr {-$p}] A
            incr total [expr {-$p}]
        }
    }
    set row ""
    for {set i [expr {-$pairs}]} {$i <= $pairs} {incr i} {
        append row [dict get $cells $i]
    }
    return $row
}

proc pad_row {row width} {
    set extra [expr {($width - [string length $row]) / 2}]
    return "[string repeat D $extra]$row[string repeat D $extra]"
}

# Rows of a common-centroid array of units per device, at most two rows of equal length,
# each with a dummy at both ends
proc centroid_rows {units} {
    set best ""
    for {set first $units} {$first >= ($units + 1) / 2} {incr first -1} {
        set lower [centroid_row $first]
        set upper [centroid_row [expr {$units - $first}]]
        if {$lower ne "" && ($upper ne "" || $first == $units)} {
            set best [list $lower $upper]
        }
    }
    if {$best eq ""} {
        return ""
    }
    lassign $best lower upper
    if {$upper eq ""} {
        return [list "D${lower}D"]
    }
    if {$upper eq $lower} {
        set upper [string map {A B B A} $upper]
    }

    # Odd and even rows meet at a middle dummy
    if {[string length $lower] % 2 != [string length $upper] % 2} {
        if {[string length $lower] % 2 == 0} {
            set half [expr {[string length $lower] / 2}]
            set lower "[string range $lower 0 [expr {$half - 1}]]D[string range $lower $half end]"
        } else {
            set half [expr {[string length $upper] / 2}]
            set upper "[string range $upper 0 [expr {$half - 1}]]D[string range $upper $half end]"
        }
    }
    set width [expr {max([string length $lower], [string length $upper])}]
    return [list "D[pad_row $lower $width]D" "D[pad_row $upper $width]D"]
}

# Two devices that share gate, source and body as an array of single-finger cells in
# common-centroid rows, the guard rings of neighbouring cells overlapping. Dummies have
# drain, source and gate on the body.
proc array_item {first second} {
    lassign [dict get $first nets] a_drain gate source body
    lassign [dict get $second nets] b_drain b_gate b_source b_body
    same_size $first $second array
    if {$b_gate ne $gate || $b_source ne $source || $b_body ne $body || $source ne $body} {
        fail "[dict get $first name] and [dict get $second name] must share gate, source and body,\
            with the source on the body"
    }
    set units [expr {int([netlist::size $first nf 1])}]
    set finger [expr {[netlist::size $first w] / $units}]
    set rows [centroid_rows $units]
    if {$rows eq ""} {
        fail "[dict get $first name] has $units fingers, which no common-centroid array of two rows can place"
    }
    set shape [dev::mos_cell [dict get $first name]_unit [dict get $first model] [format %.2f $finger] \
        [format %.2f [netlist::size $first l]] 1 {}]
    lassign [dict get $shape ring] rx0 ry0 rx1 ry1
    set pitch_x [expr {$rx1 - $rx0}]
    set pitch_y [expr {$ry1 - $ry0}]
    lassign [dict get $shape columns] drain_x source_x
    set finger_x [lindex [dict get $shape fingers] 0]
    lassign [dict get $shape contact] c0 c1
    lassign [dict get $shape bbox] bx0 by0 bx1 by1
    set middle [expr {($c0 + $c1) / 2.0}]
    set step [expr {min(1.5, ($c1 - $c0) / 3.0)}]
    set left [expr {$drain_x - 0.2}]

    item::begin
    set bars {}
    set r 0
    set widest 0
    foreach row $rows {
        set oy [expr {$r * $pitch_y}]
        set count [string length $row]
        set widest [expr {max($widest, $count)}]
        set right [expr {($count - 1) * $pitch_x + $source_x + 0.2}]
        set a_columns {}
        set b_columns {}
        set common_columns {}
        set gates {}
        for {set c 0} {$c < $count} {incr c} {
            set ox [expr {$c * $pitch_x}]
            item::cell [dict get $shape cell] $ox $oy
            set kind [string index $row $c]
            lappend common_columns [expr {$ox + $source_x}]
            switch $kind {
                A {
                    lappend a_columns [expr {$ox + $drain_x}]
                    lappend gates [expr {$ox + $finger_x}]
                }
                B {
                    lappend b_columns [expr {$ox + $drain_x}]
                    lappend gates [expr {$ox + $finger_x}]
                }
                default {
                    # Tie the dummy's drain to the body bar and its gate to the ring above
                    lappend common_columns [expr {$ox + $drain_x}]
                    set x [expr {$ox + $finger_x}]
                    item::rect li [expr {$x - 0.2}] [expr {$oy + [dict get $shape gate_top]}] \
                        [expr {$x + 0.2}] [expr {$oy + [dict get $shape ring_top]}]
                }
            }
        }
        bar [expr {$oy + $middle + $step}] $left $right $a_columns
        bar [expr {$oy + $middle}] $left $right $common_columns
        bar [expr {$oy + $middle - $step}] $left $right $b_columns
        set y_gate [expr {$oy + [dict get $shape gate_top]}]
        bar $y_gate $left $right $gates
        lappend bars [list $a_drain [expr {$oy + $middle + $step}]] [list $source [expr {$oy + $middle}]] \
            [list $b_drain [expr {$oy + $middle - $step}]] [list $gate $y_gate]
        incr r
    }

    # Straps over the ring above every row. They also close the gaps that the cells leave
    # between the metal of their ring tops, which would break metal 1 spacing.
    set r 0
    foreach row $rows {
        set y_body [expr {[dict get $shape ring_top] + $r * $pitch_y}]
        set count [string length $row]
        if {$r + 1 < [llength $rows]} {
            set count [expr {max($count, [string length [lindex $rows $r+1]])}]
        }
        item::rect m1 [expr {$rx0 - 0.1}] [expr {$y_body - 0.13}] [expr {($count - 1) * $pitch_x + $rx1 + 0.1}] \
            [expr {$y_body + 0.13}]
        lappend bars [list $body $y_body]
        incr r
    }
    set right [expr {($widest - 1) * $pitch_x + $source_x + 0.2}]

    set top [expr {$by1 + ([llength $rows] - 1) * $pitch_y + 0.4}]
    set places [slots [list $a_drain $gate $source $b_drain] [expr {($left + $right) / 2.0}]]
    risers $places $bars $top
    label_nets $places [expr {$top - 0.3}]
    item::grow $bx0 $by0 [expr {($widest - 1) * $pitch_x + $bx1}] $top
    set result [item::end]
    dict set result rows $rows
    return $result
}

# Label each riser with the leaf name of its net, so that a layout check can find the group's
# nets. The nets that the floorplan labels on their spines keep that one label.
proc label_nets {places y} {
    dict for {net x} $places {
        if {$net ni $plan::forced} {
            item::label [lindex [split $net /] end] m2 $x $y
        }
    }
}
