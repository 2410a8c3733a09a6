# Loop gain spread over the corners

The loop gain K = gm T_CAL D / C_CAL spans a factor of about 2.9 from ss_hot, load 1.3, to
ff_cold, load 0.7, in the first cut and after the resize for the fifth corner alike
(0.54 to 1.55 with C_CAL 160 pF, 4 uA and 256-clock phases; schematic, `loop` bench). The
OTA's gm goes as 1/T in weak inversion (a factor of 1.31 from 85 to 0 C), D = dV_BOT/dVCTRL
falls as I_VI R_S rises with C_TOT and the resistor corner (1.6), and C_CAL follows the MIM
corner (1.27). The stability row needs K between 0.25 and 1.5, and the noise row wants K low
at ff_cold, so the spread decides the noise.

We tried a tail part that follows the ramp current: a sixth sink unit copies I_R into a PMOS
mirror in the OTA's tail, on top of a 2 uA fixed part that keeps acquisition going from a
discharged C_CAL. With C_CAL 160 pF the loop bench read K of 0.98 (ss_hot, load 1.3) and
2.18 (ff_cold, load 0.7), a spread of 2.2. The following part cancels the ramp current in
gm D, but temperature, the resistor corner and C_CAL stay. It was not kept: it adds a port
to ws_sink and to ws_ota and a self-biased branch whose start-up must be shown, for about 5%
of ramp-end noise at the same stability margin.

Instead C_CAL and the fixed tail set K. With 280 pF and 4 uA, K ran from 0.31 (ss_hot, load
1.3, phase ratio 0.69) to 0.89 (ff_cold, load 0.7), and a mismatch run of the OTA's gm at
ss_hot (sigma 6.2%) put the ratio at 0.748 at 3 sigma. C_CAL is therefore 260 pF: on the
drawn core the ratio reads 0.676 at ss_hot, load 1.3, and 0.090 at ff_cold, load 0.7 (K 0.32
to 0.91, run of `.ci/run` at commit 6a79917).
