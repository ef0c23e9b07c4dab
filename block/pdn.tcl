# one 3.3 V domain: Metal1 rails on every row edge, straps on Metal4 and Metal5
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect
set_voltage_domain -name CORE -power VDD -ground VSS

define_pdn_grid -name grid -voltage_domains CORE
add_pdn_stripe -grid grid -layer Metal1 -width 0.44 -followpins
add_pdn_stripe -grid grid -layer Metal4 -width 1.0 -pitch 15.36 -offset 3.0
add_pdn_stripe -grid grid -layer Metal5 -width 1.0 -pitch 15.12 -offset 3.0
add_pdn_connect -grid grid -layers {Metal1 Metal4}
add_pdn_connect -grid grid -layers {Metal4 Metal5}
pdngen
