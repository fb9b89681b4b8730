# Magic extraction of one Birdiv cell (or a kit cell, for reference benches).
# Run by extract/extract.py as:
#   magic -dnull -noconsole -rcfile <kit magicrc> extract.tcl
# with the environment carrying EXT_GDS, EXT_CELL, EXT_OUT (a directory) and
# EXT_MODE: "c" (capacitance to substrate and coupling, no resistance),
# "rc" (also wire resistance, to show it does not matter; see
# docs/characterisation.md) or "lvs" (devices and connectivity only).
# Cell labels are kept as ports so the netlist is a subcircuit with the
# cell's pins; the VSS rail and the substrate are one node (Magic calls the
# substrate "sub"; every p-tap ties it to VSS).
set gds  $::env(EXT_GDS)
set cell $::env(EXT_CELL)
set out  $::env(EXT_OUT)
set mode $::env(EXT_MODE)

gds read $gds
load $cell
select top cell
# Internal nets have no text in the GDS; name them after the schematic so
# that benches and fault injection can address X, QB, ... (one label on a
# Metal1 shape of each net, written by extract.py from the cell's .route).
if {[info exists ::env(EXT_LABELS)] && $::env(EXT_LABELS) != ""} {
    source $::env(EXT_LABELS)
}
cd $out
extract path $out
extract style ngspice()
extract do local
extract all
if {$mode == "rc"} {
    extract do resistance
    extract all
    extresist tolerance 1
    extresist all
}
ext2spice default
ext2spice format ngspice
ext2spice subcircuit top on
ext2spice global off
if {$mode == "lvs"} {
    ext2spice lvs
} else {
    ext2spice cthresh 0
    ext2spice rthresh 0
}
if {$mode == "rc"} {
    ext2spice extresist on
}
ext2spice -o $out/$cell.spice
quit -noprompt
