set corner $::env(CORNER)
set results $::env(RESULTS)
set out $::env(REPORT_DIR)

# one corner per session
read_liberty $::env(LIB_FILE)
read_db $results/6_final.odb
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]

# parasitics at the corner's RC
# The kit has one set of extraction rules, so the slow corner takes them 11% high and the fast
# one 11% low, as signoff's max and min RC corners do.
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
set factor $::env(RC_FACTOR)
adjust_rc -res_factor $factor -cc_factor $factor -gndc_factor $factor
write_spef $out/$corner.spef
read_spef $out/$corner.spef

# constraints complete
if {![check_setup -verbose -unconstrained_endpoints -no_clock -no_input_delay -no_output_delay \
        -multiple_clock -loops -generated_clocks]} {
  puts "report: check_setup is not clean at $corner"
  exit 1
}

# paths
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded \
  -fields {slew cap fanout} -digits 3 > $out/$corner.setup.rpt
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded \
  -fields {slew cap fanout} -digits 3 > $out/$corner.hold.rpt
foreach port {bit_in therm[0]} {
  report_checks -from [get_ports $port] -path_delay min_max -format full_clock_expanded \
    -digits 3 >> $out/$corner.macro_inputs.rpt
}
report_check_types -max_slew -max_capacitance -max_fanout -violators > $out/$corner.electrical.rpt

# Fanout is counted without the router's antenna diodes, which OpenSTA takes for loads and the
# kit's limit of 8 does not cover.
proc fanout_violators {limit} {
  set violators 0
  foreach net [[ord::get_db_block] getNets] {
    if {[$net getSigType] in {POWER GROUND}} continue
    set loads 0
    foreach terminal [$net getITerms] {
      if {[$terminal getIoType] eq "INPUT"
          && [[[$terminal getInst] getMaster] getName] ne "sg13g2_antennanp"} {
        incr loads
      }
    }
    foreach port [$net getBTerms] {
      if {[$port getIoType] eq "OUTPUT"} {
        incr loads
      }
    }
    if {$loads > $limit} {
      puts "fanout of [$net getName]: $loads"
      incr violators
    }
  }
  return $violators
}

set setup [sta::worst_slack -max]
set hold [sta::worst_slack -min]
set electrical [expr {[sta::max_slew_violation_count] + [sta::max_capacitance_violation_count]
                      + [fanout_violators 8]}]
set antenna [check_antennas]

set figures [open $out/$corner.txt w]
puts $figures "setup_slack_ns [format %.4f $setup]"
puts $figures "hold_slack_ns [format %.4f $hold]"
puts $figures "electrical_violations $electrical"
puts $figures "antenna_violations $antenna"
close $figures
