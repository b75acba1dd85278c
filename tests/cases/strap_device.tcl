# Run as: magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc strap_device.tcl
# with STRAP_DIR set; writes STRAP_DIR/strap_device.gds.

crashbackups stop
drc off
cd $::env(STRAP_DIR)
load strap_device -silent
box 0 0 0 0
sg13g2::sg13_lv_nmos_draw [dict merge [sg13g2::sg13_lv_nmos_defaults] \
    {w 5 l 0.15 nf 1 guard 0 conn_gates 1 gtc 1 gbc 1 viasrc 0 viadrn 0 viagate 0}]
save strap_device
gds write strap_device.gds
quit -noprompt
