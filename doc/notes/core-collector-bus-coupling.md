# core: 44 fF between the collector buses

With 1.0 um buses 0.5 um apart in every channel and the side trunks 1.0 um apart, Magic's extraction of the core gave 43.7 fF from coll_p to coll_n and 66.1 fF from emit_p to emit_n, on top of 45 fF and 70 fF to vss. The coupling counts twice for a differential signal on the 262 ohm load. core_alone at tt on the extracted core gave a bandwidth of 8.56 GHz with 0.44 dB of peaking.

The channel buses are now 0.8 um wide and 1.5 um apart, and the trunks are 2.0 um apart, which makes the row pitch 16.0 um instead of 14.6 um. The extraction then gave 17.4 fF from coll_p to coll_n and 36.0 fF from emit_p to emit_n, and core_alone gave 11.15 GHz with 1.52 dB of peaking at tt, 12.94 GHz at slow and 9.60 GHz at fast (`signoff run signoff/apace_core.toml`). The higher peaking comes from the MIM zero across Ry, which the lower wiring load no longer damps.

The tail drain buses first covered the whole finger width and added 52 fF from each ydeg node to nbias. They are now 1.0 um tall across the middle of the fingers, which leaves 34 fF to nbias and 36 fF to vss on each ydeg node. With that and the 10 um diode straps, core_alone gives 10.74 GHz with 1.13 dB of peaking at tt.
