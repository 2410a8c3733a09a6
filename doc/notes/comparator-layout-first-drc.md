# First build of the comparator layout: Magic DRC

The first build of `layout/ws_comp.tcl` reported 53 errors in Magic's full rules:

- met2.2 at every riser. The shared via2 primitive adds its own metal2 enclosure, which is
  wider than a 0.28 um track at the 0.42 um pitch, so each via reached the next track.
- met1.2 in channel b, where the gate stub of MP11, rising to its track, came within 0.1 um of
  a stub of MP3's row coming down to the track above it.
- mcon.2 on the substrate strip of channel e, where two VSSA stubs from the rows above and
  below landed 0.34 um apart.

Fix: the vias on the tracks are drawn as bare via2 contacts inside the track, an empty slot
lies between the tracks of the two rows that face a channel, and row n2 moved so that its
VSSA columns land clear of those of row n1. Magic and the KLayout deck then found nothing.
