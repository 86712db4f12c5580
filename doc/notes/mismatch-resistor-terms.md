# Mismatch: resistors drawn with one term, or none

The error model's mismatch draw (model/mismatch.py) gave RL only the rppd area term, 1.5 %·µm/√(W·L), scaled by a share of RL taken to be rppd. Rb is rsil and had no draw at all, and neither had Rx or Ry. The kit gives both resistor kinds a sheet term and two size terms, so RL's sigma was low and Rb, Rx and Ry carried no mismatch.

## Cause

The kit's rppd and rsil subcircuits in resistors_mod_mismatch.lib call the r3_cmc model with sw_mman = 1 and draw three numbers of standard deviations for each instance (nsmm_rsh, nsmm_w, nsmm_l). With the model's default sw_mmgeo = 0, r3_cmc scales them by the width and length that it sees as drawn, which are the subcircuit's weff (w + 0.01 µm for rsil, w + 0.006 µm for rppd) and its leff (l, with b = 0). In libs.tech/verilog-a/r3_cmc/r3_cmc.va (the sw_mman branch and the r0 line):

| term | r3_cmc | rsil | rppd |
|---|---|---|---|
| sheet | rsh · exp(0.01 · nsmm_rsh · smm_rsh / √(l · w)) | smm_rsh = 1.2 % | smm_rsh = 1.5 % |
| width | weff + nsmm_w · smm_w / √l | smm_w = 0.01 µm | smm_w = 0.01 µm |
| length | leff + nsmm_l · smm_l / √w | smm_l = 0.01 µm | smm_l = 0.01 µm |

The body is rsh · leff / weff, where the electrical weff adds the card's xw (0.01 µm for rsil, 0.006 µm for rppd) once more. The two end contacts, rzspec/w each, carry no mismatch, so a whole resistor's error is its body's error times the body's share.

## Fix

Every resistor pair is now read from the block netlists with its kind and size and drawn with the three terms and the end share. Each term is drawn as r3_cmc applies it, so the sheet term is log-normal and the size terms divide.

| resistor | kit cell, w × l | sheet (%) | width (%) | length (%) | body share | sigma of one (%) |
|---|---|---|---|---|---|---|
| RL (Xrlp, Xrln) | rppd, 4 × 3.58 µm | 0.396 | 0.132 | 0.140 | 0.930 | 0.409 |
| Rb (Xrbp, Xrbn) | rsil, 8 × 19 µm | 0.097 | 0.029 | 0.019 | 0.937 | 0.097 |
| Ry half (Xryp, Xryn) | rppd, 10 × 5.1 µm | 0.210 | 0.044 | 0.062 | 0.950 | 0.212 |
| Rx half (Xrxp, Xrxn) | rppd, 10 × 3.38 µm | 0.258 | 0.054 | 0.094 | 0.926 | 0.259 |

RL's sigma is 3 % above the former area-only figure (0.396 %), because the size terms add 11 % and the contacts take 7 %. The whole Rx and Ry, two equal halves in series, have 0.183 % and 0.150 % of sigma and enter law.Offsets as x_degeneration and y_degeneration. An Rb error moves its diode base by the current through it at code 64 times the error (64 LSB and the diode's base current through Rbp, 63 LSB through Rbn, about 4.1 mV of drop each at tt), and is added to the diode offset with the opposite sign of the base shift. Its sigma is about 6 µV, far below the diodes' own 0.91 mV.

tests/test_mismatch.py checks the kit's figures against the library, each resistor's sigma against a hand calculation, the drawn sigma over 4000 draws against the formula within 5 %, and the draws' repeat by seed.

Note that the kit draws each number as gauss(1, 1, 1), which in ngspice is 1 + N(0, 1): 200 such draws in an ngspice run gave a mean of 0.95 and a sigma of 0.96. Every resistor of a transistor mismatch run therefore sits one sigma of each term above its nominal value. The shift is common to a matched pair, and it is below 0.4 % of a whole resistor, so the model draws about zero.
