# Locked VCTRL above the OTA's range at ff_hot

At ff, 1.98 V and 85 C the first-cut core locked VCTRL at 0.95 V (load 0.7) while its OTA,
an lvt pair with wells on VDDA, kept 52 dB of gain only from 0.31 to 0.70 V. The OTA then ran
with its output device in triode and the ramp end settled 60 mV low at load 0.7 and 20 mV low
at load 1.3 (schematic, `calib` at ff_hot). VCTRL is VDDA less I_VI R_S less the V_SG of the
V-to-I device, so it is highest where the supply is high and the devices are fast and hot.
The OTA's ceiling is VTGT plus the V_SG of its output-side input device less a saturation
voltage, which falls at the same corner.

We raised the ceiling rather than move VCTRL, because VCTRL spans 0.64 V over the corners
whatever the degeneration. OTA block runs (schematic, output swept with +-0.25 mV at the
input) gave these 52 dB ranges:

| pair | ss_cold | ff_hot | tail room at ss_cold |
|---|---|---|---|
| lvt W=30 L=8 x2 + W=200 L=1, wells on VDDA (first cut) | 0.25 to 0.94 V | 0.31 to 0.70 V | 0.40 V |
| pfet_01v8 W=60 L=8 + W=200 L=1, well on TAIL, 1 uA a side | 0.23 to 1.31 V | 0.30 to 1.12 V | 0.11 V |
| pfet_01v8 W=200 L=8 + W=200 L=1, well on TAIL, 2 uA a side, load 2 x W=60 L=20 + W=200 L=1 | 0.19 to 1.31 V | 0.24 to 1.11 V | 0.13 V |

The last is kept. The tail units run near the edge of saturation at ss_cold (3.6 of 4 uA).
The wider load stack brings the floor down to 0.19 V at ss_cold. R_S is shortened to L=14
(I_VI R_S about 0.12 V), which lifts VCTRL at ss_cold, load 1.3, to 0.33 V. The `window`
bench reads a margin of 0.14 V at both ss_cold, load 1.3, and ff_hot, load 0.7, and `calib`
reads -0.64 mV at ff_hot, load 0.7.
