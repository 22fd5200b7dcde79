# the converters' MCML inputs must be driven by their ports alone, so the
# resizer may not buffer them
set converters [get_cells -hierarchical -filter "ref_name == cml2cmos"]
if { [llength $converters] == 0 } {
  error "no cml2cmos instance in [get_name [current_design]]"
}
foreach pin [get_pins -of_objects $converters -filter "direction == input"] {
  set_dont_touch [get_nets -of_objects $pin]
}
