# LEF abstract of the front-end, written by Magic from the built GDS.
# Run from the project's root by `make lef`, with the kit's magicrc as -rcfile.

set source build/gds/tia.gds
set target build/lef/tia.lef

# Magic goes on with an empty cell after a failed read, so each step is checked.
proc fail {message} {
    puts stderr "tia_lef: $message"
    exit 1
}

if {[tech name] ne "ihp-sg13g2"} {
    fail "the kit's Magic technology is not loaded"
}
if {![file readable $source]} {
    fail "no layout at $source"
}
gds read $source
if {[cellname list exists tia] eq "0"} {
    fail "$source holds no cell tia"
}
load tia
select top cell

# pins in the schematic's order
set index 1
foreach {name class use} {
    in  input  analog
    out output analog
    pd  input  signal
    vdd inout  power
    vss inout  ground
} {
    if {[port $name index] eq ""} {
        fail "$source has no port $name"
    }
    port $name index $index
    port $name class $class
    port $name use $use
    incr index
}

# A pin is only its labelled pin shape, and all other metal, the pins' own
# nets included, is written as obstruction. With -hide the metal of a pin's
# net inside the cut-out around that pin would be under neither.
file mkdir [file dirname $target]
file delete -force $target
lef write $target -pinonly
if {![file exists $target]} {
    fail "Magic wrote no $target"
}
quit -noprompt
