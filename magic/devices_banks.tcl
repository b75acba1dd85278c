# Run as: magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc magic/devices_banks.tcl

set out_dir build/devices_banks
if {[info exists ::env(DEVICE_DIR)]} {
    set out_dir $::env(DEVICE_DIR)
}
set netlist build/netlist/lna_banks.spice
if {[info exists ::env(NETLIST)]} {
    set netlist $::env(NETLIST)
}

source [file join [file dirname [file normalize [info script]]] device_sizes.tcl]

set lines [read_lines $netlist]
set bits {LOW 18 T0 T1 T2 T3}

file mkdir $out_dir
cd $out_dir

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
