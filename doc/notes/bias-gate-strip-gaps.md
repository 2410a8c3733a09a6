# Bias layout: gaps in the generated gate strip

The first build of `layout/ws_bias.tcl` drew MN2 (W=66 L=6) as one six-finger cell of the
kit's nfet_01v8 generator and tied its three drain columns up to the gate contact strip on
metal1, which makes the VBC diode. Magic's full rules flagged 16 errors (68 areas of met1.2,
spacing under 0.14 um) at the tops of those columns.

The generator does not draw one strip across a multi-finger device. Each gate gets its own
metal1 piece, and neighbouring pieces stop 0.33 um apart over every source and drain column.
A column raised into such a gap leaves slivers of about 0.1 um to the pieces on either side.

Fix: a continuous metal1 bar is painted over the whole strip, as ws_ota does for its cascode
groups, and the drain columns run up into it. The source columns (YBC) stop at the top of
the diffusion, 0.16 um below the bar. The same bar joins the gate strips of the L=1 and L=8
rows of ws_park.
