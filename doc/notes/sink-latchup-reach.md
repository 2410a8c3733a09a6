# Sink layout: latch-up tap reach

The first ws_sink layout drew each main device as one W=30 L=20 finger, the units in one
row 30 um tall, with the guard ring around the block as the only substrate tap. Magic's full
rules flagged 41 areas (Magic DRC on the first build of `layout/ws_sink.tcl`):

- 19 of LU.2 (N-diffusion farther than 15 um from a P-tap). Magic grows each tap contact by
  15 um in x and y. A 30 um diffusion between taps above and below leaves its middle about
  15.5 um from both, and the 41 um wide units leave their centres 20 um from a tap at the
  sides.
- 22 of mcon.1 and mcon.2 at the ring corners, where the kit's guard ring, with contacts at
  full coverage on all four sides, overlaps its metal1 contact strips.

Fix: each W=30 device is two W=15 fingers in two half-rows with a tap strip between them,
and a second strip lies between the main and cascode rows. No diffusion is now more than
about 9 um from a tap. The ring's contact strips are drawn at 90% coverage, which keeps them
clear of the corners. The LVS merges the parallel fingers back to W=30, and the schematic is
unchanged.
