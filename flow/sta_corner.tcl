# Times the routed gannet_sar at one corner in OpenROAD's OpenSTA, on its own: the corner's kit
# Liberty alone, the routed database (6_final.odb), the project's SDC with the clock tree built
# (clocks propagated through the tree and both clock gates, the 5% derate), and the routed
# parasitics that the flow extracted with OpenRCX (6_final.spef, the platform's rules: one
# nominal set, read at both corners). scripts/flow_post.tcl reads what this prints.
#   openroad -no_init -exit flow/sta_corner.tcl   with STA_CORNER, STA_LIB, STA_RESULTS, GANNET_SDC
foreach v {STA_CORNER STA_LIB STA_RESULTS GANNET_SDC} {
    if {![info exists ::env($v)] || $::env($v) eq ""} {
        puts stderr "sta_corner: $v is not set"
        exit 1
    }
}
foreach f [list $::env(STA_LIB) $::env(STA_RESULTS)/6_final.odb $::env(STA_RESULTS)/6_final.spef $::env(GANNET_SDC)] {
    if {![file readable $f]} {
        puts stderr "sta_corner: missing $f"
        exit 1
    }
}
puts "sta_corner: corner $::env(STA_CORNER), Liberty [file tail $::env(STA_LIB)]"
read_liberty $::env(STA_LIB)
read_db $::env(STA_RESULTS)/6_final.odb
set ::clock_tree_built 1
read_sdc $::env(GANNET_SDC)
read_spef $::env(STA_RESULTS)/6_final.spef
report_parasitic_annotation
report_clock_properties
check_setup -verbose
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -fields {slew cap fanout}
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -fields {slew cap fanout}
report_check_types -max_slew -max_capacitance -max_fanout -violators
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
