#!/usr/bin/env bash
# ==============================================================================
# run.sh -- mudsense_ctl from RTL to GDS, then per-corner timing
# ==============================================================================

set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
base=sky130hd/mudsense_ctl/base
results=$work/results/$base
reports=$work/reports/$base

export TMPDIR=/tmp

# ------------------------------------------------------------------------------
# Stock flow
# ------------------------------------------------------------------------------
rm -rf "$work"
mkdir -p "$work"
cd "$work"
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" > make.log 2>&1 ||
    { tail -n 30 make.log; exit 1; }

# ------------------------------------------------------------------------------
# Timing, one corner at a time
# ------------------------------------------------------------------------------
# The flow reports the worst slack over both corners together, so each corner
# is timed again in a session that holds only its own Liberty.
cat > sta_corner.tcl <<'EOF'
read_liberty $::env(CORNER_LIB)
read_db $::env(RESULTS)/6_final.odb
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS)/6_final.spef

write_sdc $::env(REPORT).sdc
set report [open $::env(REPORT) w]
puts $report "corner $::env(CORNER)"
puts $report "liberty $::env(CORNER_LIB)"
set sdc [open $::env(REPORT).sdc]
foreach line [split [read $sdc] "\n"] {
    if {[string match "set_timing_derate*" $line]} { puts $report "derate $line" }
}
close $sdc
close $report

report_worst_slack -max -digits 4 >> $::env(REPORT)
report_worst_slack -min -digits 4 >> $::env(REPORT)
foreach delay {max min} {
    report_checks -path_delay $delay -group_path_count 1000 -endpoint_path_count 1 \
        -format end -digits 4 >> $::env(REPORT)
}
report_checks -path_delay max -format full_clock_expanded -digits 4 >> $::env(REPORT)
report_checks -path_delay min -format full_clock_expanded -digits 4 >> $::env(REPORT)
EOF

# the corners' Liberty as the flow itself read it
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" vars > vars.log 2>&1
vars=$work/objects/$base/vars.sh

for corner in slow fast; do
    lib=$(sed -n "s/^export ${corner^^}_LIB_FILES=\"\(.*\)\"$/\1/p" "$vars")
    [ -f "$lib" ] || { echo "flow: no Liberty for corner $corner in $vars"; exit 1; }
    CORNER=$corner CORNER_LIB=$lib RESULTS=$results SDC=$root/flow/mudsense_ctl.sdc \
        REPORT=$reports/sta_$corner.rpt \
        openroad -no_init -exit sta_corner.tcl > sta_$corner.log 2>&1 ||
        { tail -n 20 sta_$corner.log; exit 1; }
done

# ------------------------------------------------------------------------------
# Unrouted nets
# ------------------------------------------------------------------------------
cat > routing.tcl <<'EOF'
read_db $::env(RESULTS)/6_final.odb
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
    if {[$net isSpecial] || [$net getSigType] in {POWER GROUND}} { continue }
    set pins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
    if {$pins > 1 && [$net getWire] eq "NULL"} { incr unrouted }
}
set report [open $::env(REPORT) w]
puts $report "unrouted_nets $unrouted"
close $report
EOF

RESULTS=$results REPORT=$reports/routing.rpt \
    openroad -no_init -exit routing.tcl > routing.log 2>&1 ||
    { tail -n 20 routing.log; exit 1; }

echo "flow: results in $results"
