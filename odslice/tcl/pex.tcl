# odslice RC extraction (Magic, kit magicrc). Run twice in the work directory by odslice/verify/pex.py:
#   ODSLICE_PHASE=extract|netlist ODSLICE_GDS=path/CELL.gds ODSLICE_CELL=CELL ODSLICE_PINS='A Y VSS ..' \
#   magic -dnull -noconsole -rcfile KIT.magicrc pex.tcl
# Phase extract writes CELL.ext; pex.py then sorts its coupling-capacitance lines (Magic writes them in an order
# that follows heap addresses, and extresist sums them in file order); phase netlist reads that .ext and writes
# CELL.spice (R + C + devices, extresist) and CELL_lvs.spice (devices only, for netgen).
# ODSLICE_NO_RESIST=1 (set by pex.py only for a cell whose CDL holds diodes and no MOS transistor, i.e. ANTENNA_X1):
# no resistance extraction (extract do resistance / extresist), C and devices only; pex.py says why.
set gds  $::env(ODSLICE_GDS)
set cell $::env(ODSLICE_CELL)
gds read $gds
load $cell
# Make every CDL pin label a port. Magic's GDS reader makes a port only where a pin text sits on a
# rectangular pin shape (8/2, 10/2, ...); labels on non-rectangular (e.g. lclayout's plus-shaped) Metal2 pins
# stay plain labels and the pins would drop out of the .subckt. Labels that already are ports are left alone.
if {[info exists ::env(ODSLICE_PINS)]} {
    foreach name $::env(ODSLICE_PINS) {
        if {[catch {goto $name} err]} { puts "odslice: no label $name in $cell" ; continue }
        catch {port make}
    }
}
select clear
select top cell
set resist [expr {![info exists ::env(ODSLICE_NO_RESIST)]}]
if {$resist} { extract do resistance }
if {$::env(ODSLICE_PHASE) eq "extract"} {
    extract all
    quit -noprompt
}
ext2sim labels on
ext2sim
extresist tolerance 10
if {$resist} { extresist all }
ext2spice lvs
ext2spice cthresh 0
ext2spice rthresh 0
ext2spice extresist [expr {$resist ? "on" : "off"}]
ext2spice
# device-only netlist of the same extraction for LVS
ext2spice extresist off
ext2spice -o ${cell}_lvs.spice
quit -noprompt
