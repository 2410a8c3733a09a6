# Crossings beyond the locked corners

The specification's ranges allow conditions that the five locked corners do not cover. We
run each block's shortest bench once at four of them, outside CI, with `make crossings`
(crossings/crossings.toml adds these corners to the whole configuration). No mismatch is run
here.

| crossing | process | supply | temperature | resistors and capacitors |
|---|---|---|---|---|
| ss_cold_high_supply | ss | 1.98 V | 0 C | high |
| ff_hot_low_supply | ff | 1.62 V | 85 C | low |
| ss_passives_low | ss | 1.62 V | 0 C | low |
| ff_passives_high | ff | 1.98 V | 85 C | high |

## On the drawn IP

Every leaf cell is simulated from its extracted layout. The figures below are from
`make crossings` at commit ce8186f, read from the logs that it leaves in build/crossings/.
Ranges span loads 0.7 and 1.3 (calib also 1.0). Every row is met at every crossing.

| row (bench) | limit | ss_cold_high_supply | ff_hot_low_supply | ss_passives_low | ff_passives_high |
|---|---|---|---|---|---|
| bottom_error (calib) | within 8 mV | 0.046 to 0.069 mV | 0.080 to 0.089 mV | 0.080 to 0.093 mV | 0.121 to 0.166 mV |
| loop_stability (loop) | -0.5 to 0.75 | 0.50 to 0.53 | 0.41 to 0.46 | 0.23 to 0.29 | 0.65 to 0.67 |
| acquisition (acquire) | within 8 mV | -0.015 to -0.003 mV | -0.013 to -0.011 mV | 0.078 to 0.088 mV | -0.107 to -0.097 mV |
| acquisition_phases (acquire) | at most 16 | 7 | 7 to 8 | 8 | 4 to 6 |
| vctrl_window (window) | at least 0.1 V | 0.49 V | 0.34 V | 0.22 V | 0.24 V |
| ota_sign (ota) | 1 | 1 | 1 | 1 | 1 |
| charge_per_phase (charge) | at most 4 fC | 0.189 fC | 0.200 fC | 0.194 fC | 0.208 fC |
| park_offset (park) | at most 3 mV | 1.55 mV | 1.88 mV | 2.06 mV | 1.88 mV |
| park_phase_margin (park) | at least 45 deg | 62.9 deg | 60.4 deg | 63.4 deg | 59.9 deg |
| comp_delay_difference (comp) | within 44 ns | -26.3 ns | -6.4 ns | -10.4 ns | -6.7 ns |
| sink_output_resistance (sink) | at least 1 GOhm | 12.1 GOhm | 7.96 GOhm | 19.5 GOhm | 4.16 GOhm |
| sink_headroom (sink) | at most 0.4 V | 0.214 to 0.217 V | 0.251 to 0.256 V | 0.208 to 0.211 V | 0.260 to 0.262 V |
| booster_phase_margin (booster) | at least 45 deg | 67.1 deg | 67.1 deg | 67.1 deg | 67.2 deg |
| booster_start (booster) | at most 4356 clocks | 285 clocks | 325 clocks | 288 clocks | 323 clocks |
| phase_input_current (phase_levels) | at most 5 uA | 0.0008 uA | 0.65 uA | 0.0004 uA | 1.26 uA |
| phase_drive (phase_levels) | at most 10 mV | 0.0005 mV | 0.48 mV | 0.0004 mV | 0.77 mV |

The highest loop ratio is 0.67 at ff_passives_high, load 1.3, below ss_hot's 0.69, and the
least window margin, 0.22 V, is well above ss_cold's 0.14 V. The sink's output resistance is
lowest at ff_passives_high, 4.16 GOhm, where the locked corners give 3.6 GOhm at ss_hot.

### First run on the drawn IP, and what it found

The first run, at commit 96dbcec, failed in three places, and each was mended before the run
above:

- `sink_output_resistance` read 0.57 to 0.58 GOhm at ff_hot_low_supply, a miss. The open
  reset switch, then at L=0.15, leaked into RAMP with its gate only 0.22 V above VTOP. S_RST is
  now L=0.2 (design note "Reset switch leakage at fast, hot and low supply"). Every other
  crossing read 4.06 GOhm or more.
- The park bench did not run at any crossing: it still loaded the switch's former VCG port,
  which no longer exists, and signoff refused a node with nothing but that capacitor on it.
  It now loads the switch's SINK port. The locked corners would have failed the same way.
- `phase_input_current` read 0.0008 and 0.0004 uA at the two cold crossings, which signoff
  took for a figure missing its unit prefix and left unmeasured. The bench now declares the
  figure as printed. ss_cold, a locked corner, reads the same order.

The other rows of that run lay within a few percent of the table above.

## Earlier runs on the schematic

The first crossing runs, at commit f036b88, simulated every block from its schematic. No
block stopped working, and every locked row met there held. Two project rows missed, as they
did at the locked corners then: `charge_per_phase` (85 to 155 fC, before the park follower)
and `sink_output_resistance` (0.05 to 0.22 GOhm, before the regulated cascode). With ws_park
on the park node, the charge and park benches were run again at the four crossings on the
schematic of ws_park and the drawn core, and read 0.149 to 0.212 fC, 1.55 to 2.06 mV and
59.1 to 62.5 deg.
