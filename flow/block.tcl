# kisym test block: floorplan, taps, power, placement, routing, parasitics, netlists.
# Plain Tcl for OpenROAD.  Every value comes from config.tcl (written by kisym/block.py from
# spec.yaml and the platform); this script holds no figure of its own.
#   openroad -no_init -exit -threads N flow/block.tcl   (with KISYM_CONFIG=<run>/config.tcl)

source $::env(KISYM_CONFIG)
set_thread_count $cfg(threads)

proc stamp {step} {
    global cfg
    set fh [open $cfg(out)/steps.log a]
    puts $fh "$step [clock milliseconds]"
    close $fh
}

# Supply pins (LEF USE POWER/GROUND) of placed instances that are on no net, logged per stage
# as "stage count": before global_connect the new fillers' pins are open (the twin), after it
# there must be none (Netgen would see _noconnect_ nets, the router unconnected rails).
proc unpowered {stage} {
    global cfg
    set n 0
    foreach inst [[ord::get_db_block] getInsts] {
        foreach it [$inst getITerms] {
            set type [[$it getMTerm] getSigType]
            if {($type eq "POWER" || $type eq "GROUND") && [$it getNet] eq "NULL"} {
                incr n
            }
        }
    }
    set fh [open $cfg(out)/unpowered.log a]
    puts $fh "$stage $n"
    close $fh
}

stamp start
read_lef $cfg(tech_lef)
read_lef $cfg(cell_lef)
read_liberty $cfg(lib)
read_verilog $cfg(verilog)
link_design $cfg(top)
read_sdc $cfg(sdc)
source $cfg(rc_tcl)
set_wire_rc -signal -layer met2
set_wire_rc -clock -layer met2

# Power: pins of every cell (and of cells added later) onto the two supply nets.
add_global_connection -net VPWR -inst_pattern {.*} -pin_pattern {^VPWR$} -power
add_global_connection -net VPWR -inst_pattern {.*} -pin_pattern {^VPB$}
add_global_connection -net VGND -inst_pattern {.*} -pin_pattern {^VGND$} -ground
add_global_connection -net VGND -inst_pattern {.*} -pin_pattern {^VNB$}

initialize_floorplan -site $cfg(site) -utilization $cfg(utilization) -core_space $cfg(core_space)
source $cfg(tracks_tcl)
stamp floorplan

# A row must start and end in a TAP (the inverter's nwell stops at its own edge), and taps
# stand at most tap_distance apart (latch-up).
tapcell -tapcell_master $cfg(tap) -endcap_master $cfg(tap) -distance $cfg(tap_distance)
stamp tapcell

place_pins -hor_layers $cfg(pin_hor) -ver_layers $cfg(pin_ver)

global_connect
set_voltage_domain -power VPWR -ground VGND
define_pdn_grid -name grid -pins $cfg(strap_layer)
add_pdn_stripe -grid grid -layer met1 -width $cfg(rail_width) -followpins
add_pdn_stripe -grid grid -layer $cfg(strap_layer) -width $cfg(strap_width) \
    -pitch $cfg(strap_pitch) -offset $cfg(strap_offset) -extend_to_core_ring
add_pdn_connect -grid grid -layers [list met1 $cfg(strap_layer)]
pdngen
stamp pdn

global_placement
detailed_placement
stamp place

# The clock tree: OpenROAD CTS built from the library's clock buffers (cells whose description
# says CLOCKCELL, weakest first, the strongest as the root buffer) and nothing else (no dummy
# loads), long wires from the clock port repaired, the clock propagated from here on, the new
# buffers legalized into the rows.  The resizer takes the clock cells as data buffers too (its
# longest-wire estimate needs one): no cell name is a clock-buffer pattern, and this run's
# Liberty has no is_clock_cell (kisym/block.py pnr_liberty).
if {$cfg(cts)} {
    set_cts_config -clock_buffer_string $cfg(no_cell)
    clock_tree_synthesis -buf_list $cfg(cts_buffers) -root_buf $cfg(cts_root) -dont_use_dummy_load
    repair_clock_nets
    set_propagated_clock [all_clocks]
    detailed_placement
    report_cts -out_file $cfg(out)/cts.rpt
    stamp cts
}
write_def $cfg(out)/placed.def
# Every site must end up covered: an empty site breaks the nwell that a cell's pdiff shares
# with its neighbour.  The library's one-site spacer (LEF CLASS CORE SPACER) fills any gap.
filler_placement $cfg(fillers)
check_placement -verbose
unpowered filled
stamp fill

# The fillers came after the first global_connect: their supply pins join the rails here.
global_connect
unpowered routing
set_routing_layers -signal $cfg(routing_layers)
global_route
stamp global_route
detailed_route -output_drc $cfg(out)/drt.rpt -or_seed $cfg(seed) -verbose 0
set drvs [detailed_route_num_drvs]
set fh [open $cfg(out)/drt_count.txt w]
puts $fh $drvs
close $fh
stamp detailed_route

global_connect
unpowered written
write_def $cfg(out)/$cfg(top).def
# Taps and fillers hold no device, and Magic's extraction drops device-less subcells: the
# block netlist leaves them out too (cfg(remove_cells)), so both sides of LVS agree.
write_verilog -include_pwr_gnd -remove_cells $cfg(remove_cells) $cfg(out)/$cfg(top).v
write_verilog -remove_cells $cfg(remove_cells) $cfg(out)/$cfg(top).sta.v
write_db $cfg(out)/$cfg(top).odb

# One SPEF per spec corner, each from its own RC rules file.
foreach {corner rcfile} $cfg(rc_pairs) {
    extract_parasitics -ext_model_file $rcfile
    write_spef $cfg(out)/$cfg(top).$corner.spef
    set fh [open $cfg(out)/rcx_pairs.log a]
    puts $fh "$corner $rcfile"
    close $fh
}
stamp extract
