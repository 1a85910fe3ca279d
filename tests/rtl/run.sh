#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
work=$(mktemp -d /tmp/narix_ctrl_rtl.XXXXXX)
trap 'rm -rf "$work"' EXIT

# With --figures the script exits 0 once it has printed its figures, for the logic bench of the signoff
# configuration. There the rows read reset_unknown_outputs (and the model bench's failed_required); the
# unit benches' failed_cases is read by no row and is gated by make rtl-test, which runs without --figures.
# A bench that could not run still counts as failed in the figures.
figures_only=0
[ "${1:-}" = "--figures" ] && figures_only=1

rtl=("$root"/rtl/*.sv)
status=0
failed=0

# UNIT BENCHES
# A bench that does not compile, crashes or prints no count is counted as failed.
for bench in tb_track tb_search tb_cdc tb_regs; do
  if ! iverilog -g2012 -Wall -Wno-timescale -o "$work/$bench.vvp" "$root/tests/rtl/$bench.sv" "${rtl[@]}"; then
    echo "$bench: compile failed"
    failed=$((failed + 1))
    continue
  fi
  vvp -n "$work/$bench.vvp" > "$work/$bench.log" 2>&1 || true
  sed -e "s/^failed_cases = /${bench}_failed_cases = /" -e "s/^cases = /${bench}_cases = /" "$work/$bench.log"
  count=$(sed -n 's/^failed_cases = \([0-9][0-9]*\)$/\1/p' "$work/$bench.log" | tail -1)
  if [ -z "$count" ]; then
    echo "$bench: no result line"
    failed=$((failed + 1))
  else
    failed=$((failed + count))
  fi
done
echo "failed_cases = $failed"
[ "$failed" -eq 0 ] || status=1

# RESET TEST
unknown=""
if iverilog -g2012 -Wall -Wno-timescale -o "$work/tb_reset.vvp" "$root/tests/rtl/tb_reset.sv" "${rtl[@]}"; then
  vvp -n "$work/tb_reset.vvp" > "$work/tb_reset.log" 2>&1 || true
  unknown=$(sed -n 's/^reset_unknown_outputs = \([0-9][0-9]*\)$/\1/p' "$work/tb_reset.log" | tail -1)
fi
if [ -z "$unknown" ]; then
  echo "tb_reset: no result line"
  unknown=1
fi
echo "reset_unknown_outputs = $unknown"
[ "$unknown" -eq 0 ] || status=1

# D_COSIM PIN ORDER
# ngspice lowers the case of sim_args, so the vvp file name stays lower case.
mkdir -p "$work/cosim"
errors=""
if iverilog -g2012 -Wno-timescale -s narix_ctrl_cosim \
     -DPRESET_COUNT=3 -DPRESET_COARSE=3 -DPRESET_FINE=5 -DPRESET_INVERT=0 \
     -DFINE_PER_COARSE=19 -DCOARSE_PER_COUNT=5 \
     -o "$work/cosim/narix_ctrl_cosim" "$root/benches/cosim/narix_ctrl_cosim.v" "${rtl[@]}"; then
  cp "$root/benches/cosim/cosim_check.sp" "$work/cosim/"
  (cd "$work/cosim" && ngspice -b cosim_check.sp > cosim.log 2>&1) || true
  errors=$(sed -n 's/^cosim_pin_order_errors = \([0-9][0-9]*\)$/\1/p' "$work/cosim/cosim.log" | tail -1)
fi
if [ -z "$errors" ]; then
  echo "cosim_check: no result line"
  errors=1
fi
echo "cosim_pin_order_errors = $errors"
[ "$errors" -eq 0 ] || status=1

[ "$figures_only" -eq 1 ] && exit 0
exit $status
