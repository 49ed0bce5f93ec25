# EXTRACT_CELL=ota1 magic -dnull -noconsole -rcfile ... layout/extract.tcl, from the project root
# writes build/extracted_own/CELL/magic.spice with subcircuit CELL_flat for layout/extract_netlist.py

crashbackups stop
drc off

if {![info exists env(EXTRACT_CELL)]} {
    puts stderr "EXTRACT_CELL must name the cell"
    quit -noprompt
}
set cell $env(EXTRACT_CELL)
set root [pwd]
if {![file exists $root/build/layout/$cell.gds]} {
    puts stderr "no build/layout/$cell.gds"
    quit -noprompt
}

gds read $root/build/layout/$cell.gds
if {[cellname list exists $cell] eq 0} {
    puts stderr "$cell is not in build/layout/$cell.gds"
    quit -noprompt
}

# the kit's devices are subcells; only a flat cell gives every finger its own share of the
# junction areas, where a hierarchical one lumps a whole net's diffusion onto one device
load $cell
flatten ${cell}_flat
load ${cell}_flat
select top cell

file mkdir $root/build/extracted_own/$cell
cd $root/build/extracted_own/$cell

extract do local
extract no resistance
extract all

# fingers are merged afterwards: magic's own merge keeps the first finger's junction areas
# times m, which puts o1p and o1n of ota1 28% apart
ext2spice format ngspice
ext2spice scale off
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice merge none
# everything but rounding noise; extract_netlist.py lumps the small coupling capacitors
ext2spice cthresh 0.01
ext2spice -o magic.spice

puts "EXTRACTED $cell"
quit -noprompt
