# Load: full-scale gain short with the planned RL

With RL at the planned 230 ohm the signal path gave 175 mV at (+FS, +FS) at tt, 12% under the 0 dB law. The plan sizes RL from the small-signal resistances (Rx + 2re and Ry + 2re), but at full scale both converters compress: the X converter reaches m = 0.67 instead of 0.70 and the Y converter 0.49 instead of 0.50, and the arrays' ohmic emitter resistance and α take a few percent more.

RL was raised to 262 ohm (a third rsil, as before), which gives 200.4 mV at tt. The bandwidth fell from 7.5 GHz to 6.3 GHz and the quad Vce fell by 0.04 V, so neither row moved close to its limit.
