# Ramp start: the sink's turn-on

The first model ramp, from the DC current table and the AC capacitance of RAMP, ended 3.6 mV
below the transistor frame at the same VCTRL (tt, load 1.0, drawn core). The slopes agreed to
0.01% from clock 512 on, so the difference was at the start. Read every 8 clocks, the
transistor ramp first steps up 0.4 mV as PHI_RAMP couples into RAMP, then falls up to 40%
faster than nominal for about 100 clocks and settles over 500. VCG takes its charge from VBC as
the cascode switch closes, and VBC comes back through its 4 uA branch. The excess drop is
3.6 mV at tt.

The model bench now reads the transistor frame every 8 clocks over the first 512, and the
excess over the DC tables becomes the model's start table (RAMP drop against ramp time). What
is left between model and transistors over the rest of the ramp is 0.42 mV at tt.

The start shapes the first codes: the step up leaves codes 0 to 5 narrow (DNL -0.50 LSB) and
the fast part widens codes up to 50 (+0.28 LSB). From code 300 on the model's DNL is under
0.006 LSB. These codes belong to inputs within 25 mV of VTOP, above the 1.30 V dark level, and
the INL rows fit from 1.35 V down. A larger VBC decoupling capacitor or a VCG that is
precharged to its on level before PHI_RAMP would shorten the transient; neither is built.

## Fix: the sink runs through reset

With the regulated output cascode the sink no longer starts and stops at its cascode gate.
PHI_RAMP now joins the sink to RAMP from the start of reset, so its current runs through
S_RST and RAMP settles 3 to 5 mV below VTOP (I_R times S_RST's 1 kOhm, a span shift of
0.4%). When S_RST opens the ramp falls at once at its full slope, and counting starts four
clocks later, clear of S_RST's edge.

On the schematic at tt the first 512 codes of a locked transistor ramp, read at every
counting clock, have a DNL of at most 0.0033 LSB (`inl` bench, row `start_dnl`), and the
model's DNL over all codes falls from 0.50 to 0.025 LSB (`model` bench). The model's start
table now runs from S_RST opening and holds 0.08 mV of excess drop at tt. On the extracted IP
(CI run of commit ce8186f) `start_dnl` reads 0.0039 to 0.0044 LSB at the five corners and both
loads, and the model's DNL over all codes 0.036 to 0.052 LSB.
