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
