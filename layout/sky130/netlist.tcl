# SPICE netlist reader

namespace eval netlist {
    variable subckts [dict create]
    variable source ""
}

proc fail {message} {
    puts stderr "ldo.tcl: $message"
    exit 1
}

# Read a SPICE number with an optional scale suffix
proc netlist::number {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    set text [string tolower [string trim $text "'\" "]]
    if {![regexp {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?[a-z]*$} \
            $text -> mantissa suffix]} {
        return ""
    }
    set value [expr {double($mantissa)}]
    if {$suffix ne ""} {
        set value [expr {$value * [dict get $scales $suffix]}]
    }
    return $value
}

# Split a logical line into positional words and key=value parameters
proc netlist::split_line {line} {
    set pattern {([A-Za-z_][A-Za-z0-9_]*)\s*=\s*('[^']*'|"[^"]*"|\{[^\}]*\}|\S+)}
    set first [lindex [regexp -indices -inline $pattern $line] 0]
    if {$first eq ""} {
        set head $line
    } else {
        set head [string range $line 0 [expr {[lindex $first 0] - 1}]]
    }
    set params [dict create]
    foreach {whole key value} [regexp -all -inline $pattern $line] {
        dict set params [string tolower $key] $value
    }
    return [list [regexp -all -inline {\S+} $head] $params]
}

proc netlist::read {path} {
    variable subckts
    variable source
    set source $path
    if {[catch {open $path} channel]} {
        fail "cannot open the netlist $path"
    }
    set text [::read $channel]
    close $channel

    # Join continuation lines and drop comments
    set lines {}
    foreach raw [split $text "\n"] {
        set line [string trim $raw]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {$lines eq ""} {
                fail "$path opens with a continuation line"
            }
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }

    # Collect subcircuits with their devices and instances
    set current ""
    foreach line $lines {
        lassign [split_line $line] words params
        set head [string tolower [lindex $words 0]]
        if {$head eq ".subckt"} {
            set current [string tolower [lindex $words 1]]
            dict set subckts $current [dict create ports [lrange $words 2 end] elements {}]
        } elseif {$head eq ".ends"} {
            set current ""
        } elseif {$current ne "" && [string match {[xX]*} $head]} {
            set element [dict create name [lindex $words 0] nodes [lrange $words 1 end-1] \
                model [lindex $words end] params $params]
            dict with subckts $current {
                lappend elements $element
            }
        }
    }
    if {[dict size $subckts] == 0} {
        fail "$path holds no subcircuit"
    }
}

# Flatten a subcircuit into kit devices with hierarchical names and nets
proc netlist::flatten {top} {
    variable subckts
    set top [string tolower $top]
    if {![dict exists $subckts $top]} {
        fail "the netlist has no subcircuit $top"
    }
    set found {}
    netlist::expand $top "" [dict create] found
    return $found
}

proc netlist::expand {name prefix bound foundName} {
    variable subckts
    upvar $foundName found
    foreach element [dict get $subckts $name elements] {
        set nets {}
        foreach node [dict get $element nodes] {
            if {[dict exists $bound $node]} {
                lappend nets [dict get $bound $node]
            } else {
                lappend nets "$prefix$node"
            }
        }
        set model [dict get $element model]
        set path "$prefix[dict get $element name]"
        set child [string tolower $model]
        if {[string match sky130_fd_pr__* $model]} {
            lappend found [dict create name $path model [string range $model 14 end] \
                nets $nets params [dict get $element params]]
        } elseif {[dict exists $subckts $child]} {
            set ports [dict get $subckts $child ports]
            if {[llength $ports] != [llength $nets]} {
                fail "$path connects [llength $nets] nets to the [llength $ports] ports of $model"
            }
            set inner [dict create]
            foreach port $ports net $nets {
                dict set inner $port $net
            }
            netlist::expand $child "$path/" $inner found
        } else {
            fail "$path uses $model, which is neither a subcircuit nor a kit device"
        }
    }
}

# Look up a size of a device in microns, or a plain count
proc netlist::size {device key {default ""}} {
    variable source
    set params [dict get $device params]
    if {![dict exists $params $key]} {
        if {$default ne ""} {
            return $default
        }
        fail "device [dict get $device name] ([dict get $device model]) has no [string toupper $key] in $source"
    }
    set value [number [dict get $params $key]]
    if {$value eq "" || $value <= 0} {
        fail "device [dict get $device name] has a [string toupper $key] of\
            '[dict get $params $key]' in $source, which is not a positive number"
    }
    if {$key in {w l} && $value < 1e-3} {
        set value [expr {$value * 1e6}]
    }
    return $value
}

proc netlist::find {devices name} {
    foreach device $devices {
        if {[string equal -nocase [dict get $device name] $name]} {
            return $device
        }
    }
    return ""
}
