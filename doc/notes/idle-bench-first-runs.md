# First runs of the idle bench

Three faults of the bench itself came up before its figures could be used.

- The times of the idle and the resume were read into vectors before the final transient.
  A transient makes a new current plot, so the vectors were gone after it, and every read
  fell at the wrong time (ramp ends of -400 to +2600 mV). They are now read after the run.
- The first cut read VCTRL 1 us into the idle, inside the swing of up to about 1 mV that the
  columns' supply makes as it collapses, and printed 0.88 mV of droop at tt where the idle
  itself moved VCTRL by 0.03 mV. The read now starts 20 us into the idle.
- The first cut ran one frame from the lock search's VCTRL before the idle and took its ramp
  end as the lock. At ff_hot, load 0.7 the search left that end 2.36 mV off, the loop pulled the
  frames after idle towards its own lock, and the bench printed 4 phases (none within 1 mV of
  the reference) although idle had moved nothing. Three frames now run before the idle, and
  the bench prints the change over the last of them (lock_settle_mv, 0.54 mV there).
