Channel ladder loses accuracy when the loss is packed into it
=============================================================

Our first ladder took the channel's own R, L, G and C, kept all of R and G, and gave it only
200 ps of the delay, with the T line carrying the rest. Packed that tightly, R is no longer
small against ωL in the ladder. Its impedance rose at low frequency and its attenuation no longer
followed R/2Z\ :sub:`0`, so the ladder lost 0.4 dB too much at 1 GHz and 6 dB too much at 10 GHz.
Raising the section count only fixed the top of the band.

We now fit the ladder to the channel's propagation with the delay taken out. Its series branch
follows Z\ :sub:`c` (P − s t\ :sub:`d`) and its shunt branch follows (P − s t\ :sub:`d`)\ :sup:`2`
over the fitted series branch, so the ladder keeps the line's impedance and attenuation however
little delay it holds. Sections of 2.5 ps keep the discretisation error small up to 10 GHz, and
two dielectric poles a decade keep the shunt fit within 0.5%. The ladder now stays within 0.11 dB
of the equations from 0.25 to 10 GHz (``python3 channel/rlgc.py``).
