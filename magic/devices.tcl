# Run as: magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc magic/devices.tcl

set out_dir build/devices
if {[info exists ::env(DEVICE_DIR)]} {
    set out_dir $::env(DEVICE_DIR)
}
set netlist build/netlist/lna_core.spice
if {[info exists ::env(NETLIST)]} {
    set netlist $::env(NETLIST)
}

source [file join [file dirname [file normalize [info script]]] device_sizes.tcl]

set lines [read_lines $netlist]
set m1 [instance_sizes $lines XM1A_p]
set m2 [instance_sizes $lines XM2_p]
set cc [instance_sizes $lines XCC_p]
set rb [instance_sizes $lines XRB_p]
set cn [instance_sizes $lines XCN_p]

file mkdir $out_dir
cd $out_dir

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
