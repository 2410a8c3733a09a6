# Bias layout: VSSA rail at the resistor's guard ring

RBN (res_high_po W=0.35, L=50) is drawn as two L=25 bars in series inside the kit's guard
ring, turned to lie along x, with metal1 on all four sides of the ring. The VSSA rail that
ties the ring to the side rails first ran along the ring's upper side on its centreline,
0.24 um tall. Magic's full rules then flagged 4 errors of met1.2 at the two upper corners,
where the rail ended 0.01 um short of the metal1 on the ring's ends.

Fix: the rail now reaches from the top of the ring's upper side down past the ends of the
ring's end strips, so that it overlaps them and no gap is left. LVS merges the two bars into
one L=50 resistor, so the schematic is unchanged.
