Design review: cases that held for the plan
===========================================

Cases from the second review of the plan (filed as an issue, found by reading; nothing was
simulated by the review). Each entry: what the case is, what this project did, and the test
or pending row that keeps it.

1. Matched devices with no common centroid
------------------------------------------

Held. A 1:1 mirror with one two-finger unit a device can only be laid D0 D1 side by side:
the centroids are a unit apart, and LVS, extraction and the kit's random mismatch cannot see
it. ``mirror check`` now computes each branch's centroid from the pattern and refuses any
pattern whose branches do not share the diode's centroid (to one grid step); the automatic
pattern is symmetric about each row's centre, and the signed-off 1:1 mirror has two
two-finger units a device (pattern 1001). The geometry test reads Magic's extraction of each
built mirror and holds every branch's centroid on the diode's (tests/geometry.test,
CELL-centroid); tests/dummies.test holds the refusals (centroid-1to1-one-unit,
centroid-1to1-side-by-side). The same test is to be added for the pair when it is built.

2. FIRE/RESET handshake undefined; a neuron can power up silent
---------------------------------------------------------------

Not built yet (second release). The rule is written into the neuron's description
(docs/design-notes.md, the neuron): FIRE is a level; while it is high the controller holds
RESET for at least a stated minimum time, and it asserts RESET at power-up; the controller is
handed over with the block; one rate run starts from a saturated integrator. The case stands in
the pending row ``unbuilt:neuron:controller``.

3. The behavioural model and the input-range figure hide the starved tail
------------------------------------------------------------------------

Not built yet. The rule is written into the descriptions of the Verilog-A view and the
datasheet (docs/design-notes.md, hand-over views): the model's slew and GBW fall with the
input level, fitted to the tail current against common mode, and its test runs the 2 Vpp
follower around 1.5 V; the datasheet prints the input level at which the tail current has
dropped 10 %. The case stands in the pending rows ``unbuilt:view:verilog_a`` and
``unbuilt:view:datasheet``.
