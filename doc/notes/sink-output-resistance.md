# Sink output resistance at slow and hot

The first sink, a single L=20 main device under an L=2 cascode, gave only 0.5 GOhm on RAMP,
and a VBC made by a single diode let the cascode leave saturation at ss_hot (schematic,
`sink` bench). The plan asks for 1 GOhm from 1.35 to 0.45 V.

Fix: each main unit is two W=30 L=20 devices in series, the cascodes run in weak inversion
(W/L = 10), and VBC comes from a cascode replica stacked on an L=9 device in ws_bias. The main
devices run at a V_OV of about 0.14 V rather than the planned 0.2 V, which buys output
resistance for some current noise and matching.

Still open: at ss_hot the output resistance falls below 1 GOhm under about 0.55 V, because
the cascode runs short of V_DS at 85 C. With C_O at 40 pF the sink carries 1.35 times the
current, and its output resistance falls in proportion, to 0.30 GOhm at ss_hot, load 1.3.
The bow on the ramp follows the product of resistance and current, so the `inl` bench, which
carries this effect, reads at most 0.21 mV over the corners and loads. The
`sink_output_resistance` row stays in `signoff/pending`.

## With C_O at 80 pF

The sink now carries 4.4 uA at nominal load through the same devices, and its knee moves up
to 0.30 V at ss_hot, load 1.3 (sink_headroom). The least output resistance from 1.35 to
0.45 V falls to 0.050 GOhm there and reads 0.050 to 0.36 GOhm over the corners and loads
(schematic, full run). The ramp's INL, which carries the effect, reads 0.06 to 0.16 mV
against 0.98 mV. Larger main devices would lower the knee but raise the sink's noise, which
the noise row cannot spare; the row stays pending.

## Second attempt: a regulated output cascode

The output cascode's gate is now driven by a booster that holds the output unit's
main-device drain (XOUT) on the input units' drain (XIN). The booster is a PMOS pair
(pfet_01v8 W=4 L=2, its well on its own tail) under a 2 uA tail of two VBP units, with an
NMOS mirror load (W=2 L=4). A PMOS gate can sit at the 0.22 to 0.34 V of XIN without raising
the knee, which an NMOS-input booster would push to about 0.65 V. Its reference is the input
side's own drain, so the output unit's V_DS follows the input units' and the mirror keeps
its ratio at every corner without a replica in ws_bias.

The sink can no longer be stopped at its cascode gate, because the booster would have to
slew VCG back from VSSA at every start. It runs without a break instead, and ws_switch steers
its output onto RAMP (S_SINK, from the start of reset to the end of the ramp) or into VDDA
(S_DUMP, through hold and calibration).

Design runs of the schematic, ws_sink with an ideal input current and OUT held at 0.9 V
through 100 Ohm, least values over OUT from 1.35 to 0.45 V:

| corner | R_OUT at I_R 1 / 5.2 uA (GOhm) | knee at I_R 1 / 5.2 uA (V) | phase margin at 1 / 5.2 uA (deg) |
|---|---|---|---|
| tt | 69 / 7.0 | 0.175 / 0.223 | 80 / 69 |
| ss_cold | 53 / 5.8 | 0.166 / 0.208 | 78 / 68 |
| ss_hot | 124 / 5.2 | 0.195 / 0.258 | 87 / 74 |
| ff_cold | 53 / 5.8 | 0.166 / 0.207 | 78 / 68 |
| ff_hot | 122 / 5.3 | 0.195 / 0.257 | 87 / 73 |

The booster's loop gain is 41 to 43 dB with a unity gain at 1.8 to 2.8 MHz. Its noise
reaches the sink current only through the main devices' output conductance, so the noise
row does not move. In the sink bench, which adds S_SINK and the locked current of each load,
the row reads 15.5 to 23.7 GOhm at tt on the schematic.

From VCG at VSSA, as after power-on, the sink current settles within 1% in 160 to 330
clocks. The booster slews VCG in under 1 us; the rest is the main devices' own channel
charge, which the booster does not speed up.

## Result on the extracted IP

The CI run of commit ce8186f, with every leaf cell from its extracted layout, reads
`sink_output_resistance` at 3.6 to 26 GOhm over the five corners and both loads, least at
ss_hot, load 1.3, and `sink_headroom` at 0.205 to 0.267 V. The row is met, on the second
recorded attempt, and leaves `signoff/pending`. The INL rows read 0.09 to 0.23 mV (dark) and
0.10 to 0.23 mV (bright), and the noise row 49 to 77 uV, within what the first sink
gave.

At the crossing ff, 1.62 V, 85 C the row first read 0.57 GOhm. The cause was the open reset
switch, not the sink (design note "Reset switch leakage at fast, hot and low supply"); with
S_RST at L=0.2 the crossing reads 7.96 GOhm.
