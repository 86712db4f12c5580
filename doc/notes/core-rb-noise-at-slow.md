# core: Rb sets the input noise at slow

Rb's thermal noise appears between the diode bases, where the signal is the log-compressed Y current, so it is referred to the input with a gain of about 8 (Ry·Iy/4VT). By that estimate the two 27 ohm resistors (w=4u l=14.3u in rsil) made about 7 nV/rtHz of the total. The noise bench gave 14.4 nV/rtHz at tt, 15.7 at slow and 13.3 at fast, so the stretch goal of 15 nV/rtHz was missed at slow, where VT is smallest.

Doubling the DAC current lets Rb fall to 15 ohm (w=8u l=16u) with the trim range held, which cuts Rb's share by a quarter. The DAC sinks' own noise current, which flows in Rb, is estimated at about 0.1 nV/rtHz at the bases and was not simulated apart. The noise bench now gives 13.6 nV/rtHz at tt, 14.9 at slow and 12.6 at fast.
