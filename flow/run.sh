#!/usr/bin/env bash
# Routes rtl/sinc3.sv through the kit's stock OpenROAD flow into build/flow and prints its sign-off figures.
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
results=$work/results/ihp-sg13g2/sinc3/base
logs=$work/logs/ihp-sg13g2/sinc3/base
lib=$FLOW_HOME/platforms/ihp-sg13g2/lib
mkdir -p "$work"
rm -rf "$work/results" "$work/logs" "$work/reports" "$work/objects"

# The platform's tracks miss the cells' grid, and pin access then takes most of the routing time.
cat > "$work/tracks.tcl" <<'TCL'
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
  make_tracks $layer -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
}
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0
TCL
cat > "$work/fastroute.tcl" <<'TCL'
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
TCL

start=$(date +%s)
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" PROJECT_ROOT="$root" \
  NUM_CORES=2 > "$work/flow.log" 2>&1 || { tail -n 30 "$work/flow.log" >&2; exit 1; }
echo "flow_minutes = $(( ($(date +%s) - start + 30) / 60 ))"

# sign-off timing: one corner loaded per session, extracted parasitics, the committed SDC with its derate
for corner in slow fast; do
  case $corner in
    slow) liberty=$lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) liberty=$lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  cat > "$work/sta_$corner.tcl" <<TCL
read_db $results/6_final.odb
read_liberty $liberty
read_sdc $root/flow/sinc3.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]
set sta_recovery_removal_checks_enabled 1
puts "setup_$corner = [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "hold_$corner = [sta::format_time [sta::worst_slack_cmd min] 4]"
report_checks -path_delay min_max -format full_clock_expanded -digits 3 > $work/paths_$corner.txt
puts "antennas = [check_antennas]"
TCL
  openroad -no_init -no_splash -exit "$work/sta_$corner.tcl" > "$work/sta_$corner.log" 2>&1
done

# worst of both corners; a figure missing from a log is an error, never a zero
figure() { grep -h "^$1 = " "$work"/sta_*.log | awk '{print $3}'; }
setup=$(figure 'setup_\w*' | sort -g | head -n 1)
hold=$(figure 'hold_\w*' | sort -g | head -n 1)
antennas=$(grep -h "^antennas = " "$work/sta_slow.log" | awk '{print $3}')
drc=$(python3 -c "import json,sys; print(json.load(open(sys.argv[1]))['detailedroute__route__drc_errors'])" "$logs/5_2_route.json")
for value in "$setup" "$hold" "$antennas" "$drc"; do
  [[ $value =~ ^-?[0-9.]+$ ]] || { echo "flow/run.sh: a figure was not reported; see $work/sta_*.log" >&2; exit 1; }
done
[[ $(figure 'setup_\w*' | wc -l) -eq 2 && $(figure 'hold_\w*' | wc -l) -eq 2 ]] || { echo "flow/run.sh: a corner gave no slack" >&2; exit 1; }

for corner in slow fast; do grep -h "^setup_$corner = \|^hold_$corner = " "$work/sta_$corner.log" | sed 's/_\(slow\|fast\) = /_slack_ns_\1 = /'; done
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "route_drc_errors = $drc"
echo "antenna_violations = $antennas"
echo "violations = $((drc + antennas))"
