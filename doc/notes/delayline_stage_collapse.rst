Heavily loaded delay stages collapse the clock at ss_hot
========================================================

A line of 16 slots, each a varactor-loaded inverter followed by an unloaded restoring inverter,
would have used few devices. Each loaded stage then carries 32 codes of varactors on top of the
idle ones, and at ss_hot its output node no longer settles within the 125 ps half period. The
swing shrinks from stage to stage, and with every bit set no pulse reached the output. The first
pulse after the gate opens suffers most, because its edges start from a full rail.

We spread the load over 32 stages with two stages for every 32 codes, so that a stage carries at
most 16 codes. With every bit set, every pulse passes at ss_hot.
