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

# Draw the special structures. The pass devices carry up to 4 mA, and their 3 um
# metal 3 trunks hold 20 mA at the kit's 6.8 mA/um for met3, to keep the drop small.
puts "ldo.tcl: drawing the pass devices"
set power [power_item [take XM00] [take XMP] 4 3.0]
set pair [pair_item [take xamp/XM1A] [take xamp/XM1B]]
set booster [mim_item [take XCR] 4]
set mims [list [mim_item [take XCCN] 3] [mim_item [take XCCP] 4] [mim_item [take XCF] 3]]
set bank [bank_item [list \
    [list [take XR1A] [take XR1B] [take XR2A] [take XR2B]] \
    [list [take xbias/XRB]] [list [take xbias/XRN]] [list [take xbias/XRP]]] 22.0 VSS]

# Draw the remaining transistors one by one
puts "ldo.tcl: drawing the amplifier, bias and hold devices"
set items [dict create]
foreach device $devices {
    set name [dict get $device name]
    if {$name in $taken} {
        continue
    }
    if {![string match *fet* [dict get $device model]]} {
        fail "$name ([dict get $device model]) has no place in the floorplan"
    }
    dict set items $name [mos_item $device]
}
proc pick {names} {
    global items
    set result {}
    foreach name $names {
        if {[dict exists $items $name]} {
            lappend result [dict get $items $name]
            dict unset items $name
        }
    }
    return $result
}

# Place the rows from the bottom up
puts "ldo.tcl: placing"
cellname create ldo_parts
load ldo_parts
units internal
set gap 1.6
set y [plan::row [list $power $booster] 0 0 $gap]

set ring_bottom [expr {$y + 1.4}]
set y [plan::row [pick {xamp/XM2A xamp/XM3A xamp/XM3B xamp/XM2B xboost/XML}] 0 [expr {$ring_bottom + 1.4}] $gap]
set y [plan::row [concat [pick {xamp/XM4A xamp/XM5A}] [list $pair] [pick {xamp/XM5B xamp/XM4B}]] \
    0 [expr {$y + 1.6}] $gap]
set ring_top [expr {$y + 1.0}]
set y [plan::row [pick {xbias/XMB2 xbias/XMB1 xbias/XMB7 xbias/XMS2 xbias/XMS1 xbias/XMB6 xhold/XMI2 xboost/XMX
    xboost/XMY}] \
    0 [expr {$ring_top + 1.4}] $gap]
set rest [pick {xamp/XMT xbias/XMB3 xbias/XMB4 xbias/XMB5 xbias/XMB8 xbias/XMS3 xhold/XMI1 xhold/XMH xboost/XMI
    xboost/XMU xboost/XMZ xboost/XMW}]
set y [plan::row [concat $rest [dict values $items]] 0 [expr {$y + 1.6}] $gap]
set y [plan::row [concat $mims [list $bank]] 0 [expr {$y + 1.6}] $gap]

# Substrate ring around the amplifier rows
set right 0
foreach row $plan::rows {
    set right [expr {max($right, [dict get $row right])}]
}
set amplifier [lrange $plan::rows 1 2]
set ring_right 0
foreach row $amplifier {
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
set labelled {VSENSE VREF VSS VG VFB VREG}
set plan::forced $labelled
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
