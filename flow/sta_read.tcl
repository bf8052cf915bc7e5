# kisym: the readers flow/sta.tcl applies to OpenSTA's report text, apart so that a test can feed
# them text.  Each returns a number, "none" (nothing to measure) or "unparsed" (the text does not
# read as expected; kisym/signoff/openroad.py then takes the STA as not run), never a 0 for a
# text it could not read.

# Drivers without parasitics, less the supply ports (they carry no signal parasitics), from
# report_parasitic_annotation -report_unannotated: "Found N unannotated drivers." and its N
# names, then "Found M partially unannotated drivers." and its M drivers (one space in), each
# with its unannotated loads (two spaces in).  Names that do not add up to the counts: unparsed.
proc unannotated_count {ann supplies} {
    set lines [split $ann "\n"]
    set i [lsearch -regexp $lines {^Found \d+ unannotated drivers\.$}]
    set j [lsearch -regexp $lines {^Found \d+ partially unannotated drivers\.$}]
    if {$i < 0 || $j < $i} { return unparsed }
    regexp {\d+} [lindex $lines $i] n_un
    regexp {\d+} [lindex $lines $j] n_part
    set names [lsearch -all -inline -not -exact [lrange $lines [expr {$i + 1}] [expr {$j - 1}]] ""]
    set part [lsearch -all -inline -regexp [lrange $lines [expr {$j + 1}] end] {^ \S}]
    set rest [lsearch -all -inline -not -regexp [lrange $lines [expr {$j + 1}] end] {^(  ?\S.*)?$}]
    if {[llength $names] != $n_un || [llength $part] != $n_part || [llength $rest]} {
        return unparsed
    }
    set n $n_part
    foreach w $names {
        if {![regexp {^ \S+$} $w]} { return unparsed }
        if {[lsearch -exact $supplies [string trim $w]] < 0} { incr n }
    }
    return $n
}
# A number a regexp took from a report (or none), else unparsed.
proc number_or_unparsed {v} {
    if {$v eq "none" || [string is double -strict $v]} { return $v }
    return unparsed
}
# report_clock_skew -setup / -hold: its "<value> setup skew" line; none without a clock.
proc skew_value {txt kind clocks} {
    if {$clocks == 0} { return none }
    if {![regexp -line "^\\s*(\\S+) $kind skew\\s*\$" $txt -> v]} { return unparsed }
    return [number_or_unparsed $v]
}
# report_clock_latency: the rising edge's "<min> <max> latency" line; {none none} without a
# clock.
proc latency_values {txt clocks} {
    if {$clocks == 0} { return {none none} }
    if {![regexp {rise -> rise\n.*?\n-+\n\s*(\S+)\s+(\S+) latency\n} $txt -> lo hi]} {
        return {unparsed unparsed}
    }
    return [list [number_or_unparsed $lo] [number_or_unparsed $hi]]
}
# report_check_types -max_slew / -max_capacitance: the worst-pin report (``worst``) and the
# violator list (``list``) -> the number of violators.  The violator list leaves out a pin whose
# slack is within OpenSTA's fuzzy zero (1e-15 in SI: 1 fF of capacitance), while the worst-pin
# report still says VIOLATED; such a pin counts too.  The worst-pin report always names one pin
# (the Liberty sets a limit on every pin) with MET or VIOLATED: without that line, or with a
# violator listed under a MET worst pin, the count is unparsed.
proc limit_count {worst list} {
    set pin {^\S+\s+\S+\s+\S+\s+\S+\s+\((MET|VIOLATED)\)\s*$}
    if {[regexp -all -line $pin $worst] != 1} { return unparsed }
    regexp -line $pin $worst -> verdict
    set n [regexp -all -line $pin $list]
    if {$n != [regexp -all {\(VIOLATED\)} $list]} { return unparsed }
    if {$verdict eq "VIOLATED" && $n == 0} { return 1 }
    if {$verdict eq "MET" && $n > 0} { return unparsed }
    return $n
}
