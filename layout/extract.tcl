# cicada-lift pump: our own capacitance extraction, run from the worktree root in batch Magic after layout/pump.tcl
set out [file normalize build/layout]
cd $out
crashbackups stop
drc off
snap internal

# the pump's own labels: its pins and the probe labels on the slices' inner nets
set labels {}
set file [open pump.mag]
foreach line [split [read $file] \n] {
    if {[lindex $line 0] in {rlabel flabel}} {
        lappend labels [lrange $line 1 5] [lindex $line end]
    }
}
close $file

# Flat, as the sign-off extracts: a hierarchical extraction lumps the diffusion of a net on one finger.
# The subcells' labels are left out, since the same name in two slices would join their nets.
gds read pump.gds
load pump
flatten -nolabels pump_flat
load pump_flat
foreach {place text} $labels {
    box values {*}[lrange $place 1 4]
    label $text c [lindex $place 0]
}
select top cell

extract do local
extract no resistance
extract do aliases
extract all

# one device a finger here; layout/extracted.py merges the fingers with their summed junction areas
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice merge none
ext2spice -o pump.magic.spice pump_flat
quit -noprompt
