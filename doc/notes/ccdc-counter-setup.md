# ccdc: upper counter bits never toggled

With the first synchronous counter, codes 8 and up gave no `done`. The toggle enables of bits 3 to 5 were built from the `q` outputs through two or three gates and the XNOR, and reached the flops about 420 ps after the counter edge. The three series p devices of the TSPC input stage (1 um each) then had about 80 ps to pull the internal node up before the next edge, which was not enough.

We now form the upper part of each enable (q1 q2 q3 and q1 q2 q3 q4) from `q` ahead of time, since only q0 changes on the edge before a carry into bits 3 to 5, and each enable is one gate from the fast `qb0`. The input stage p devices of `nx_ccdc_dff` were widened to 2 um. The enable paths are still the tightest timing in the cell and must be checked first at the slow corner.

The counter was later rebuilt around a half-rate upper clock (doc/notes/ccdc-mismatch-codes.md), and these enable paths no longer exist.
