# Settling run: the first decision and the rest code

Two faults of the loop bench's settling run, found at typical in
`signoff sim signoff/narix.toml loop --corner typ` (schematic, behavioural cells).

## The first tracking decision read an edge of the old count

`settle_error_pct` came out at 72.8%. The first three fb edges of the settling trace sat at -327 ps, and the
model's at +149 ps. The d_cosim wrapper loads the preset codes during the boot pulses, but the code bank takes a
new count two reference cycles after a `clk_div` edge of the core, so the cells counted the reset count (2) in
place of the preset (3) until about 21 ns, and those edges arrived one ring period early. Tracking started at the
second `clk_div` edge, and its first decision read the fb edge of 25.7 ns, launched under count 2: the loop
stepped fine up by one, reversed on the next update, and lost the step doubling that the model's run kept. The
model starts with the preset in every cell and has no such edge.

Fix: the wrapper loads the preset at the first two `clk_div` edges and tracking starts at the third, so the first
decision reads an edge launched under the preset count. The model's settling run uses the same wrapper and starts
its trace at the same update. benches/cosim/cosim_check.sp moved its expected update times by one `clk_div`
period. The run at typical then gave 57.1%, and slow 21.5%, with the traces now apart from the first edge on
(see doc/notes/loop-behavioural-edge.md).

## The rest code was averaged from the wrong updates

`settle_rest_fine` read 12.1 at typical while the trace settled at fine 5 and 6. The wrapper printed its update
times with `%0t`, which Icarus scales to the finest time precision of all modules compiled together; the
behavioural cells' module has 1 fs precision, so the settling run's times came out in fs while the bench read
them as ps, and every update counted as after settling. The wrapper now prints `$time` as an integer in its own
unit (ps), and `rest_fine` has a test with known times.
