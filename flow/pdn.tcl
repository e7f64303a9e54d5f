# Logic supply grid on VDDL and VSS
# Metal1 rails run to the left and right die edges, and TopMetal1 stripes to the top and bottom
# edges, where the macro straps the blocks to the switched supply.
add_global_connection -net {VDDL} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect

set_voltage_domain -name {CORE} -power {VDDL} -ground {VSS}
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {Metal1 TopMetal1}
add_pdn_stripe -grid {grid} -layer {Metal1} -width {0.44} -followpins -extend_to_boundary
add_pdn_stripe -grid {grid} -layer {TopMetal1} -width {2.2} -spacing {2.0} -pitch {40.0} \
  -offset {8.0} -extend_to_boundary
add_pdn_connect -grid {grid} -layers {Metal1 TopMetal1}
