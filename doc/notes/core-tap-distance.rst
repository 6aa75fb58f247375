Cascode array too far from a substrate tap
==========================================

The first drawn core failed Magic's full rules with 138 marks of LU.2 and 20 of
met2.3a.

Cause
-----
The cascode array is 80 um wide and sits above the LVT array, so its middle was
more than 15 um from the tap columns at its ends and from the tap row under the
vss bar. Separately, the two source straps of each replica unit ran 0.17 um
apart into the wide vss bar, closer than the 0.28 um that met2 needs beside
wide metal.

Fix
---
A tap row now runs above each cascode array, joined to the tap columns at its
ends, so every n-diffusion is within 12 um of a tap. The two source straps of a
replica unit are one met2 strap. Both DRC decks are clean (`make layout`,
then `signoff run signoff/khumbu_pa_core.toml --only drc,lvs,pex`).
