# ----------------------------------------------------------------------------
# final_route.tcl    Antennas and open nets of the routed counter
# ----------------------------------------------------------------------------

read_db $::env(FINAL_ODB)

check_antennas

# Signal nets of two or more pins without a wire
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
    if {[$net isSpecial] || [$net getSigType] in {POWER GROUND}} {
        continue
    }
    set pins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
    if {$pins > 1 && [$net getWire] eq "NULL"} {
        incr unrouted
    }
}
puts "Unrouted nets: $unrouted"
