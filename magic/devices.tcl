# Run as: magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc magic/devices.tcl
# Writes one GDS a device into build/devices (or $::env(DEVICE_DIR)).

set out_dir build/devices
if {[info exists ::env(DEVICE_DIR)]} {
    set out_dir $::env(DEVICE_DIR)
}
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

# M1 HALVES AND DUMMIES
draw_device m1_half sg13_lv_nmos [dict merge $mos_options {w 5.0 l 0.13 nf 39}]
draw_device m1_dummy sg13_lv_nmos [dict merge $mos_options {w 5.0 l 0.13 nf 2}]

# FEEDBACK DEVICE
draw_device m2_pmos sg13_lv_pmos [dict merge $mos_options {w 5.0 l 0.13 nf 4}]

# COUPLING CAPACITOR AND GATE RESISTOR
draw_device cc_mim cap_cmim {w 14.0 l 14.0}
draw_device rb_rppd rppd {w 0.5 l 20.0 bar 0}

quit -noprompt
