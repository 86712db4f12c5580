# model: the core fit stopped on the diode term's bound

With quad_ohm given per array (doc/error_model.md), the core fit's test on a sweep made by the law itself (Ry 290 Ω, diode 2 Ω, quad 4 Ω) returned Ry 290.13 Ω, diode 0 Ω and quad 1.89 Ω, with a residual of 3e-7 of the tail current. Ry and the two ohmic terms trade against each other over the sweep, and from a start of 1 Ω for both terms the least-squares search ran into the diode term's lower bound and stayed there. From 4 Ω it found the true values to 1e-5.

fit_core now starts from both 1 Ω and 4 Ω and keeps the fit with the lower cost. The test fails on the old single start.
