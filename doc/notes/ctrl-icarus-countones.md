# $countones wrong on 31-bit words in Icarus

The tracking testbench failed in about one run of three with the same compiled file, at an update where the fine code did not move. The check counted the fine select lines that toggled with `$countones(fine_sel ^ previous_fine_sel)`.

In Icarus 13.0, `$countones` of a 31-bit XOR returns 1 instead of 0 in most runs, while the 32-bit form is correct. A four-line test shows it, so it is a simulator fault and not a race in the RTL.

The testbench now counts toggled lines with its own loop. No `$countones` is used in the RTL.
