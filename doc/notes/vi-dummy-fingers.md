# Dummy fingers of the V-to-I device

ws_vi's PMOS is one diffusion of ten W=20 L=1 fingers, the outer two dummies. In the first
draw the dummies had both columns on SRC and their gates on VDDA, which holds them off.
`signoff extract signoff/ws_vi.toml` failed LVS: netgen merged the two dummies into one
extra pfet_01v8 from SRC to SRC with its gate on VDDA and did not drop it, since only
devices with every terminal on one net count as shorted.

Fix: each dummy gate is tied to the outer column beside it, so that source, drain and gate
are all SRC (the well stays on VDDA). The device is still off, LVS drops it, and the
extracted netlist keeps it, so its junctions load SRC as drawn.
