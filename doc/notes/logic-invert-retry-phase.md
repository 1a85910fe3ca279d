# Invert retry case lost its premise with the neutral reset codes

## What was seen

After the reset codes became neutral (doc/notes/logic-reset-mode.md), the logic bench case `invert_retry`
missed: the lock was right in 312 reference cycles, but the guard was never raised, because the two `invert`
settings read differently.

## Cause

The case takes the middle of the widest run of input phases at which both settings read alike at the guard,
found with noiseless loops. That run is only about 25 ps wide (5 of 1,000 phase steps at 200 MHz), and the
detector holds its last decision inside its band. The case itself ran with ring jitter. At the chosen phase the
reads with jitter came out alike for some random draws and not for others, and the neutral codes before the
guard changed which draws the guard met. With seeds 1 to 5 the reads were alike for three.

## Fix

The guard reads that choose the phase now follow the controller: the neutral reset codes first, then four edges
with `invert` 0 and two with `invert` 1 in the same loop. The case runs its loop without ring jitter, like the
reads that chose its phase, so its premise holds whatever the draws. It passes on both the old and the new RTL
(guard raised, locked right, 336 and 340 cycles).
