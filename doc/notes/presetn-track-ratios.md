# Reset of presetn alone delivered the reset TRACK ratios

After an odd number of TRACK writes, a reset of `presetn` alone replaced the learned ratios in the sequencer with the reset ratios 13 and 7. The register testbench's new case saw this at every `pclk` with the RTL of commit f0f0d9a (learned 12 and 5, then 13 and 7, and TRACK reading 0x70D).

The TRACK channel's source end was reset by `presetn` and its destination end by `rst_n`. The reset returned the source's request toggle to 0 and its hold to the reset word, while the destination still held the last request level (1 after an odd number of writes). The destination saw a new request and took the hold.

Both ends of every channel, the snapshot request and the clock monitor are now reset by `rst_n`, which reaches `pclk` through a reset synchroniser, and `presetn` resets only the register contents. Because the two ends share one reset, the command channel no longer needs its hold cleared after each transfer. A send waits while the source end is in reset, so a write made during a reset of `rst_n` crosses once the reset is released.
