# Routed logic timing at one corner

foreach name {FLOW_ODB FLOW_SPEF FLOW_SDC FLOW_LIBERTY FLOW_REPORTS FLOW_CORNER} {
    if {![info exists ::env($name)]} {
        puts stderr "timing: $name is not set"
        exit 1
    }
}
set corner $::env(FLOW_CORNER)
set reports $::env(FLOW_REPORTS)

# Load one corner
read_liberty $::env(FLOW_LIBERTY)
read_db $::env(FLOW_ODB)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(FLOW_SPEF)

# Report the worst paths of each kind
puts "timing: $corner"
report_checks -path_delay max -group_path_count 5 -endpoint_path_count 1 \
    -fields {slew cap} -digits 3 > $reports/setup_$corner.rpt
report_checks -path_delay min -group_path_count 5 -endpoint_path_count 1 \
    -fields {slew cap} -digits 3 > $reports/hold_$corner.rpt
report_check_types -max_slew -max_capacitance -max_fanout -violators \
    > $reports/electrical_$corner.rpt

# List the driver of every output port
set drivers [open $reports/drivers.txt w]
foreach bterm [[ord::get_db_block] getBTerms] {
    if {[$bterm getIoType] ne "OUTPUT"} {
        continue
    }
    set found {}
    foreach iterm [[$bterm getNet] getITerms] {
        if {[$iterm isOutputSignal]} {
            lappend found "[[[$iterm getInst] getMaster] getName] [[$iterm getInst] getName]/[[$iterm getMTerm] getName]"
        }
    }
    if {[llength $found] == 1} {
        puts $drivers "[$bterm getName] [lindex $found 0]"
    } else {
        puts $drivers "[$bterm getName] none -"
    }
}
close $drivers
