# Tracking step kept across a load

With the new sequencer the step-doubling case failed: after a load the first moves were 2 LSB instead of 1.

The step history was cleared only while the state was not TRACK. A load enters TRACK at its first edge, so during the rest of the load the history of the previous run survived and the new run continued its doubling.

The step history is now cleared on every edge without a tracking update, which includes each load, override, park and blanking edge.
