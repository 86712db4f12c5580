# Load: follower emitter vias off the 5 nm grid

The first drawing of the load failed DRC with 384 via2_drw_Offgrid errors. The Via2 arrays on the follower emitters were centred on the emitter's Metal2 box, which runs from -0.785 um to 0.77 um, so the array's centre and every via edge fell on a 2.5 nm step.

The via box is now taken from -0.78 um to 0.77 um, whose centre lies on the grid, and the load passes DRC. The enclosure by the cell's Metal2 is still 0.2 um.
