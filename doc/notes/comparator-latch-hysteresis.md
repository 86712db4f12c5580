# comparator: SR latch on the latch nodes gives hysteresis

The first cut drove a NAND SR latch straight from the StrongARM's latch nodes. In the decision-time testbench at tt, a -0.3 mV input followed by a +0.3 mV input gave the same decision twice. A NAND gate loads its input differently with its output high or low, so the held state unbalanced the latch nodes by more than 0.3 mV of input.

Each latch node now drives an equal inverter, and the inverters set and reset a NOR SR latch. With this change the testbench resolves +0.3 mV and -0.3 mV in turn at tt, slow and fast.

The alternating testbench (benches/alternating.sp) now repeats this run as a row of its own: ±0.3 mV that changes sign at every strobe, 40 strobes, at the follower common mode. It counted 0 wrong decisions at tt, slow and fast. Two runs at tt outside the row, at ±0.03 mV and ±0.01 mV, also gave 0.
