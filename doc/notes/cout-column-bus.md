# Unjoined columns of ws_cout

The first draw of `layout/ws_cout.tcl` painted each column plate down to the bus level but
never painted the bus itself. `signoff extract signoff/ws_cout.toml` failed LVS with nine
nets in the layout against two in the schematic. Each column was a net of its own, with
four capm top plates and four cap2m bottom plates, and only the first column reached the
RAMP label.

Fix: the bus is one metal4 rectangle from the left edge of the first plate to the right edge
of the last, under every column. LVS then matched all 64 devices and both ports.
