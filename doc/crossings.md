# Crossings beyond the locked corners

The specification's ranges allow conditions that the five locked corners do not cover. We
ran each block's shortest bench once at four of them, outside CI, with `make crossings`
(crossings/crossings.toml adds these corners to the whole configuration). Every figure below
is from the schematic, at commit f036b88, read from the logs that `make crossings` leaves in
build/crossings/. No mismatch was run here.

| crossing | process | supply | temperature | resistors and capacitors |
|---|---|---|---|---|
| ss_cold_high_supply | ss | 1.98 V | 0 C | high |
| ff_hot_low_supply | ff | 1.62 V | 85 C | low |
| ss_passives_low | ss | 1.62 V | 0 C | low |
| ff_passives_high | ff | 1.98 V | 85 C | high |

Ranges span loads 0.7 and 1.3 (calib also 1.0).

| row | limit | ss_cold_high_supply | ff_hot_low_supply | ss_passives_low | ff_passives_high |
|---|---|---|---|---|---|
| bottom_error (calib) | within 8 mV | -0.61 to -0.36 mV | -0.34 to -0.12 mV | -0.83 to -0.58 mV | -0.14 to 0.12 mV |
| loop_stability (loop) | -0.5 to 0.75 | 0.50 to 0.54 | 0.41 to 0.46 | 0.23 to 0.30 | 0.65 to 0.68 |
| acquisition (acquire) | within 8 mV | -0.64 to -0.57 mV | -0.65 to 0.08 mV | -0.83 to -0.58 mV | -0.55 to 0.65 mV |
| acquisition_phases (acquire) | at most 16 | 6 to 7 | 7 | 7 | 6 |
| vctrl_window (window) | at least 0.1 V | 0.50 V | 0.34 V | 0.23 V | 0.23 V |
| ota_sign (ota) | 1 | 1 | 1 | 1 | 1 |
| comp_delay_difference (comp) | within 44 ns | -15.5 ns | -0.4 ns | 3.0 ns | -6.5 ns |
| sink_headroom (sink) | at most 0.4 V | 0.24 to 0.25 V | 0.27 to 0.28 V | 0.22 to 0.23 V | 0.29 to 0.30 V |
| sink_output_resistance (sink) | at least 1 GOhm | 0.12 GOhm, missed | 0.10 GOhm, missed | 0.22 GOhm, missed | 0.050 GOhm, missed |
| charge_per_phase (charge) | at most 4 fC | 105 fC, missed | 85 fC, missed | 100 fC, missed | 155 fC, missed |

No block stopped working at a crossing, and every locked row met here holds. The two misses
are the project rows already pending at the locked corners (charge_per_phase and
sink_output_resistance), with figures inside the range the locked corners give, except that
ff_passives_high gives the sink its lowest resistance, equal to ss_hot's 0.050 GOhm. The
highest loop ratio is 0.68 at ff_passives_high, load 1.3, below ss_hot's 0.69.

With ws_park on the park node (design note "Park on a follower of VCTRL"), the charge and park
benches were run again at the four crossings, on the schematic of ws_park and the drawn core,
and every row holds:

| row | limit | ss_cold_high_supply | ff_hot_low_supply | ss_passives_low | ff_passives_high |
|---|---|---|---|---|---|
| charge_per_phase (charge) | at most 4 fC | 0.149 fC | 0.198 fC | 0.169 fC | 0.212 fC |
| park_offset (park) | at most 3 mV | 1.55 mV | 1.88 mV | 2.06 mV | 1.88 mV |
| park_phase_margin (park) | at least 45 deg | 62.0 deg | 59.4 deg | 62.5 deg | 59.1 deg |
