# kisym test block: the detailed router's own DRC checker on the routed database, as a second
# count beside detailed_route_num_drvs.  With cfg(damage) set, a box of a new net is laid across
# a signal pin and the start of its route first, on the pin's own layer unless
# cfg(damage_layer) names one (the failing twin: the count must see the short).
#   openroad -no_init -exit flow/drt_check.tcl   (with KISYM_CONFIG=<run>/drt_check.tcl)

source $::env(KISYM_CONFIG)
read_db $cfg(odb)
if {$cfg(damage)} {
    set block [ord::get_db_block]
    set bterm [$block findBTerm $cfg(damage_pin)]
    if {$cfg(damage_layer) eq ""} {
        set layer [[lindex [[lindex [$bterm getBPins] 0] getBoxes] 0] getTechLayer]
    } else {
        set layer [[ord::get_db_tech] findLayer $cfg(damage_layer)]
    }
    set bb [$bterm getBBox]
    set net [odb::dbNet_create $block kisym_twin]
    $net setSpecial
    set sw [odb::dbSWire_create $net ROUTED]
    odb::dbSBox_create $sw $layer [expr {[$bb xMin] - 1000}] [expr {[$bb yMin] - 1000}] \
        [expr {[$bb xMax] + 1000}] [expr {[$bb yMax] + 1000}] STRIPE
}
drt::check_drc -output_file $cfg(report)
