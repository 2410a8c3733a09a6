# Comparator input capacitance that follows the image

The first ws_comp put RAMP straight on the gates of MN2 and MP2. Its RAMP-side capacitance
moved from about 7 to 40 fF over the ramp, and it depended on the column input as much as on
RAMP (schematic, `comp_cv` bench at tt). While the column input is below RAMP, MP2 is off and
its gate faces its well at TP, which MP1 holds one V_SG above the input, so the column loads
RAMP with 24 to 33 fF. While the input is above RAMP, MP2 conducts and its well and source
follow RAMP, and the off MN2 leaves about 8 fF. Through the trip both tails move with half of
RAMP, which gives a peak near 40 fF.

A bright column (0.50 V) therefore gives RAMP 7.7 to 11.9 fC more charge over the ramp than a
dark one (1.30 V), from `comp_cv` at ss_cold, tt and ff_hot. On a 258-column bank this bows
the ramp by 6.2 mV in a dark frame and 1.3 mV in a flat bright frame, and a half-bright frame
moves the dark columns' codes by -5.2 and -9.3 LSB (schematic, `inl`, `inl_bright` and `bank`
at tt, load 0.7, first comparator on the resized core of commit 5751c7d).

Fix: both inputs go through native source followers (nfet_03v3_nvt, W=2 L=0.9, 1 uA from a
VBN unit), and both pairs take the followers' outputs. A native device stays in saturation
from 0.4 to 1.4 V at every corner, so RAMP sees one gate whose source follows it in either
state: 1.20 to 1.33 fF at all five corners, equal in both states within 0.002 fF. The
followers cost 2 uA, and their mismatch adds an offset that is nearly the same at every input level,
so it leaves with the dark code.
