# Run as: magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc magic/extract.tcl

set gds build/gds/lna_core.gds
if {[info exists ::env(EXTRACT_GDS)]} {
    set gds $::env(EXTRACT_GDS)
}
set top lna_core
if {[info exists ::env(EXTRACT_TOP)]} {
    set top $::env(EXTRACT_TOP)
}
set out_dir build/extract
if {[info exists ::env(EXTRACT_DIR)]} {
    set out_dir $::env(EXTRACT_DIR)
}

# GDS STRUCTURE NAMES
proc gds_structures {path} {
    set handle [open $path rb]
    set data [read $handle]
    close $handle

    set names {}
    set position 0
    set size [string length $data]
    while {$position + 4 <= $size} {
        binary scan $data @${position}Sucu length type
        if {$length < 4} {
            error "$path is not a GDS file (record of $length bytes at byte $position)"
        }
        if {$type == 0x06} {
            lappend names [string trimright [string range $data [expr {$position + 4}] [expr {$position + $length - 1}]] "\0"]
        }
        if {$type == 0x04} {
            break
        }
        incr position $length
    }
    return $names
}

proc extract_top {gds top} {
    crashbackups stop
    drc off

    # Every cell below the top is flattened while the GDS is read, before
    # Magic's layer operations. The rppd bodies need the EXTBlock drawn in the
    # top cell, and couplings between device strips and top wiring are only
    # found on one flat plane.
    set structures [gds_structures $gds]
    if {[lsearch -exact $structures $top] < 0} {
        error "$gds has no cell $top (cells: $structures)"
    }
    foreach name $structures {
        if {$name ne $top} {
            gds flatglob $name
        }
    }
    gds read $gds
    if {[cellname list exists $top] eq "0"} {
        error "Magic read no cell $top from $gds"
    }
    load $top
    select top cell
    expand

    # RC EXTRACTION
    extract do local
    extract all
    extresist simplify off
    extresist threshold 0
    extresist tolerance 1e-6
    extresist all

    # NETLISTS
    # The RC netlist must not be used for capacitance. extresist adds every
    # coupling capacitance to the ground capacitance of both nets, while the
    # couplings of labelled nets stay in as well, and an unlabelled net loses
    # its couplings and its own ground capacitance. The C netlist from the
    # same .ext is written next to it.
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice cthresh 0
    ext2spice extresist on
    ext2spice -o $top.spice
    ext2spice extresist off
    ext2spice -o ${top}_c.spice
}

set gds [file normalize $gds]
file mkdir $out_dir
cd $out_dir
file delete -force $top.spice ${top}_c.spice

# Magic's Tcl has no clock command, so the run is timed with time.
if {[catch {time {extract_top $gds $top}} elapsed]} {
    puts stderr "extract: $elapsed"
    exit 1
}
foreach netlist [list $top.spice ${top}_c.spice] {
    if {![file exists $netlist] || [file size $netlist] == 0} {
        puts stderr "extract: Magic wrote no netlist [file normalize $netlist]"
        exit 1
    }
}
puts "extract: $top in [format %.1f [expr {[lindex $elapsed 0] / 1e6}]] s"
quit -noprompt
