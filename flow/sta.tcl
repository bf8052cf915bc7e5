# kisym test block: OpenSTA at every spec corner with the routed block's extracted SPEF.
# Values come from config.tcl (written by kisym/block.py from spec.yaml); results go to
# results.txt as "key corner value" lines for kisym/signoff/openroad.py.  A value is a number,
# "none" (nothing to measure: no clock, no path) or "unparsed" (OpenSTA's report did not read as
# this script expects; the reader takes the run as not run).
#   sta -no_init -exit flow/sta.tcl   (with KISYM_CONFIG=<run>/sta_config.tcl)

source $::env(KISYM_CONFIG)
# the readers of OpenSTA's report text
source [file join [file dirname [info script]] sta_read.tcl]
set res [open $cfg(out)/results.txt w]

define_corners {*}$cfg(corners)
foreach corner $cfg(corners) {
    read_liberty -corner $corner $cfg(lib,$corner)
}
read_verilog $cfg(verilog)
link_design $cfg(top)
foreach corner $cfg(corners) {
    read_spef -corner $corner $cfg(spef,$corner)
}
read_sdc $cfg(sdc)
# A clock with a source pin reaches the cells through the routed clock net.
foreach clk [all_clocks] {
    if {[llength [get_property $clk sources]] > 0} {
        set_propagated_clock $clk
    }
    puts $res "clock_period all [get_property $clk period]"
}
if {[llength [all_clocks]] == 0} { puts $res "clock_period all none" }
set_timing_derate -late $cfg(derate_late)
set_timing_derate -early $cfg(derate_early)
puts $res "late all $cfg(derate_late)"
puts $res "early all $cfg(derate_early)"

# The most paths asked of one path group; a group that returns as many may have been cut.
set MAX_PATHS 100000

