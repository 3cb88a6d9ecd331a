# Magic's own extraction of wires.gds, cell wires, into wires.spice with every capacitor kept
gds read wires.gds
load wires
extract all
ext2spice cthresh 0
ext2spice -o wires.spice
quit -noprompt
