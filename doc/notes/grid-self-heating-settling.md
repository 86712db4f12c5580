# grid: 20 ns a point leaves the self-heating tail in the figure

The first grid bench held each of the 25 points for 20 ns and sampled between 15 and 18.3 ns. At tt it gave 0.986% nonlinearity against the 1% limit, and the worst residual (-1.97 mV) was the first point, right after X stepped from the trim's +FS to -0.8 FS. The output kept creeping after every step by about 1 to 2 mV with a time constant near 8 ns, which is the thermal response of the npn13G2 instances (self-heating is on) as the quad currents redistribute.

The points now last 40 ns and are sampled from 30 to 36.7 ns, where the tail is below 0.05 mV. The bench's staircases are written by benches/grid_pwl.py. The thermal tail itself is a slow gain error of about 1% of a step, which a PAM4 receiver sees as a baseline memory effect.
