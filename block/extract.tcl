# Flat netlist of the merged ovtempo_rings GDS with parasitic capacitance, run in build/block/extract

set build [file normalize [expr {[info exists env(OVT_BUILD)] ? $env(OVT_BUILD) : "build"}]]
set design ovtempo_rings
set gds [file join $build block $design.gds]
set spice [file join $build block $design.spice]

crashbackups stop
drc off

# Magic exits with 0 after a Tcl error in its script, so every error is caught and
# printed on a line starting with "Error", which the Makefile looks for.
if {[catch {
    if {![file isfile $gds]} {
        error "no $gds"
    }
    file delete -force $spice
    gds read $gds
    if {[lsearch -exact [cellname list allcells] $design] < 0} {
        error "$gds holds no cell $design"
    }
    load $design
    select top cell
    expand

    # capacitance to substrate and coupling, no resistance
    extract do local
    extract do capacitance
    extract do coupling
    extract no resistance
    extract all

    # one flat deck, every coupling capacitor kept
    ext2spice format ngspice
    ext2spice hierarchy off
    ext2spice cthresh 0
    ext2spice -o $spice
    if {![file isfile $spice]} {
        error "ext2spice wrote no $spice"
    }
} problem]} {
    puts "Error: $problem"
}
quit -noprompt
