# Godwit regulator layout

set here [file dirname [file normalize [info script]]]
foreach part {netlist paint devices floorplan} {
    source [file join $here $part.tcl]
}

foreach name {LDO_NETLIST LDO_GDS} {
    if {![info exists env($name)]} {
        fail "$name is not set"
    }
}
crashbackups stop
drc off
units internal

# Read the schematic's devices
netlist::read $env(LDO_NETLIST)
set devices [netlist::flatten ldo]
puts "ldo.tcl: [llength $devices] devices in $env(LDO_NETLIST)"

proc take {name} {
    global devices taken
    set device [netlist::find $devices $name]
    if {$device eq ""} {
        fail "the netlist has no device $name"
    }
    lappend taken [dict get $device name]
    return $device
}
set taken {}

# Nets labelled on their spines
set labelled {VSENSE VREF VSS VG VFB VREG}
set plan::forced $labelled

# Draw the special structures. The pass devices carry up to 4 mA, and their 3 um
# metal 3 trunks hold 20 mA at the kit's 6.8 mA/um for met3, to keep the drop small.
# The power item drawn here in 4 rows only gives the outline for other row counts.
puts "ldo.tcl: drawing the pass devices"
set follower [take XM00]
set pass [take XMP]
set trunk 3.0
set power [power_item $follower $pass 4 $trunk]
set capacitor [take XCR]
set pair [pair_item [take xamp/XM1A] [take xamp/XM1B]]
set sinks [array_item [take xamp/XM2A] [take xamp/XM2B]]
set mirror [array_item [take xamp/XM4A] [take xamp/XM4B]]
set mims [list [mim_item [take XCCN] 3] [mim_item [take XCCP] 4] [mim_item [take XCF] 3] [mim_item [take XCD] 6]]
# Strips are cut into pieces of at most 66 um, because every piece is a device of the
# extracted netlist: with four strings in each divider resistor, pieces of 22 um made
# one unload run four times slower (184 s against 46 s at tt).
set bank [bank_item [list \
    [list [take XR1A] [take XR1B] [take XR1C] [take XR1D] [take XR2A] [take XR2B] [take XR2C] [take XR2D]] \
    [list [take xbias/XRB]] [list [take xbias/XRN]] [list [take xbias/XRP]]] 66.0 VSS]
set top_line [concat $mims [list $bank]]

# Check that every device left is a transistor
foreach device $devices {
    if {[dict get $device name] ni $taken && ![string match *fet* [dict get $device model]]} {
        fail "[dict get $device name] ([dict get $device model]) has no place in the floorplan"
    }
}

# Draw the remaining transistors, folded to the height, and sort them into lines.
# A name that the netlist lacks is skipped, and a device that no line names joins the last.
# Every device on BZ shares the last line, because BZ's capacitance slows the release
# booster: 25 fF more on BZ raised the extracted release overshoot by 6.5 mV.
proc lines {height} {
    global devices taken pair sinks mirror
    set items [dict create pair $pair sinks $sinks mirror $mirror]
    foreach device $devices {
        set name [dict get $device name]
        if {$name ni $taken} {
            dict set items $name [mos_item $device $height]
        }
    }
    set result {}
    foreach names {
        {xamp/XM3A sinks xamp/XM3B}
        {mirror xamp/XM5A pair xamp/XM5B}
        {xbias/XMB2 xbias/XMB1 xbias/XMB7 xbias/XMS2 xbias/XMS1 xbias/XMB6 xhold/XMI2 xboost/XMX}
        {xamp/XMT xbias/XMB3 xbias/XMB4 xbias/XMB5 xbias/XMB8 xbias/XMS3 xhold/XMI1 xhold/XMH xhold/XMHC xboost/XMI
            xboost/XMY xboost/XMU xboost/XMZ xboost/XMW xboost/XMLK}
    } {
        set line {}
        foreach name $names {
            if {[dict exists $items $name]} {
                lappend line [dict get $items $name]
                dict unset items $name
            }
        }
        lappend result $line
    }
    lset result end [concat [lindex $result end] [dict values $items]]
    return $result
}

# Stack the rows from the bottom up, wrapping each line at the width
proc place {power booster lines width} {
    global top_line gap
    lassign $lines sinks loads bias rest
    set plan::rows {}
    set y [plan::row [list $power $booster] 0 0 $gap]
    set ring_bottom [expr {$y + 1.4}]
    set y [expr {$ring_bottom + 1.4}]
    foreach line [list $sinks $loads] {
        set y [expr {[plan::shelves $line $y $width $gap] + 1.6}]
    }
    set amplifier [lrange $plan::rows 1 end]
    set ring_top [expr {$y - 0.6}]
    set y [plan::shelves $bias [expr {$ring_top + 1.4}] $width $gap]
    set y [plan::shelves $rest [expr {$y + 1.6}] $width $gap]
    set y [plan::shelves $top_line [expr {$y + 1.6}] $width $gap]
    set right 0
    foreach row $plan::rows {
        set right [expr {max($right, [dict get $row right])}]
    }
    return [dict create right $right top $y ring_bottom $ring_bottom ring_top $ring_top amplifier $amplifier]
}

