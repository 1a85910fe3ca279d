# Lock window restarted too late

The first lock detector kept the lowest and highest code of a window that started at one code. When an update left the 4-LSB span, the window restarted at the new code with no history.

In the convergence cases from 16 LSB away, the loop was within 2 LSB after 9 updates, but `locked` came only at update 25. The overshoot of the last doubled step restarted the window, and a later dither step restarted it again, although the last 8 codes already lay within 4 LSB.

We now keep the last seven moves and test the true sliding window of the last 8 codes on every update. Lock then follows at update 16 and 19 in the two directions. The window can only assert `locked` earlier than before, never on a span above 4 LSB or without both decisions.
