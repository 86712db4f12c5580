# core: diode emitter wiring 1.01 ohm above the quads at the high metal corner

In the first layout each diode emitter net was collected by a 3.0 um wide Metal5 strap between the two diode rows, with the Kelvin point in its middle. The layout script counted 0.921 ohm (emit_p) and 0.939 ohm (emit_n) against 0.241 ohm for each quad half at typical sheet resistance, a diode-minus-quad imbalance of 0.698 ohm. With the high-corner values (Metal3 to Metal5 at 0.103 ohm per square, 20 ohm per via) the imbalance was 1.014 ohm, over the 1 ohm that the THD budget allows.

The quads share their tail track between both halves, so only the stub of each instance enters their difference, while the diode current also crosses its track, the Via4 array and the strap. The straps are now 5.4 um wide, which doubles the Via4 array on each diode track and halves the strap's squares. The script then gave 0.470 ohm at typical and 0.657 ohm at the high corner. After the channel buses were spaced further apart (see core-collector-bus-coupling.md) it gave 0.487 ohm and 0.677 ohm. The straps were then widened again to 10.0 um, which gives 0.348 ohm at typical and 0.464 ohm at the high corner (emit_p 0.581 ohm, emit_n 0.589 ohm, each quad half 0.241 ohm at typical).
