# core: a larger MIM lost its top plate connection

The zero capacitor's TopMetal1 link first ended 1.0 um inside the cmim PCell's outline. For 10u x 10u the PCell draws the top plate from -0.04 um, so the link overlapped it. A trial with 20u x 16u (and Ry 8u x 4u, Rb 5u x 18u, tails w=200u l=2u ng=40 in both SIZES and blocks/core.spice) failed DRC on TM1.b at (51.675, 120.21) and LVS with the top plate on a net of its own, because at that size the PCell insets the top plate to 0.55 um.

The link now runs to the capacitor's centre. The same trial then passed DRC and LVS, and so did the sizes in blocks/core.spice. The trial sizes were not kept.
