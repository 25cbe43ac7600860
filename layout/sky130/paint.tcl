# Shapes, items and painting

namespace eval item {
    variable current {}
}

proc grid {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc microns {internal} {
    set result {}
    foreach value $internal {
        lappend result [expr {$value * [cif scale out]}]
    }
    return $result
}

# Start collecting the shapes of a new item
proc item::begin {} {
    variable current
    set current [dict create rects {} vias {} cells {} pins {} taps {} labels {} bbox {}]
}

proc item::end {} {
    variable current
    set result $current
    set current {}
    return $result
}

proc item::grow {x0 y0 x1 y1} {
    variable current
    set box [dict get $current bbox]
    if {$box eq ""} {
        dict set current bbox [list $x0 $y0 $x1 $y1]
    } else {
        lassign $box a b c d
        dict set current bbox [list [expr {min($a, $x0)}] [expr {min($b, $y0)}] \
            [expr {max($c, $x1)}] [expr {max($d, $y1)}]]
    }
}

proc item::rect {layer x0 y0 x1 y1} {
    variable current
    dict lappend current rects [list $layer [expr {min($x0, $x1)}] [expr {min($y0, $y1)}] \
        [expr {max($x0, $x1)}] [expr {max($y0, $y1)}]]
}

# Contacts are painted by the kit's own procedures (mcon_draw, via1_draw and so on)
proc item::via {kind x0 y0 x1 y1} {
    variable current
    dict lappend current vias [list $kind [expr {min($x0, $x1)}] [expr {min($y0, $y1)}] \
        [expr {max($x0, $x1)}] [expr {max($y0, $y1)}]]
}

# Place a contact of minimum size centred on a point
proc item::dot {kind x y} {
    set half [dict get {mcon 0.085 via1 0.13 via2 0.14 via3 0.16} $kind]
    item::via $kind [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc item::cell {name x y {orient 0}} {
    variable current
    dict lappend current cells [list $name $x $y $orient]
}

proc item::pin {net x y} {
    variable current
    dict lappend current pins [list $net $x $y]
}

proc item::tap {net y layer} {
    variable current
    dict lappend current taps [list $net $y $layer]
}

proc item::label {text layer x y} {
    variable current
    dict lappend current labels [list $text $layer $x $y]
}

# Take over the shapes of another item
proc item::add {other} {
    variable current
    foreach key {rects vias cells pins taps labels} {
        dict set current $key [concat [dict get $current $key] [dict get $other $key]]
    }
}

# Move every shape of an item
proc item::shift {item dx dy} {
    set moved $item
    foreach key {rects vias} {
        set shapes {}
        foreach shape [dict get $item $key] {
            lassign $shape kind x0 y0 x1 y1
            lappend shapes [list $kind [expr {$x0 + $dx}] [expr {$y0 + $dy}] [expr {$x1 + $dx}] [expr {$y1 + $dy}]]
        }
        dict set moved $key $shapes
    }
    set cells {}
    foreach entry [dict get $item cells] {
        lassign $entry name x y orient
        lappend cells [list $name [expr {$x + $dx}] [expr {$y + $dy}] $orient]
    }
    dict set moved cells $cells
    set pins {}
    foreach entry [dict get $item pins] {
        lassign $entry net x y
        lappend pins [list $net [expr {$x + $dx}] [expr {$y + $dy}]]
    }
    dict set moved pins $pins
    set taps {}
    foreach entry [dict get $item taps] {
        lassign $entry net y layer
        lappend taps [list $net [expr {$y + $dy}] $layer]
    }
    dict set moved taps $taps
    set labels {}
    foreach entry [dict get $item labels] {
        lassign $entry text layer x y
        lappend labels [list $text $layer [expr {$x + $dx}] [expr {$y + $dy}]]
    }
    dict set moved labels $labels
    if {[dict get $item bbox] ne ""} {
        lassign [dict get $item bbox] x0 y0 x1 y1
        dict set moved bbox [list [expr {$x0 + $dx}] [expr {$y0 + $dy}] [expr {$x1 + $dx}] [expr {$y1 + $dy}]]
    }
    return $moved
}

proc setbox {x0 y0 x1 y1} {
    box values [grid $x0]um [grid $y0]um [grid $x1]um [grid $y1]um
}

# Paint an item into the edit cell
proc item::draw {item} {
    foreach entry [dict get $item cells] {
        lassign $entry name x y orient
        box values 0 0 0 0
        if {$orient eq "0"} {
            getcell $name child 0 0 parent [grid $x]um [grid $y]um
        } else {
            getcell $name $orient child 0 0 parent [grid $x]um [grid $y]um
        }
    }
    foreach shape [dict get $item rects] {
        lassign $shape layer x0 y0 x1 y1
        setbox $x0 $y0 $x1 $y1
        magic::paint $layer
    }
    foreach shape [dict get $item vias] {
        lassign $shape kind x0 y0 x1 y1
        setbox $x0 $y0 $x1 $y1
        sky130::${kind}_draw
    }
    foreach entry [dict get $item labels] {
        lassign $entry text layer x y
        setbox $x $y $x $y
        magic::label $text c $layer
    }
}
