set cell $::env(EXTRACT_CELL)
set layout [file join $::env(EXTRACT_LAYOUTS) $cell.mag]

# Magic creates an empty cell when load finds no file, so a missing layout is stopped here instead.
if {![file readable $layout]} {
    puts stderr "extract.tcl: no layout $layout"
    quit -noprompt
}

drc off
load $layout
select top cell

# capacitance only, into the run folder
extract path [pwd]
extract all

# coupling capacitors kept whatever their size, device sizes and areas as extracted
ext2spice format ngspice
ext2spice scale off
ext2spice cthresh 0
ext2spice rthresh infinite
ext2spice merge none
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice -o $::env(EXTRACT_OUTPUT)

quit -noprompt
