# model: THD error at slow above 2 dB on the extracted twin-half-cell core

The model bench, fitted on the schematic twin-half-cell core, gave a THD error at 100 MHz of 1.54 dB at slow. In the clean-clone CI run of ebbebe3, on the extracted core with its resized zero capacitors, the same row (model_thd, locked, at most 2 dB) read 1.11 dB at tt, 0.77 dB at fast and 2.22 dB at slow, so it failed at slow. The model read −53.5 dBc at 100 MHz and −52.3 dBc at 20 MHz, while the transistors read −51.3 and −53.6 dBc: their third harmonic grows with frequency, and no term of the law did that.

Cause, found with the transistor tone at slow (model_tones.sp at 100 MHz, by hand): 100 fF added from each log node (the diode arrays' emitters, emit_pa to emit_nb) to ground raised the third harmonic by 0.6 dB, and so did 100 fF on each Y pair emitter, while 100 fF on the diode bases or 45 Ω less Y source resistance changed nothing. Each log node holds about 390 fF (a 1 A AC probe, 100 to 300 MHz), and the diode current that charges it goes as the slope of the current over the current, because the node follows a logarithmic Vbe. The full-scale 0.5 GHz tone that the bench already ran for the large-signal pole showed it plainly: −40.8 dBc on the transistors against −53.3 dBc from the law.

Fix: the law now charges each log node (`law.log_node`, doc/error_model.md), with the capacitance measured by AC probes in model_ac.sp, and a zero in the rest of the response cancels the small-signal pole that the fitted poles already hold. At slow (`signoff sim signoff/apace_quad.toml model --corner slow`), model_thd went from 2.22 dB to 1.53 dB and model_thd_low from 1.30 dB to 1.27 dB; the 0.5 GHz tone reads −45.0 dBc on the law against −40.8 dBc on the transistors, so the law still misses part of the distortion at GHz rates (the Y pairs' emitter nodes charge in the same way and are not modelled).
