# core: the second tail's substrate tap reached vss only through the substrate

The first drawn core had a ptap1 strip under each Y tail and a ptap1 beside every dummy npn13G2, but only the first tail's strip carried the vss label. LVS (`signoff run signoff/apace_core.toml --only drc,lvs`) failed with "the device at (71.91, 130.63) reaches the rest of its net only through the well or substrate: join them with metal". That point lies in the second tail, whose sources are tied to their own strip.

Every tap is now joined to the labelled one in Metal1. Two rails run up both sides of the array through the dummies' taps and the Y row's dummy taps to the first tail's strip, and a short rail beyond the gate bars joins the two tail strips. The next run gave an LVS match (111 devices and 11 ports) and no DRC violation.
