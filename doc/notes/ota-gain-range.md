# OTA gain over the VCTRL window

A plain five-transistor OTA with single devices peaked at a DC gain of about 276 (48.8 dB)
whatever the sizes, because the kit's models stop at L = 20 um (schematic, `ota` bench and
block runs at tt). Each device of ws_ota is therefore a series stack of segments: two
W=30 L=8 segments for each input device and three W=8 L=20 segments for each load device.
Electrically it stays a 5T OTA, and the peak gain reaches 52.5 dB at tt.

Still open: 52 dB holds only from about 0.47 to 0.67 V of output at tt (0.53 to 0.60 V at
ss_hot), where the locked VCTRL spans about 0.29 V (ss_cold, load 1.3) to 0.84 V (ff_cold,
load 0.7). At the window edges the gain falls to about 34 dB (0.28 V, ss_cold) and 41 dB
(0.9 V, ff_cold). The `vctrl_window` row stays in `signoff/pending`. The lock error that
finite gain causes is (VCTRL - V0) / A, with V0 the output at which the balanced OTA gives no
current, so the `calib` rows at the corners show what the shortfall costs.
