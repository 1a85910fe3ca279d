#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
work=$(mktemp -d /tmp/narix_ctrl_rtl.XXXXXX)
trap 'rm -rf "$work"' EXIT

rtl=("$root/rtl/narix_track.sv" "$root/rtl/narix_lock.sv" "$root/rtl/narix_ctrl.sv")
status=0

# TRACKING BENCH
iverilog -g2012 -Wall -Wno-timescale -o "$work/tb_track.vvp" "$root/tests/rtl/tb_track.sv" "${rtl[@]}"
vvp -n "$work/tb_track.vvp" | tee "$work/tb_track.log" || status=1
grep -q '^failed_cases = 0$' "$work/tb_track.log" || status=1

# RESET TEST
iverilog -g2012 -Wall -Wno-timescale -o "$work/tb_reset.vvp" "$root/tests/rtl/tb_reset.sv" "${rtl[@]}"
vvp -n "$work/tb_reset.vvp" | tee "$work/tb_reset.log" || status=1
grep -q '^reset_unknown_outputs = 0$' "$work/tb_reset.log" || status=1

# D_COSIM PIN ORDER
# ngspice lowers the case of sim_args, so the vvp file name stays lower case.
mkdir -p "$work/cosim"
iverilog -g2012 -Wno-timescale \
  -DPRESET_COUNT=3 -DPRESET_COARSE=3 -DPRESET_FINE=5 -DPRESET_INVERT=0 \
  -DFINE_PER_COARSE=19 -DCOARSE_PER_COUNT=5 \
  -o "$work/cosim/narix_ctrl_cosim" "$root/benches/cosim/narix_ctrl_cosim.v" "${rtl[@]}"
cp "$root/benches/cosim/cosim_check.sp" "$work/cosim/"
(cd "$work/cosim" && ngspice -b cosim_check.sp > cosim.log 2>&1) || status=1
grep '^cosim_pin_order_errors' "$work/cosim/cosim.log" || status=1
grep -q '^cosim_pin_order_errors = 0$' "$work/cosim/cosim.log" || status=1

exit $status
