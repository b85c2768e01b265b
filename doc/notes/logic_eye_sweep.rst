Even and odd eye edges found together
=====================================

The data-tap sweep of the training must find the eye edges of the even and of the odd bits apart,
because the data pair's own even to odd skew is what the per-phase data trims correct. In a
behavioural testbench of four lanes with a 6 ps data phase skew on one lane, the sweep first
returned the same edges for both phases on every lane, so the trims stayed at 16.

Two faults gave the same result. The first checker predicted each bit from the received bits six
and seven places earlier. A line error then also flags the bits six and seven places later, and
one of those lies on the other phase, so an error of one phase always showed on both. A local
generator loaded once from the payload counted each error once, but its reload after a burst of
errors took the other phase's bad bits as its seed and spread them again. We now check each phase
on its own bits. Every second bit of a PRBS7 stream is again a PRBS7 stream with the same
recurrence, so each phase needs only its own predictor.

The second fault was in the aligner. The sync byte holds bits of both phases, so once the sweep took
one phase past its eye edge the sync byte was lost and the burst counted as unclean for both. During
the eye sweep the aligner now accepts the four sync bits of either phase. The HS-zero leader before
the sync byte contains no one, so neither half can match there.

We also tried sweeping from each crossing inward, to save bursts. That cannot work. Beyond a
crossing the data tap samples the neighbouring bit, which is just as clean a PRBS stream, so the
first position tried was already clean and was taken for the edge. The sweep now runs from the
centre outward, in steps of one UI over 2\ :sup:`EYE_SHIFT` measured as E2 − E1, so it takes about
the same number of bursts at every corner.
