# load: collector wiring and the 3 GHz load row

The load has 8 followers a side and RL of w=10u l=9.35u (blocks/load.spice). RL with the collector nodes coll_p and coll_n is the whole circuit's dominant pole, so every fF of wiring on these nodes counts against the load row (load_bandwidth, at least 3 GHz at every corner). On the schematic, 5 fF more on each collector node costs about 0.08 GHz.

## Floorplan

The block is 131.6 x 65.3 um. The followers sit in one row, the outp half left of the axis and the outn half its mirror image on the right, with a dummy and a substrate tap at each row end. The base bus of each half is a single Metal2 line of 52 um drawn straight over the cells' base pins, so no collector node carries a stub. Each RL half is placed directly under its half of the row, and a 0.5 um Metal1 jumper joins its head to the base bus between the first two followers. Rcm sits on the axis below the RL halves, and the vcc spine runs up the axis between the two collector nodes. The emitters meet a Metal3 track over each half, and a riser from the track's middle carries the output to the sinks above the row, whose quarters are mirrored in the same way.

The base bus stops 5 nm short of the base pin's top edge. At full pin height it would lie 0.235 um from the emitter's Metal2 plate, and M2.e asks for 0.24 um along a run of more than 1 um.

## Results

`signoff run signoff/load.toml` ends SIGNOFF PASS (DRC, LVS and the load row).

| netlist | tt (GHz) | slow (GHz) | fast (GHz) |
|---|---|---|---|
| schematic | 3.55 | 3.31 | 3.81 |
| drawn, extracted | 3.52 | 3.30 | 3.75 |

The extracted block carries 314 fF of wiring capacitance, of which 11.5 fF is on each collector node:

| coupling of coll_p (coll_n alike) | fF |
|---|---|
| vss | 5.18 |
| vcc | 0.45 |
| RL body | 0.48 |
| own output (outp) | 5.38 |
| other collector node | 0.01 |

The coupling to the node's own output is bootstrapped by the follower, so it costs little. About 6 fF a side reaches an AC ground, and the drawing costs 0.02 to 0.06 GHz against the schematic.

The script counts the drawn resistance that the extracted netlist gets (layout/wires.py):

| net | typical (ohm) | high (ohm) |
|---|---|---|
| outp, outn (emitters to riser) | 0.198 | 0.330 |
| top/coll_p, top/coll_n (RL end to Rcm) | 0.085 | 0.104 |

Both pairs are mirrored, so their imbalance is 0.

## Earlier drawing with 16 followers a side

A schematic with 16 followers a side was drawn in two rows with the outp and outn followers interleaved in pairs. Each row carried full-width coll_p and coll_n base buses below it, so each base net ran about 250 um of bus along both rows. That drawing was DRC and LVS clean but missed the load row:

| netlist | tt (GHz) | slow (GHz) | fast (GHz) |
|---|---|---|---|
| schematic, RL 10u x 9.35u | 3.33 | 3.09 | 3.59 |
| 0.8 um buses 1.5 um apart, 2.0 um collector spines, 443 fF of wiring | 2.64 | 2.46 | 2.82 |
| 0.5 um buses 2.1 um apart, 1.0 um collector spines, 434 fF | 2.73 | 2.54 | 2.91 |

Its collector nodes carried 20 to 24 fF to vss, 7.4 fF between coll_p and coll_n, and 5 to 6 fF to each output. Magic's deck puts about 35 aF per um of edge on Metal2 and 40 aF on Metal1, so the buses' and stubs' fringe set this, and a higher metal did not help. Because 16 followers left no drawing that met the row, the schematic was cut to 8 a side, which holds the followers' offset near 1.3 mV.

If you change the load, keep each collector node's wiring to about 10 fF to ground or less, and do not interleave the two halves, because that runs both base nets along the whole row and couples them to each other.
