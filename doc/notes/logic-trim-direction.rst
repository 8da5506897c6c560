Logic: trim search ran the delay the wrong way
==============================================

Seen
----

With the model's restart placed by the measured latency of the restart path,
the first runs of the logic bench and the model bench drove the delay trim
to the end of its range in every cold start, and the trim refresh at each
wake moved the code away from the reference edge.

Cause
-----

The logic and the loop model took a larger trim code as an earlier first
edge. In the restart cell each trim bit switches capacitance onto the release
node, so a larger code delays the release and the first fb edge comes later.

Fix
---

The model places the first edge at the latency plus the trim times its step.
The trim search keeps a delay bit when the arbiter still sees the fb edge
early, and the refresh at each wake steps the code up on early and down
otherwise. While the two offset bits are decided, the delay is parked at code
28 instead of 3, so the edge is left late by less than one offset step and
the delay search ends between codes 3 and 28. The logic bench's trim cases
(trim_end_high, trim_end_low and trim_drift) follow the same sense and pass.
