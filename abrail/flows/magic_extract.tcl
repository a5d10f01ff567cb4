# Parasitic extraction (R and C) of one GDS cell with Magic and the kit's tech.
#
# Sourced, from a copy beside it, by the script that abrail/flows/pex.py writes into Magic's
# pinned working folder, which first sets the array pex: gds, top, out (netlist file), resist
# (0 or 1), tolerance (extresist).
# Magic exits 0 after a Tcl error in a script, with nothing done, so every step runs inside
# a catch that exits 3, and the runner also requires the end marker.

proc pex_run {} {
    global pex
    gds read $pex(gds)
    # load would silently make a new empty cell for an unknown name.
    if {[lsearch -exact [cellname list allcells] $pex(top)] < 0} {
        error "no cell $pex(top) in $pex(gds)"
    }
    load $pex(top)
    select top cell
    # Flat, so the PCells' devices and the wiring extract as one cell. -dotoplabels keeps the
    # top cell's labels only: the PCells' own labels (ptap1 sub!, ntap1 well) became extra
    # ports shorted to VSS and VDD, and extresist then crashed (signal 11).
    flatten -dotoplabels abrail_pex_flat
    load abrail_pex_flat
    cellname delete $pex(top)
    cellname rename abrail_pex_flat $pex(top)
    select top cell
    port makeall
    extract path .
    extract all
    if {$pex(resist)} {
        # extresist needs the .sim and .nodes files of ext2sim, with the label names.
        ext2sim labels on
        ext2sim
        extresist tolerance $pex(tolerance)
        extresist all
        ext2spice extresist on
    }
    ext2spice format ngspice
    ext2spice subcircuit top on
    ext2spice cthresh 0
    ext2spice -o $pex(out)
}

if {[catch pex_run err]} {
    puts stderr "ABRAIL-PEX-FAILED: $err"
    exit 3
}
puts "ABRAIL-PEX-DONE"
quit -noprompt
