# The phase drivers are part of the test chip, so CTS and the resizer must leave both
# inverters of each and the net that each second inverter drives as generated. Without this,
# repair_clock_inverters clones each second inverter once for every latch and CTS buffers the
# net between the stages (tests/cases/block_cts_without_hook.v).

set stage1 [get_cells -quiet *_driver_stage1]
set stage2 [get_cells -quiet *_driver_stage2]
if { [llength $stage2] == 0 || [llength $stage1] != [llength $stage2] } {
  error "pre_cts: found [llength $stage1] first and [llength $stage2] second driver stages"
}

# keep the inverters
set_dont_touch $stage1
set_dont_touch $stage2

# keep CTS off each driver output net
set outputs {}
foreach inverter $stage2 {
  set pin [get_pins -of_objects $inverter -filter "direction == output"]
  if { [llength $pin] != 1 } {
    error "pre_cts: [get_full_name $inverter] has [llength $pin] output pins"
  }
  set net [get_nets -quiet -of_objects $pin]
  if { [llength $net] != 1 } {
    error "pre_cts: the output of [get_full_name $inverter] is on no net"
  }
  lappend outputs $net
  puts "pre_cts: dont_touch [get_full_name $inverter], CTS skips [get_full_name $net]"
}
set_cts_config -skip_nets $outputs
