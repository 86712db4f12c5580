# CI time: the extracted blocks' MOS fingers cost most of each transient

The clean-clone CI run of ebbebe3 took 6053 s, against the 30 minutes that the issue sets. Per bench, from the run folders' start and end times, the apace_quad spec check spent about 31 000 s of CPU: the cal bench 10 700 s (24 runs of 415 to 485 s), the drift bench 5560 s (8 of them failed their −40 °C point, see drift-cold-operating-point.md), cal_live 3000 s, headroom 2600 s, top 2180 s, comparator 1980 s, grid 1520 s and thd 1430 s. Each trimming transient runs the whole top with the controller for 1.5 to 1.7 µs.

Cause, measured by hand on the cal bench's netlist at tt (first 300 ns, one thread, one run alone): the extracted netlist took 36 s, the same netlist with each block's parallel MOS fingers merged into one instance took 16 s, with the HBTs merged as well 10 s, and with the drawn blocks' schematics 12 s. The extraction gives every 5 µm finger of the tails and followers its own PSP instance, 496 in the core, X converter and load and 78 in each cal switch, against about ten in the schematics.

Not fixed here. The lever is the drawing: tails and followers drawn with fewer, wider fingers (for example 25 µm rather than 5 µm) would cut those instances about fivefold at the same area and matching. That is a redraw of three blocks with their DRC, LVS and rows, and stays open with ci_time in signoff/pending.
