#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."
root="$PWD"
work="$root/build/flow"
results="$work/results/sky130hd/rq_seq/base"
logs="$work/logs/sky130hd/rq_seq/base"
kit_lib="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib"

# STOCK FLOW
rm -rf "$work" && mkdir -p "$work"
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=1 finish \
  > "$work/flow.log" 2>&1 || { tail -20 "$work/flow.log"; echo "flow failed"; exit 1; }

# TIMING AND CELL NETLIST
# Each corner is reported alone from the routed database and the flow's parasitics.
cat > "$work/report.tcl" << EOF
read_db $results/6_final.odb
define_corners slow fast
read_liberty -corner slow $kit_lib/sky130_fd_sc_hd__ss_100C_1v60.lib
read_liberty -corner fast $kit_lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef
foreach corner {slow fast} {
  report_checks -corner \$corner -path_delay max -format full_clock_expanded > $work/setup_\$corner.rpt
  report_checks -corner \$corner -path_delay min -format full_clock_expanded > $work/hold_\$corner.rpt
  set report [open $work/slack_\$corner.rpt w]
  puts \$report "setup [format %.3f [worst_slack -corner \$corner -max]]"
  puts \$report "hold [format %.3f [worst_slack -corner \$corner -min]]"
  close \$report
}
report_check_types -violators > $work/violators.rpt
check_setup -verbose > $work/check_setup.rpt
write_cdl -masters $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice $work/rq_seq.cdl
EOF
openroad -exit -no_init -threads 1 -no_splash "$work/report.tcl" > "$work/report.log" 2>&1 \
  || { tail -20 "$work/report.log"; echo "timing report failed"; exit 1; }
python3 scripts/gate_netlist.py top "$work/rq_seq.cdl" "$work/rq_seq_gates.spice"

# FIGURES
# A missing report or a line that does not parse stops the script before it prints.
figure() {
  local name="$1" file="$2" pattern="$3" value
  [ -s "$file" ] || { echo "missing report: $file"; exit 1; }
  value=$(sed -n -E "s/$pattern/\1/p" "$file" | tail -1)
  [[ "$value" =~ ^-?[0-9]+(\.[0-9]+)?$ ]] || { echo "unparsed: $name in $file"; exit 1; }
  printf -v "$name" '%s' "$value"
}
figure drc "$logs/5_2_route.log" '^\[INFO DRT-0199\] +Number of violations = ([0-9]+)\.$'
figure antenna_nets "$logs/5_2_route.log" '^\[INFO ANT-0002\] Found ([0-9]+) net violations\.$'
figure antenna_pins "$logs/5_2_route.log" '^\[INFO ANT-0001\] Found ([0-9]+) pin violations\.$'
for corner in slow fast; do
  figure "setup_$corner" "$work/slack_$corner.rpt" '^setup (-?[0-9.]+)$'
  figure "hold_$corner" "$work/slack_$corner.rpt" '^hold (-?[0-9.]+)$'
done
for cell in or2b dlrtn; do
  grep -q "sky130_fd_sc_hd__${cell}_" "$results/6_final.v" || { echo "clock gate: no $cell cell in the netlist"; exit 1; }
done

echo "drc_violations = $drc"
echo "antenna_violations = $((antenna_nets + antenna_pins))"
echo "setup_slack_slow_ns = $setup_slow"
echo "hold_slack_slow_ns = $hold_slow"
echo "setup_slack_fast_ns = $setup_fast"
echo "hold_slack_fast_ns = $hold_fast"

# GATE NETLIST
# The supply bench runs the committed copy. After a change to the RTL or the flow, copy
# build/flow/rq_seq_gates.spice to cells/.
[ -s cells/rq_seq_gates.spice ] || { echo "missing report: cells/rq_seq_gates.spice"; exit 1; }
echo "gate_netlist_changes = $(diff "$work/rq_seq_gates.spice" cells/rq_seq_gates.spice | grep -c '^[<>]' || true)"
