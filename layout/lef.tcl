# ============================================================================
# lef.tcl    LEF abstract of a macro from its GDS, with Magic
# ============================================================================
# Run as: magic -dnull -noconsole -rcfile MAGICRC layout/lef.tcl CELL GDS LEF

set cell [lindex $argv end-2]
set gds  [lindex $argv end-1]
set lef  [lindex $argv end]

gds readonly true
gds read $gds
load $cell
select top cell

# Every label of the top cell is a pin, numbered in the subcircuit's order.
set order {vdd vss iin vref ibias range en out}
port makeall
foreach name $order {
    if {[catch {goto $name} message]} {
        puts stderr "lef.tcl: no label $name in $cell"
        exit 1
    }
}
set index 1
foreach name $order {
    goto $name
    select area label
    port index $index
    incr index
}

lef write $lef -hide
quit -noprompt
