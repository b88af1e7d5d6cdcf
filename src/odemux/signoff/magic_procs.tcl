# Tcl procedures for odemux's Magic runs (extraction and LEF). Sourced by the script that
# odemux.signoff.magic writes; that script sets the arguments and calls one entry procedure.
# Every outcome the Python side must check is printed as a line starting with "ODEMUX ".

proc odemux_fail {msg} {
    puts stdout "ODEMUX ERROR $msg"
    flush stdout
    quit -noprompt
}

# Read the GDS and open the top cell. A missing top cell is an error: `load` would create an
# empty one and every later step would quietly work on nothing.
proc odemux_read {gds top} {
    gds read $gds
    if {[lsearch -exact [cellname list allcells] $top] < 0} {
        odemux_fail "top cell '$top' is not in $gds (cells: [cellname list allcells])"
    }
    load $top
    select top cell
    set bb [box values]
    if {[lindex $bb 0] == [lindex $bb 2] || [lindex $bb 1] == [lindex $bb 3]} {
        odemux_fail "top cell '$top' in $gds has no geometry"
    }
    box 0 0 0 0
}

# Copy the top cell flat into a new cell and give it the top cell's name, so the extracted
# netlist holds only device calls (a PCell subcircuit such as rppd would shadow the kit model).
proc odemux_flatten {top} {
    flatten ${top}__odemux_flat
    load ${top}__odemux_flat
    cellname delete $top
    cellname rename ${top}__odemux_flat $top
    load $top
    box 0 0 0 0
}

# Make the label `name` a port if it is a plain label (a label on a .pin layer already is one).
# The port order of the netlist is set on the Python side, so existing indices stay as read.
proc odemux_port {name} {
    if {[port $name exists] != 1} {
        box 0 0 0 0
        findlabel $name
        port make
    }
    if {[port $name exists] != 1} {
        odemux_fail "no label '$name' in the layout: it cannot become a port"
    }
}

# The flattened top cell, its ports made, extracted in the style ngspice(<variant>).
proc odemux_extract_flat {gds top variant ports} {
    odemux_read $gds $top
    odemux_flatten $top
    foreach p $ports {
        odemux_port $p
    }
    extract style ngspice($variant)
    # Prints 'The current style is "ngspice(<variant>)".' -- checked on the Python side.
    extract style
    extract do local
    extract all
}

proc odemux_extract {gds top variant ports resist} {
    odemux_extract_flat $gds $top $variant $ports
    ext2spice format ngspice
    ext2spice subcircuit top on
    ext2spice cthresh 0
    ext2spice rthresh 0
    if {$resist} {
        # The lumped netlist first: its capacitances are the reference the Python side uses to
        # undo extresist's double counting of coupling capacitance (see magic.py).
        ext2spice -o ${top}_lumped.spice
        ext2sim labels on
        ext2sim
        extresist tolerance 10
        extresist all
        ext2spice extresist on
    }
    ext2spice -o ${top}.spice
    puts stdout "ODEMUX DONE extract"
}

# pins: flat list of name class use (Magic's lower-case port class and use words).
proc odemux_lef {gds top pins lef} {
    odemux_read $gds $top
    # GDS read turns a prBoundary (189/4) into the FIXED_BBOX property; LEF SIZE comes from it.
    set fb [property FIXED_BBOX]
    if {[llength $fb] != 4} {
        odemux_fail "top cell '$top' has no prBoundary (189/4): the LEF SIZE would be the geometry's bounding box"
    }
    puts stdout "ODEMUX BOUNDARY $fb"
    foreach {name cls use} $pins {
        odemux_port $name
        port $name class $cls
        port $name use $use
        puts stdout "ODEMUX PIN $name [port $name class] [port $name use]"
    }
    lef write $lef
    puts stdout "ODEMUX DONE lef"
}

# Magic's own DRC of the top cell and everything under it in one of the kit's DRC styles: the
# count of error tiles and each rule's text with its count. (Not flattened: Magic crashed checking
# the renamed flat copy.)
proc odemux_drc {gds top style} {
    odemux_read $gds $top
    drc style $style
    drc on
    select top cell
    drc check
    drc catchup
    puts stdout "ODEMUX DRC COUNT [drc list count total]"
    foreach {why boxes} [drc listall why] {
        puts stdout "ODEMUX DRC WHY [llength $boxes] $why"
    }
    puts stdout "ODEMUX DONE drc"
}

# The netlist a second LVS engine compares: the flattened top cell's devices and nets, without
# parasitics (ext2spice lvs), the kit devices as calls of their subcircuits.
proc odemux_lvs_netlist {gds top ports out} {
    odemux_extract_flat $gds $top {} $ports
    ext2spice lvs
    ext2spice -o $out
    puts stdout "ODEMUX DONE lvs netlist"
}
