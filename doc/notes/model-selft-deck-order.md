# model: an npn13G2 lost its self-heating after an unheated one in the same deck

The heat deck (benches/model_heat.sp) measures each array's Vbe change from self-heating on two single npn13G2 instances, one with selft=1 and one with selft=0. With the pairs written one after the other (heated, unheated, heated, ...), every heated instance after the first unheated one read the same Vbe as its unheated twin, or a few mV higher, although its thermal node showed the expected rise (0.96 K at 66 µA and Vce 1.3 V). Alone in a deck, the same instance read 0.98 mV below the unheated one, which is −1.02 mV/K, as a global temperature sweep gives.

In ngspice 45, an npn13G2 with selft=1 that follows one with selft=0 keeps its thermal node but loses the heating in its currents. The cause inside ngspice was not traced. The heat deck now places every heated instance ahead of every unheated one, and the fit refuses a heated Vbe that is not below the unheated one. The model bench's other decks are not exposed: the DC decks run with selft=0 on every instance and the top deck with selft at its default.

At tt (build/work/thermal/tt1) the deck then gave k between −10.0 and −13.3 V/W for the six arrays, for example −4.17 mV on one Y pair instance at 313 µA and 1.34 V.
