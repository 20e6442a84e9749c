set root [file normalize [file dirname [info script]]/..]
set library $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/mag
file mkdir $root/build/kit_cells
cd $root/build/kit_cells
drc off

# the kit's standard cells as drawn, with junction areas and every coupling capacitance, so that a
# schematic that instances them sees what the kit's plain netlists leave out
foreach cell $::env(KIT_CELLS) {
    set name sky130_fd_sc_hd__$cell
    if {![file exists $library/$name.mag]} {
        puts "no layout of $name in $library"
        exit 1
    }
    load $library/$name.mag
    select top cell
    extract path [pwd]
    extract all
    ext2spice format ngspice
    ext2spice cthresh 0
    ext2spice subcircuit top on
    ext2spice -o $name.spice
    if {![file exists $name.spice]} {
        puts "no netlist extracted from $name"
        exit 1
    }
}
quit -noprompt
