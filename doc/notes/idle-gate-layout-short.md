# First build of the idle gate layout: IDLE_B shorted to IDLE_ON

The first build of `layout/ws_idle.tcl` passed DRC, and LVS found one net in the layout where
the schematic has IDLE_B and IDLE_ON. The OTA bias gate's PMOS (gate IDLE_ON) and NMOS (gate
IDLE_B) were placed at the same x. Every gate leaves its device on a metal1 stub at the
device's x, the PMOS stub down to its gate track and the NMOS stub up to its own, so the two
stubs overlapped between the two gate tracks. With the short the header gate sat between the
rails, and the idle gate bench read 66 to 1776 mV of header drop.

Fix: the NMOS half of the gate moved under the pull-up PMOS, whose gate is also IDLE_B. The
script now says that a PMOS and an NMOS at the same x must share their gate net. LVS then
matched, and the header drop read 1.57 to 2.44 mV at the five corners.
