# xconv: Via1 past the ends of the Rx heads

The first layout counted 1.08 ohm of emitter wiring on each side at typical sheet values, and a quarter of that came from the 32 Via3 that carried the whole side current into the join. The join and riser pads were then widened from 4.0 um to 6.0 um and given Metal4 extensions, which brought the count to 0.762 ohm. The Via1 rows on the inner Rx heads used the same pad width, so they ran past the ends of the 9.96 um Metal1 heads of the rppd. `signoff run signoff/xconv.toml --only drc,lvs` then reported 12 violations of V1.c1 (Metal1 endcap enclosure of Via1), the first at (120.24, 13.72).

Via1 on every Rx head now spans the head's Metal1 alone (4.98 um either side of the centre), while the Metal2 and Metal3 pads keep their width. The next run had no DRC violation, and LVS matched 68 devices and 7 ports.
