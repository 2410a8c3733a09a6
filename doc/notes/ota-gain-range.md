# OTA gain over the VCTRL window

A plain five-transistor OTA with single devices peaked at a DC gain of about 276 (48.8 dB)
whatever the sizes, because the kit's models stop at L = 20 um (schematic, `ota` bench and
block runs at tt). The locked VCTRL, where the OTA must have its gain, spans about 0.29 V
(ss_cold, load 1.3) to 0.84 V (ff_cold, load 0.7).

Attempts, with the 52 dB output range they gave (schematic):

1. Each device as a stack of equal segments (input 2 x W=30 L=8, load 3 x W=8 L=20). Peak
   52.5 dB at tt, range 0.47 to 0.67 V. Longer stacks (4 and 5 segments) reached only
   55.7 dB and cost 22% of gm.
2. A wide, short segment at the drain end of each stack (input W=200 L=1 over 2 x W=30 L=8,
   load W=100 L=1 over 3 x L=20 segments), which acts as a cascode of the segments below it
   with no extra bias. Peak about 70 dB, range 0.27 to 0.85 V at tt, 0.25 to 0.94 V at
   ss_cold, 0.31 to 0.79 V at ss_hot and 0.25 to 0.86 V at ff_cold. Kept, with W=15 load
   segments.
3. Wider weak-inversion loads, narrower drain segments, and 2 uA a side. The bottom of the
   range reached 0.22 V and the top 0.89 V, but not both at once, and each cost noise or gm.

Still open: the margin to the edge of the range is 0.01 V at ff_cold, load 0.7 (top edge) and
0.04 V at ss_cold, load 1.3 (bottom edge), against 0.1 V. The top edge is bounded by the input
pair: the output must stay below INP + V_SG less a saturation voltage, about 0.9 V with lvt
devices at ff_cold. The `vctrl_window` row stays in `signoff/pending`. The drain segments
raise the OTA output capacitance to about 190 fF, which the charge row carries.
