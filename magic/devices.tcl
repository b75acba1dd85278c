# Run as: magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc magic/devices.tcl

set out_dir build/devices
if {[info exists ::env(DEVICE_DIR)]} {
    set out_dir $::env(DEVICE_DIR)
}
set netlist build/netlist/lna_core.spice
if {[info exists ::env(NETLIST)]} {
    set netlist $::env(NETLIST)
}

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

proc instance_sizes {netlist instance} {
    set handle [open $netlist]
    set lines [split [read $handle] "\n"]
    close $handle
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
                error "$instance in $netlist has no $key"
            }
        }
        return $sizes
    }
    error "$instance is missing from $netlist"
}

set m1 [instance_sizes $netlist XM1A_p]
set m2 [instance_sizes $netlist XM2_p]
set cc [instance_sizes $netlist XCC_p]
set rb [instance_sizes $netlist XRB_p]
set cn [instance_sizes $netlist XCN_p]

file mkdir $out_dir
cd $out_dir

# Gate contacts top and bottom with strapped gates, and no via stacks, because
# the generator's default stacks break M1.b and M2.d. Straps are drawn in klayout.db.
set mos_options {guard 0 conn_gates 1 gtc 1 gbc 1 viasrc 0 viadrn 0 viagate 0}

proc draw_device {cell generator parameters} {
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

# M1 HALVES AND DUMMIES
set m1_parameters [mos_parameters $m1]
draw_device m1_half sg13_lv_nmos [dict merge $mos_options $m1_parameters]
draw_device m1_dummy sg13_lv_nmos [dict merge $mos_options $m1_parameters {nf 2}]

# FEEDBACK DEVICE
draw_device m2_pmos sg13_lv_pmos [dict merge $mos_options [mos_parameters $m2]]

# COUPLING CAPACITOR AND GATE RESISTOR
draw_device cc_mim cap_cmim [list w [dict get $cc w] l [dict get $cc l]]
draw_device rb_rppd rppd [list w [dict get $rb w] l [dict get $rb l] bar 0]

# NEUTRALISATION CAPACITOR
draw_device cn_mim cap_cmim [list w [dict get $cn w] l [dict get $cn l]]

quit -noprompt
