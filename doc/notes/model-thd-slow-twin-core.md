# model: THD error at slow above 2 dB on the extracted twin-half-cell core

The model bench, fitted on the schematic twin-half-cell core, gave a THD error at 100 MHz of 1.54 dB at slow. In the clean-clone CI run of ebbebe3, on the extracted core with its resized zero capacitors, the same row (model_thd, locked, at most 2 dB) read 0.77 dB at tt, 1.11 dB at fast and 2.22 dB at slow, so it failed at slow. The transistors' THD at slow worsens by about 1.6 dB from 20 MHz to 100 MHz, and no term of the law does that; the larger zero capacitor across each half's Ry, which lifts the response at slow, is the likely cause and was not traced.

Not yet fixed.
