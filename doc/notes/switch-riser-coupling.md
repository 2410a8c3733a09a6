# VCTRL coupling in the first switch layout

In the first layout of ws_switch, VCTRL's metal3 riser ran 0.65 um from the riser of
PARK_FB, which toggles at both ends of every calibration phase while S_CAL is open.
`signoff extract signoff/ws_switch.toml` showed 1.1 fF between them, so each edge put
about 2 fC onto C_CAL, against a charge budget of 4 fC per phase. The two edges are of
opposite sign and cancel only as far as the two couplings are equal.

Fix: S_CAL and S_PARK moved one slot to the right. The extracted coupling is now 0.47 fF.
The largest remaining couplings onto the sensitive nets are 1.5 fF from OTA_OUT to VCTRL,
which S_CAL bridges anyway, 0.8 fF from TGT_FB to RAMP (12 uV on 117 pF before the sample)
and 0.5 fF from RST_B to RAMP.
