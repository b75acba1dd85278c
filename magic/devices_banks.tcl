# Run as: magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc magic/devices_banks.tcl

set out_dir build/devices_banks
if {[info exists ::env(DEVICE_DIR)]} {
    set out_dir $::env(DEVICE_DIR)
}
set netlist build/netlist/lna_banks.spice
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

set lines [read_lines $netlist]
set bits {LOW 18 T0 T1 T2 T3}

file mkdir $out_dir
cd $out_dir

# Gate contacts top and bottom with strapped gates and no via stacks, as for
# lna_core; straps are drawn in klayout.db.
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

proc mim_parameters {sizes} {
    return [list w [dict get $sizes w] l [dict get $sizes l]]
}

# BANK CAPACITORS
draw_device c0_mim cap_cmim [mim_parameters [group_sizes $lines {XC0_p XC0_n}]]
foreach bit $bits {
    set name [string tolower $bit]
    draw_device cb_${name}_mim cap_cmim [mim_parameters [group_sizes $lines [list XCB_${bit}_p XCB_${bit}_n]]]
}

# SWITCHES AND PULL-DOWNS
foreach bit $bits {
    set name [string tolower $bit]
    draw_device ms_${name} sg13_lv_nmos [dict merge $mos_options [mos_parameters [instance_sizes $lines XMS_$bit]]]
}
set pull_downs {}
foreach bit $bits {
    lappend pull_downs XMD_${bit}_p XMD_${bit}_n
}
draw_device md_nmos sg13_lv_nmos [dict merge $mos_options [mos_parameters [group_sizes $lines $pull_downs]]]

# ATTENUATOR
set rl [group_sizes $lines {XRL_p XRL_n}]
draw_device rl_rppd rppd [list w [dict get $rl w] l [dict get $rl l] bar 0]
draw_device mp_rl sg13_lv_pmos [dict merge $mos_options [mos_parameters [instance_sizes $lines XMP_RL]]]

# CONTROL LOGIC
set logic_nmos {XMN_INV_ATT XMN_INV_BAND XMN_B18_0 XMN_B18_1}
draw_device mn_logic sg13_lv_nmos [dict merge $mos_options [mos_parameters [group_sizes $lines $logic_nmos]]]
draw_device mp_inv sg13_lv_pmos [dict merge $mos_options [mos_parameters [group_sizes $lines {XMP_INV_ATT XMP_INV_BAND}]]]
draw_device mp_nor sg13_lv_pmos [dict merge $mos_options [mos_parameters [group_sizes $lines {XMP_B18_0 XMP_B18_1}]]]

quit -noprompt
