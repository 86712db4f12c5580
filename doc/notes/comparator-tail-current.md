# comparator: a 100 uA tail is too slow for 15 ns

With two bias units in the tail (100 uA) and 20 um2 latch pairs at L = 2 um, the latch nodes had not regenerated 10 ns after strobe rose at tt. The latch pairs' gate area, which offset requires, loads each node with about 200 fF, and the tail current alone discharges it.

The tail now has six bias units (300 uA, the same overdrive), and the latch pairs are 14.4u/1.4u, which keeps their area and raises their gm. A decision on 0.3 mV now takes 7.4 to 9.0 ns at tt, slow and fast. The tail draws current only while strobe is high.
