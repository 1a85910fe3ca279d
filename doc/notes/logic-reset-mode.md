# Sticky overrun after a clean cold lock in bypass

## What was seen

With CTRL.bypass written before `rst_n` was released, a cold lock at 400 MHz with the slow tables ended locked
and right, but STATUS read 0x295 in every case: `overrun` (0x80) was set. The logic bench case
`cold_bypass_status` shows it on the RTL of commit f0f0d9a.

## Cause

The code registers reset to the count guard (count 2, `bypass` 0). The core ran those codes until the first
state after reset, and at 400 MHz count 2 overruns. The first windowed `overrun` after reset reached the sticky
bit, although the guard itself then went out in bypass.

## Fix

The reset codes are neutral: `bypass` 1 and every code 0, so both cells idle. The sequencer's reset synchroniser
has the same two flops as the mode synchroniser, so the RESET state sees the synchronised mode and the guard goes
out in it. `overrun` is not passed to the sticky bit in the RESET state. The same case reads 0x215 (locked, no
sticky flag) on commit 62836ba (`python3 -m narix.logic_bench`, RTL simulation with the model).