# Booster array beside the power item, in the columns that give the smallest row
set arrays [dict create]
proc booster_item {width height} {
    global capacitor arrays gap
    set units [expr {int(round([netlist::size $capacitor m 1]))}]
    set best ""
    for {set columns 1} {$columns <= $units} {incr columns} {
        if {![dict exists $arrays $columns]} {
            dict set arrays $columns [mim_item $capacitor $columns]
        }
        set item [dict get $arrays $columns]
        lassign [dict get $item bbox] x0 y0 x1 y1
        set area [expr {($width + $gap + $x1 - $x0) * max($height, $y1 - $y0)}]
        if {$best eq "" || $area < [lindex $best 0]} {
            set best [list $area $item]
        }
    }
    return [lindex $best 1]
}

proc widest {items} {
    set result 0.0
    foreach item $items {
        lassign [dict get $item bbox] x0 y0 x1 y1
        set result [expr {max($result, $x1 - $x0)}]
    }
    return $result
}

# Order two plans: within 5:4 before beyond it, then by area, or beyond 5:4 by the longer side
proc better {plan other} {
    if {$other eq ""} {
        return 1
    }
    lassign $plan width height
    lassign $other other_width other_height
    set long [expr {max($width, $height)}]
    set other_long [expr {max($other_width, $other_height)}]
    set square [expr {$long <= 1.25 * min($width, $height)}]
    set other_square [expr {$other_long <= 1.25 * min($other_width, $other_height)}]
    if {$square != $other_square} {
        return $square
    }
    if {$square} {
        return [expr {$width * $height < $other_width * $other_height}]
    }
    return [expr {$long < $other_long}]
}

# Choose the rows of the power arrays, the fold height of the other transistors and
# the width of the rows. Each choice is placed without painting to measure the block.
puts "ldo.tcl: drawing the amplifier, bias and hold devices and planning the rows"
set gap 1.6
set most 40
foreach array [dict get $power arrays] {
    set most [expr {min($most, [lindex $array 0])}]
}
set best ""
foreach fold {0 12 18 24} {
    set lines [lines $fold]
    set widest [widest [concat {*}$lines $top_line]]
    for {set rows 1} {$rows <= $most} {incr rows} {
        lassign [power_extent $power $rows] width height
        set outline [dict create rects {} vias {} cells {} pins [dict get $power pins] taps {} labels {} \
            bbox [list 0 0 $width $height]]
        set booster [booster_item $width $height]

        # Try the width of the power row and of every line that is wider
        set widths [list [expr {max($widest, [plan::span [list $outline $booster] $gap])}]]
        foreach line [concat $lines [list $top_line]] {
            set span [plan::span $line $gap]
            if {$span > [lindex $widths 0] && $span ni $widths} {
                lappend widths $span
            }
        }
        foreach wrap $widths {
            set placed [place $outline $booster $lines $wrap]
            set plan [list [expr {[dict get $placed right] + 1.5 + 0.8 * [llength [plan::spine_nets]]}] \
                [dict get $placed top] $fold $rows $wrap]
            if {[better $plan $best]} {
                set best $plan
            }
        }
    }
}
lassign $best width height fold rows wrap
set folding [expr {$fold ? "folded into $fold um" : "unfolded"}]
puts [format "ldo.tcl: pass devices in %d rows, other transistors %s, rows up to %.1f um wide,\
    about %.0f um by %.0f um" $rows $folding $wrap $width $height]

# Draw the power arrays at the chosen rows and place everything
puts "ldo.tcl: placing"
if {$rows != [dict get $power rows]} {
    set power [power_item $follower $pass $rows $trunk]
}
lassign [dict get $power bbox] x0 y0 x1 y1
set booster [booster_item [expr {$x1 - $x0}] [expr {$y1 - $y0}]]
set placed [place $power $booster [lines $fold] $wrap]
cellname create ldo_parts
load ldo_parts
units internal

# Substrate ring around the amplifier rows
set right [dict get $placed right]
set ring_bottom [dict get $placed ring_bottom]
set ring_top [dict get $placed ring_top]
set ring_right 0
foreach row [dict get $placed amplifier] {
    set ring_right [expr {max($ring_right, [dict get $row right])}]
}
set ring_right [expr {$ring_right + 1.0}]
setbox -1.0 $ring_bottom $ring_right $ring_top
sky130::subconn_guard_draw
set plan::taps [dict create VSS [list [list $ring_right $ring_bottom]]]
item::begin
item::dot mcon $ring_right $ring_bottom
item::draw [item::end]

# Route the buses into the spine channel
puts "ldo.tcl: routing"
set spines [plan::draw [expr {max($right, $ring_right) + 1.5}]]

# Label the ports and the probed nets on their spines
item::begin
foreach net $labelled {
    if {![dict exists $spines $net]} {
        fail "the net $net reaches no bus, so it has no spine to carry its label"
    }
    lassign [dict get $spines $net] sx sy0 sy1
    item::label $net m4 $sx [expr {$sy1 - 0.5}]
}
item::draw [item::end]

# Flatten into the top cell and write the GDS. Magic takes contacts stacked across
# the hierarchy (mcon over a generator's licon) for errors, so nothing stays a subcell.
flatten ldo
load ldo
select top cell
lassign [microns [box values]] x0 y0 x1 y1
puts [format "ldo.tcl: ldo is %.2f um by %.2f um, %.0f um2" [expr {$x1 - $x0}] [expr {$y1 - $y0}] \
    [expr {($x1 - $x0) * ($y1 - $y0)}]]
gds write $env(LDO_GDS)
puts "ldo.tcl: wrote $env(LDO_GDS)"
quit -noprompt
