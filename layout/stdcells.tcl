# Extract the kit's drawn standard cells, with the capacitance of their own
# wiring, for the control logic's transistor netlist. Run by make (rtl/rtl.mk):
#   magic -dnull -noconsole -rcfile <kit magicrc> layout/stdcells.tcl
# with CELLS (names, space separated) and OUT (a folder) in the environment.
# Each cell becomes OUT/<cell>.spice, a subcircuit whose pins are its labels;
# scripts/stdcell_netlist.py then puts the pins in the kit's order.
set gds "$env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"
set out $env(OUT)
gds readonly true
gds read $gds
foreach cell $env(CELLS) {
    load $cell
    select top cell
    extract path $out
    extract all
    ext2spice lvs
    ext2spice cthresh 0
    ext2spice subcircuit top on
    ext2spice -p $out -o $out/$cell.spice
    puts "stdcells: $cell extracted"
}
quit -noprompt
