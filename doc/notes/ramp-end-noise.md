# Ramp-end noise above 100 uV

The first full run read 96 to 155 uV rms of ramp-end noise (schematic, `noise` bench), worst
at ff_cold, load 0.7, where C_TOT is smallest and the loop gain largest. Two terms add about
equally there: the sink's own current noise integrated over the ramp (about 1.2 times shot
noise, three quarters of it from the output main devices) and the OTA's current noise
integrated over the calibration phase. The noise bench first computed K as
gm T_CAL D / C_CAL, which read 1.2 at ff_cold where the loop itself shows 0.74: the OTA's
mirror pole (its load gates are large) delivers only part of the current within a phase.
The bench now takes K from a step off lock, as the loop bench does.

Attempts so far, each at ff_cold, load 0.7:

1. C_O from 20 to 40 pF, with R_S shortened to keep I_VI R_S at 0.17 V. The ramp term fell
   from 124 to 95 uV with the old K (76 uV with the measured K). Kept.
2. A degenerated sink (one W=160 L=5 main device per unit over 58 kOhm of res_high_po,
   0.15 V) on top of attempt 1. The ramp term fell to 35 to 69 uV over the corners and
   loads, but INL rose to 2.3 mV at ss_cold, load 1.3, and 1.4 mV at ss_hot, because the
   resistor, main device and cascode need more than the 0.45 V that RAMP leaves at the
   end of the fit window, and the loop ratio reached 0.82 at ss_hot, load 1.3. Not kept.
3. C_CAL from 40 to 80 pF with N_CAL from 128 to 256 clocks (and the acquisition phases
   doubled), which keeps the loop gain. The C_CAL term fell from 127 to 85 uV and the total
   from 148 to 116 uV. Kept.

The row stays in `signoff/pending` with its best figure. The levers left are a sink that
reaches below shot noise within the ramp's headroom, and a narrower spread of K (an OTA tail
current that partly follows I_VI), since both noise terms grow with K and the spread forces
K high at ff_cold to keep it above the stability limit at ss_hot, load 1.3.

## Met after the resize for the fifth corner

Two more attempts, both kept, brought the row under its limit:

4. C_O from 40 to 80 pF as stacked capm and cap2m units (the same area), with R_S shortened
   to hold VCTRL inside the OTA's range. The ramp term at ff_cold, load 0.7, fell from 80 to
   about 53 uV: the sink now carries 1.6 times the current through the same devices, so its
   noise sits near full shot noise of a larger C_TOT.
5. C_CAL from 80 to 280 pF (stacked, 112 units) with the OTA tail at 4 uA, which keeps the
   loop gain between 0.31 and 0.89 with 256-clock phases. The C_CAL term fell to about
   47 uV. A run at 160 pF with 128-clock phases read 88.5 uV at ff_cold, load 0.7
   (ramp 52.7, C_CAL 71.2, K 0.64).

The full run of signoff/whiteslope.toml on the schematic now reads 46.7 to 78.1 uV over the
five corners and loads 0.7 and 1.3, worst at ff_cold, load 0.7 (estimate from .noise).
