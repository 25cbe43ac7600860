# Rows, buses and the spine channel

namespace eval plan {
    variable rows {}
    variable taps {}
    variable forced {}
}

proc plan::thick {item} {
    return [expr {[dict exists $item thick] && [dict get $item thick]}]
}

proc plan::thick_well {item} {
    return [expr {[dict exists $item thick_well] && [dict get $item thick_well]}]
}

# Thick and thin oxide wells need 2 um between them, and so do two thick-oxide nwells (nwell.8)
proc plan::well_gap {previous item gap} {
    if {$previous eq ""} {
        return 0.0
    }
    if {[thick $previous] != [thick $item] || ([thick_well $previous] && [thick_well $item])} {
        return [expr {max(0.0, 2.3 - $gap)}]
    }
    return 0.0
}

# Width of items placed side by side
proc plan::span {items gap} {
    set width 0.0
    set previous ""
    foreach item $items {
        lassign [dict get $item bbox] x0 y0 x1 y1
        if {$previous ne ""} {
            set width [expr {$width + $gap + [well_gap $previous $item $gap]}]
        }
        set width [expr {$width + $x1 - $x0}]
        set previous $item
    }
    return $width
}

# Place items left to right with their bottoms on y
proc plan::row {items x y gap} {
    variable rows
    set placed {}
    set top $y
    set previous ""
    foreach item $items {
        lassign [dict get $item bbox] x0 y0 x1 y1
        set x [expr {$x + [well_gap $previous $item $gap]}]
        set previous $item
        set moved [item::shift $item [expr {$x - $x0}] [expr {$y - $y0}]]
        lappend placed $moved
        set x [expr {$x + $x1 - $x0 + $gap}]
        set top [expr {max($top, [lindex [dict get $moved bbox] 3])}]
    }

    # One bus track for each net with a pin in the row
    set nets {}
    foreach item $placed {
        foreach pin [dict get $item pins] {
            set net [lindex $pin 0]
            if {$net ni $nets} {
                lappend nets $net
            }
        }
    }
    set tracks [dict create]
    set y_track [expr {$top + 1.0}]
    foreach net [lsort -dictionary $nets] {
        dict set tracks $net $y_track
        set y_track [expr {$y_track + 0.8}]
    }
    set bus_top [expr {[llength $nets] ? $y_track - 0.4 : $top}]
    set right [expr {$x - $gap}]
    lappend rows [dict create items $placed tracks $tracks bottom $y top $top bus_top $bus_top right $right]
    return $bus_top
}

# Place items in as many rows as it takes to keep each row within the width. Each
# item goes into the lowest row with room for it, so small items fill the gaps.
proc plan::shelves {items y width gap} {
    set shelves {}
    foreach item $items {
        set chosen -1
        for {set i 0} {$i < [llength $shelves]} {incr i} {
            if {[span [concat [lindex $shelves $i] [list $item]] $gap] <= $width} {
                set chosen $i
                break
            }
        }
        if {$chosen < 0} {
            lappend shelves [list $item]
        } else {
            lset shelves $chosen [concat [lindex $shelves $chosen] [list $item]]
        }
    }
    set top $y
    foreach shelf $shelves {
        set top [row $shelf 0 $y $gap]
        set y [expr {$top + 1.6}]
    }
    return $top
}

# Nets that need a spine: on more than one bus, or tapped into the channel
proc plan::spine_nets {} {
    variable rows
    set uses [dict create]
    foreach row $rows {
        dict for {net y} [dict get $row tracks] {
            dict incr uses $net
        }
        foreach item [dict get $row items] {
            foreach tap [dict get $item taps] {
                dict incr uses [lindex $tap 0]
            }
        }
    }
    foreach extra [dict keys $plan::taps] {
        dict incr uses $extra
    }
    set result {}
    dict for {net count} $uses {
        if {$count > 1 || $net in $plan::forced} {
            lappend result $net
        }
    }
    return [lsort -dictionary $result]
}

# Stacked vias into a spine, with metal 3 wide enough for its minimum area
proc plan::stack {x y kinds} {
    foreach kind $kinds {
        item::dot $kind $x $y
    }
    item::rect m3 [expr {$x - 0.22}] [expr {$y - 0.3}] [expr {$x + 0.22}] [expr {$y + 0.3}]
}

# Paint the rows, the buses and the spines; returns the spine x of each net
proc plan::draw {channel} {
    variable rows
    set spines [dict create]
    set x $channel
    foreach net [spine_nets] {
        dict set spines $net $x
        set x [expr {$x + 0.8}]
    }
    set reach [dict create]
    item::begin
    foreach row $rows {
        set tracks [dict get $row tracks]
        set low [dict create]
        set high [dict create]
        foreach item [dict get $row items] {
            item::draw $item
            foreach pin [dict get $item pins] {
                lassign $pin net px py
                set ty [dict get $tracks $net]
                item::rect m2 [expr {$px - 0.13}] $py [expr {$px + 0.13}] [expr {$ty + 0.19}]
                item::dot via2 $px $ty
                if {![dict exists $low $net] || $px < [dict get $low $net]} {
                    dict set low $net $px
                }
                if {![dict exists $high $net] || $px > [dict get $high $net]} {
                    dict set high $net $px
                }
            }
            foreach tap [dict get $item taps] {
                lassign $tap net ty layer
                set sx [dict get $spines $net]
                set x1 [lindex [dict get $item bbox] 2]
                item::rect $layer [expr {$x1 - 0.01}] [expr {$ty - 0.18}] [expr {$sx + 0.2}] [expr {$ty + 0.18}]
                stack $sx $ty {via2 via3}
                dict lappend reach $net $ty
            }
        }
        dict for {net ty} $tracks {
            set x0 [expr {[dict get $low $net] - 0.25}]
            set x1 [expr {[dict get $high $net] + 0.25}]
            if {[dict exists $spines $net]} {
                set sx [dict get $spines $net]
                set x1 [expr {$sx + 0.25}]
                item::dot via3 $sx $ty
                dict lappend reach $net $ty
            }
            item::rect m3 $x0 [expr {$ty - 0.2}] $x1 [expr {$ty + 0.2}]
        }
    }

    # Channel taps that the floorplan added directly
    dict for {net entries} $plan::taps {
        foreach entry $entries {
            lassign $entry ex ey
            set sx [dict get $spines $net]
            item::rect m1 $ex [expr {$ey - 0.13}] [expr {$sx + 0.2}] [expr {$ey + 0.13}]
            stack $sx $ey {via1 via2 via3}
            dict lappend reach $net $ey
        }
    }

    # Spines on metal 4
    set result [dict create]
    dict for {net sx} $spines {
        set ys [dict get $reach $net]
        set y0 [expr {[tcl::mathfunc::min {*}$ys] - 0.25}]
        set y1 [expr {[tcl::mathfunc::max {*}$ys] + 1.2}]
        item::rect m4 [expr {$sx - 0.2}] $y0 [expr {$sx + 0.2}] $y1
        dict set result $net [list $sx $y0 $y1]
    }
    item::draw [item::end]
    return $result
}