# The paths of one path group at one corner, one per endpoint.  An unknown group would give
# every group's paths (with a warning only), so only a group OpenSTA has is asked for.
proc group_paths {corner delay group count} {
    if {[lsearch -exact [sta::path_group_names] $group] < 0} { return {} }
    return [find_timing_paths -path_group [list $group] -path_delay $delay -scenes $corner \
                -group_path_count $count -endpoint_path_count 1]
}
# Setup and hold: the path groups of timing_groups (the clocks' own: flop to flop, port to
# flop, flop or port to port; and any other constrained group), not the asynchronous group
# (recovery and removal, below) that worst_slack would mix in.
# Every endpoint's path is asked for: asked for fewer, OpenSTA 3.1 left out the worst (a hold
# path under a set_min_delay to one output port of the routed block came only with all 93).
proc clock_worst {corner delay} {
    global MAX_PATHS
    set worst 1e30
    foreach g [timing_groups] {
        set paths [group_paths $corner $delay $g $MAX_PATHS]
        if {[llength $paths] >= $MAX_PATHS} { return unparsed }
        foreach p $paths {
            set s [get_property $p slack]
            if {$s < $worst} { set worst $s }
        }
    }
    return $worst
}
# Setup and hold again, endpoint by endpoint: each endpoint of the groups' paths once, at its
# worst slack; returns {endpoints violators}.  A query apart from clock_worst's, so that the
# reader can hold the worst slack against the count of negative ones.
proc endpoint_count {corner delay groups} {
    global MAX_PATHS
    set slack [dict create]
    foreach g $groups {
        set paths [group_paths $corner $delay $g $MAX_PATHS]
        if {[llength $paths] >= $MAX_PATHS} { return {unparsed unparsed} }
        foreach p $paths {
            set pin [get_full_name [get_property $p endpoint]]
            set s [get_property $p slack]
            if {![dict exists $slack $pin] || $s < [dict get $slack $pin]} {
                dict set slack $pin $s
            }
        }
    }
    set viol 0
    dict for {pin s} $slack { if {$s < 0} { incr viol } }
    return [list [dict size $slack] $viol]
}
# The path groups setup and hold are read from: each clock's own, and every other group
# OpenSTA forms (its "path delay" group of set_max_delay/set_min_delay paths, its "gated clock"
# group), so that no constrained path goes unread; only the asynchronous group (recovery and
# removal, below) and the unconstrained paths are left out.
proc timing_groups {} {
    set out {}
    foreach g [sta::path_group_names] {
        if {$g ne "asynchronous" && $g ne "unconstrained"} { lappend out $g }
    }
    foreach clk [all_clocks] {
        if {[lsearch -exact $out [get_name $clk]] < 0} { lappend out [get_name $clk] }
    }
    return $out
}
# A report command's text.
proc report_text {cmd} {
    sta::redirect_string_begin
    set failed [catch {uplevel 1 $cmd} msg]
    set txt [sta::redirect_string_end]
    if {$failed} { error $msg }
    return $txt
}
foreach corner $cfg(corners) {
    foreach {key delay} {setup max hold min} {
        puts $res "${key}_slack $corner [clock_worst $corner $delay]"
        lassign [endpoint_count $corner $delay [timing_groups]] n viol
        puts $res "${key}_checked $corner $n"
        puts $res "${key}_violations $corner $viol"
    }
    # Recovery (max) and removal (min) of the asynchronous clear/preset pins against the clock:
    # OpenSTA's asynchronous path group.  Every pin checked once; the worst slack and the
    # pins whose slack is negative.
    foreach {key delay} {recovery max removal min} {
        set paths [group_paths $corner $delay asynchronous $MAX_PATHS]
        if {[llength $paths] >= $MAX_PATHS} {
            foreach f {slack checked violations} { puts $res "${key}_$f $corner unparsed" }
            continue
        }
        set pins {}
        set worst 1e30
        set viol 0
        foreach p $paths {
            set pin [get_full_name [get_property $p endpoint]]
            if {[lsearch -exact $pins $pin] >= 0} { continue }
            lappend pins $pin
            set s [get_property $p slack]
            if {$s < $worst} { set worst $s }
            if {$s < 0} { incr viol }
        }
        puts $res "${key}_slack $corner $worst"
        puts $res "${key}_checked $corner [llength $pins]"
        puts $res "${key}_violations $corner $viol"
    }
    set rpt $cfg(out)/sta.$corner.rpt
    # Drivers without parasitics from this corner's SPEF: the STA must not fall back to none.
    set ann [report_text {report_parasitic_annotation -report_unannotated}]
    set fh [open $rpt w]
    puts $fh $ann
    close $fh
    puts $res "unannotated $corner [unannotated_count $ann $cfg(supplies)]"
    report_checks -scenes $corner -path_delay max -fields {slew capacitance} -digits 4 >> $rpt
    report_checks -scenes $corner -path_delay min -fields {slew capacitance} -digits 4 >> $rpt
    if {[lsearch -exact [sta::path_group_names] asynchronous] >= 0} {
        report_checks -scenes $corner -path_group asynchronous -path_delay min_max \
            -fields {slew capacitance} -digits 4 >> $rpt
    }
    report_check_types -scenes $corner -max_slew -max_capacitance -digits 4 >> $rpt
    # The skew the sign-off sees (derates applied): worst launch/capture pair of the setup and
    # of the hold checks, as report_clock_skew prints it.
    foreach kind {setup hold} {
        set txt [report_text [list report_clock_skew -$kind -scenes $corner -digits 4]]
        set fh [open $rpt a]
        puts $fh $txt
        close $fh
        puts $res "skew_$kind $corner [skew_value $txt $kind [llength [all_clocks]]]"
    }
}
# Slew and capacitance limits (the Liberty's) per corner: violators listed by the report.
# The violator list leaves out a pin whose slack is within OpenSTA's fuzzy zero (1e-15 in SI:
# 1 fF of capacitance), while the worst-pin report still says VIOLATED; such a pin counts too.
proc limit_violators {corner flag} {
    set worst [report_text [list report_check_types -scenes $corner $flag -digits 4]]
    set list [report_text [list report_check_types -scenes $corner $flag -violators -digits 4]]
    return [limit_count $worst $list]
}
foreach corner $cfg(corners) {
    foreach {key flag} {max_slew_violations -max_slew max_cap_violations -max_capacitance} {
        puts $res "$key $corner [limit_violators $corner $flag]"
    }
}
# The clock tree's own spread at each corner: latest less earliest clock arrival over the
# clock pins of the sequential cells, rising edge, with no derate (the spread of the tree as
# built, the figure R7.1 measures on a macro).
set_timing_derate -late 1.0
set_timing_derate -early 1.0
foreach corner $cfg(corners) {
    set txt [report_text [list report_clock_latency -scenes $corner -digits 4]]
    set fh [open $cfg(out)/sta.$corner.rpt a]
    puts $fh "no derate:\n$txt"
    close $fh
    lassign [latency_values $txt [llength [all_clocks]]] lo hi
    puts $res "latency_min $corner $lo"
    puts $res "latency_max $corner $hi"
}
close $res
