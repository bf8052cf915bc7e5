# kisym test block: the detailed router's own DRC checker on the routed database, as a second
# count beside detailed_route_num_drvs.  The checker writes its report empty when it finds
# nothing, so the script also logs the checker's markers as the database holds them (their
# number, then each type's): kisym/signoff/openroad.py tells a clean run from one that stopped
# by these lines and holds the report against them.
#   openroad -no_init -exit flow/drt_check.tcl   (with KISYM_CONFIG=<run>/drt_check.tcl)

source $::env(KISYM_CONFIG)
read_db $cfg(odb)
set block [ord::get_db_block]
# The routed database keeps the router's own markers: dropped (in memory only), so that the
# markers after the check are the checker's.
foreach cat [$block getMarkerCategories] {
    odb::dbMarkerCategory_destroy $cat
}
drt::check_drc -output_file $cfg(report)
set cat [$block findMarkerCategory DRC]
if {$cat eq "NULL" || $cat eq ""} {
    error "drt::check_drc left no DRC marker category"
}
puts "kisym drt_check: markers [$cat getMarkerCount]"
foreach sub [$cat getMarkerCategories] {
    puts "kisym drt_check: type [$sub getName] [$sub getMarkerCount]"
}
