# Run as: magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc magic/devices_bias.tcl

set out_dir build/devices_bias
if {[info exists ::env(DEVICE_DIR)]} {
    set out_dir $::env(DEVICE_DIR)
}
set netlist build/netlist/lna_bias.spice
if {[info exists ::env(NETLIST)]} {
    set netlist $::env(NETLIST)
}

source [file join [file dirname [file normalize [info script]]] device_sizes.tcl]

set lines [read_lines $netlist]
file mkdir $out_dir
cd $out_dir

# TRANSISTORS
# one cell for each distinct size, named after the first instance that uses it
set transistors {
    mp_mirror     sg13_lv_pmos XMP_A
    ms_p          sg13_lv_pmos XMS_P
    mp_rep        sg13_lv_pmos XMP_REP
    mp_switch     sg13_lv_pmos XMP_LOOP
    mp_nor2       sg13_lv_pmos XMP_LL_0
    mp_nor3       sg13_lv_pmos XMP_L18_0
    mn_a          sg13_lv_nmos XMN_A
    mn_b          sg13_lv_nmos XMN_B
    mn_r          sg13_lv_nmos XMN_R
    ms_kick       sg13_lv_nmos XMS_KICK
    mn_gain_pass  sg13_lv_nmos XMN_GAIN_PASS
    mn_logic      sg13_lv_nmos XMN_GAIN_PULL
    mn_leg_all    sg13_lv_nmos XMN_LEG_ALL
    mn_leg_low    sg13_lv_nmos XMN_LEG_LOW
    mn_leg_18     sg13_lv_nmos XMN_LEG_18
    msw_leg_all   sg13_lv_nmos XMSW_LEG_ALL
    msw_leg_low   sg13_lv_nmos XMSW_LEG_LOW
    msw_leg_18    sg13_lv_nmos XMSW_LEG_18
}
foreach {cell generator instance} $transistors {
    set sizes [instance_sizes $lines $instance]
    draw_device $cell $generator [dict merge $mos_options [mos_parameters $sizes]]
}

# RESISTORS
foreach {cell instance} {r_ref XR_REF r_iso XR_ISO_N} {
    set sizes [instance_sizes $lines $instance]
    draw_device $cell rppd [list w [dict get $sizes w] l [dict get $sizes l] bar 0]
}

# DECOUPLING CAPACITORS
foreach {cell instance} {c_dec XC_DEC_N c_dec_p XC_DEC_P} {
    set sizes [instance_sizes $lines $instance]
    draw_device $cell cap_cmim [list w [dict get $sizes w] l [dict get $sizes l]]
}

quit -noprompt
