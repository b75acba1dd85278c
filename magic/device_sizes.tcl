# Sourced by the device scripts: sizes from a schematic netlist and the generator calls.

# SIZES FROM THE SCHEMATIC
proc microns {value} {
    if {[regexp {^([-+0-9.eE]+)u$} $value -> number]} {
        return [expr {double($number)}]
    }
    if {[string is double -strict $value]} {
        return [expr {$value * 1e6}]
    }
    error "cannot read size '$value'"
}

proc read_lines {netlist} {
    set handle [open $netlist]
    set lines [split [read $handle] "\n"]
    close $handle
    return $lines
}

proc instance_sizes {lines instance} {
    foreach line $lines {
        if {[lindex $line 0] ne $instance} {
            continue
        }
        set sizes [dict create]
        foreach word $line {
            if {[regexp {^(w|l|ng)=(.+)$} $word -> key value]} {
                dict set sizes $key [expr {$key eq "ng" ? int($value) : [microns $value]}]
            }
        }
        foreach key {w l} {
            if {![dict exists $sizes $key]} {
                error "$instance has no $key"
            }
        }
        return $sizes
    }
    error "$instance is missing from the netlist"
}

# One cell serves every instance of a group, so the group must share one size.
proc group_sizes {lines instances} {
    set first [instance_sizes $lines [lindex $instances 0]]
    foreach instance [lrange $instances 1 end] {
        set sizes [instance_sizes $lines $instance]
        foreach key [dict keys $first] {
            if {abs([dict get $sizes $key] - [dict get $first $key]) > 1e-9} {
                error "$instance differs from [lindex $instances 0] in $key"
            }
        }
    }
    return $first
}

# GENERATORS
# Gate contacts top and bottom with strapped gates, and no via stacks, because
# the generator's default stacks break M1.b and M2.d. Straps are drawn in klayout.db.
set mos_options {guard 0 conn_gates 1 gtc 1 gbc 1 viasrc 0 viadrn 0 viagate 0}

# Magic would load a cell of the same name from the folder and draw over it.
proc draw_device {cell generator parameters} {
    file delete -force $cell.mag $cell.gds
    load $cell -silent
    box 0 0 0 0
    set merged [dict merge [sg13g2::${generator}_defaults] $parameters]
    sg13g2::${generator}_draw $merged
    save $cell
    gds write $cell.gds
    puts "device $cell: $generator $parameters"
}

proc mos_parameters {sizes} {
    set fingers [dict get $sizes ng]
    set width [expr {[dict get $sizes w] / $fingers}]
    return [list w $width l [dict get $sizes l] nf $fingers]
}

proc mim_parameters {sizes} {
    return [list w [dict get $sizes w] l [dict get $sizes l]]
}
