# eye: the model's 10 GBd eye is far more open than the transistors'

The eye bench trims the whole circuit at +FS X, sends the first 256 symbols of the records' Gray-coded PRBS9 sequence into Y at 10 GBd (400 mVppd, 24 ps edges from 20 to 80 %, 50 ohm per side, 100 fF on each output), and reads the eye of the transistors and of the model fitted at the same corner with one function. At tt (`signoff sim signoff/apace_quad.toml eye --corner tt --samples 0`) the transistors' smallest inner eye was 56.5 mV and the model's 91.2 mV, an error of 61 % against the row's 10 %, and their RLM were 0.925 and 0.981, 0.056 apart against the row's 0.01. Both rows stay unmet.

The same bench at slow and fast, outside CI, misses both rows too.

| corner | transistors (mV, RLM) | model (mV, RLM) | height error | RLM error | bandwidth, transistors and model (GHz) |
|---|---|---|---|---|---|
| tt | 56.48, 0.9252 | 91.18, 0.9810 | 61.4 % | 0.056 | 4.81, 5.09 |
| slow | 64.23, 0.9276 | 107.81, 0.9874 | 67.9 % | 0.060 | 5.17, 5.43 |
| fast | 46.11, 0.9242 | 62.92, 0.9752 | 36.4 % | 0.051 | 4.27, 4.27 |

## Cause

Two things open the model's eye, and the larger one is outside what the law can carry.

The law is a static nonlinearity followed by the fitted poles and zero. Those give a bandwidth of 5.09 GHz where the transistors' own AC run gives 4.81 GHz (model bench at tt, both before and after the thermal terms were rewritten), and at 10 GBd the eye is mostly closed by intersymbol interference, so a 6 % wider band opens the eye by 12 %.

At fast the two bandwidths agree and the model still misses by 36 %, so the larger part lies elsewhere. The transistors close their eye with the drive level, which a static law followed by linear poles cannot do. Driven at FS/8 with the same sequence and edges (step clock every 10 ps), the transistors' eye scaled back to full scale was 75.2 mV with an RLM of 0.967, against 56.7 mV and 0.926 at full scale. The model closes by 2 % over the same step. A full-scale run that saved the inner nodes (step clock every 20 ps) shows where the eye is lost.

| node (transistors, tt, full scale) | smallest eye (mV) | eye over mean level spacing | RLM |
|---|---|---|---|
| Y pins (yp − yn) | 110.3 | 0.865 | 0.994 |
| Y bases after the cal gates (ycp − ycn) | 87.3 | 0.719 | 0.979 |
| quad collectors (coll_p − coll_n) | 74.5 | 0.626 | 0.922 |
| outputs (outp − outn) | 56.1 | 0.514 | 0.925 |

The RLM falls by 0.057 between the Y bases and the collectors, against 0.015 through the cal gates, which are a linear RC. This points at the Y pair, the diodes and the quads, whose time constants follow their currents while the full-scale symbols swing those currents by about half the tail. The followers then take a further fifth of the eye. Their emitter current swings by about ±0.29 mA around 0.6 mA into the 100 fF loads (from the slope of each output), so their Vbe moves with the edges.

## Attempts

| attempt | what was run | transistors (mV, RLM) | model (mV, RLM) | height error | RLM error |
|---|---|---|---|---|---|
| 1 | step clock every 5 ps under the symbols, model fitted with the law before its thermal terms were rewritten | 56.74, 0.9256 | 89.81, 0.9792 | 58.3 % | 0.054 |
| 2 | as 1 with a step clock every 20 ps, and with none (steps up to 53 ps) | 56.08, 0.9246 and 56.08, 0.9242 | 89.81, 0.9792 | 60.2 % | 0.055 |
| 3 | as 1 with the model's poles and zero scaled by 0.945 to the transistors' 4.81 GHz | 56.74, 0.9256 | 79.26, 0.9763 | 39.7 % | 0.051 |
| bench | step clock every 10 ps, model bench run inside the eye bench with the rewritten thermal terms | 56.48, 0.9252 | 91.18, 0.9810 | 61.4 % | 0.056 |
| 4 | tt, input section (drive to Y bases) ahead of the static law, the rest of the response after it; parameters of build/work/eyemodel/m2_tt without the large-signal pole, on the saved transistor wave of build/work/eye/tt2 | 56.48, 0.9252 | 76.71, 0.9771 | 35.8 % | 0.052 |
| 5 | tt, as 4 with the large-signal pole (swing_tau fitted from full-scale tones, 1 ns power average), eye bench build/work/eyemodel/e1 | 56.48, 0.9252 | 46.84, 0.9599 | 17.1 % | 0.035 |
| 5 | slow, as above, eye bench build/work/eyemodel/e1_slow | 64.23, 0.9276 | 58.71, 0.9581 | 8.6 % | 0.030 |
| 5 | fast, as above, parameters of build/work/eyemodel/m2_fast on the saved transistor wave of build/work/eye/fast2 | 46.11, 0.9242 | 35.03, 0.9611 | 24.0 % | 0.037 |
| 6 | as 5 with a 3 ns power average, on the saved waves (tt2, slow1, fast2), not kept | 56.48, 0.9252; 64.23, 0.9276; 46.11, 0.9242 | 52.29, 0.9570; 64.26, 0.9511; 40.15, 0.9594 | 7.4 %, 0.1 %, 12.9 % | 0.032, 0.024, 0.035 |

Attempts 1 to 3 read the parameters that the model bench had fitted at tt with the committed law, and none of them changed the model. After them the response fit was moved to an AC run without self-heating (5 poles and 4 zeros, 4.726 GHz against the transistors' 4.724 GHz), and the eye bench with that fit read 77.41 mV and 0.9796 at tt against the transistors' 56.48 mV and 0.9252 (run build/work/lead/eye_tt), still 37 % and 0.054 apart. Attempts 4 to 6 change the law. Attempts 4 and 6 were read in Python with the eye bench's own functions on the saved transistor waves, and attempt 5 by the eye bench at tt and slow. Attempt 2 shows that the bench's step control moves the transistors' eye by about 1 %, so the bench keeps a step clock every 10 ps. At FS/8 the model with the fitted poles read 91.5 mV (scaled), 22 % above the transistors' 75.2 mV, and with the scaled poles 80.8 mV, 8 % above.

## Where the full-scale eye is lost

To find the stage, the analog top (model_top_circuit.sp, trim code 64, no controller) was run with the eye bench's 256 symbols at full scale and at FS/8, and the inner nodes were saved (build/work/eyemodel/tran and tran8, 5 ps step clock). At full scale it reads 56.69 mV and 0.9258 at the outputs, as the whole system does. Each stage of the law was then driven by the transistors' own waveform at its input and compared with the transistors at its output.

| stage, transistors' input to law's output | transistors (mV, RLM) | law (mV, RLM) |
|---|---|---|
| drive to Y bases, AC response alone | 87.6, 0.979 | 90.9, 0.990 |
| Y bases to collectors, static law and AC response | 75.3, 0.924 | 94.5, 0.972 |
| collectors to outputs, AC response alone | 56.1, 0.925 | 58.1, 0.923 |
| drive to outputs at FS/8, AC response alone, scaled by 8 | 75.6, 0.968 | 77.5, 0.971 |

The followers and the input section are linear to within 4 %, so a follower model that slews on its sink current would not move the eye. The loss lies in the core, between the Y bases and the log nodes (the Y pair emitters already lose a quarter of their eye against the static law), and it appears only at full scale. A 1 pF current-dependent pole at the log nodes (C·n·VT/I on each side) and the quad tails' charging (about 480 fF on tail_w and 300 fF on tail_z, from the same run) each moved the collectors' eye by less than 6 mV, because the two sides of each pair move in opposite directions and their lags cancel in the difference.

Full-scale tones on the top without self-heating (build/work/eyemodel/tone) show the same loss in the frequency domain. Against 0.5 GHz the transistors' fundamental droops 1.2 % more than the law at 1.5 GHz and 3.6 % more at 2.5 GHz, and their third harmonic is 12 dB above the law's at 1.5 GHz (−37.9 against −50.0 dBc). One pole of 17.5 ps at full scale fits both droops. A pole that follows the instantaneous imbalance can also lower the RLM to the transistors', but at the size that does so it gives about 10 dB more third harmonic at 1.5 GHz than the transistors.

## Fix

The law now carries the input section ahead of the static law and a large-signal pole after it (doc/error_model.md, "Large-signal response"), both fitted by the model bench, which adds the AC response at the Y bases and the three tones to model_ac.sp. The model bench's rows are unchanged at every corner. The model's eye is now smaller than the transistors' at tt and fast and within 10 % at slow. The RLM stays 0.03 to 0.037 above the transistors' at every corner, because the pole acts on the signal power over 1 ns rather than on each level, so neither row is met at tt. The power average is an assumption (attempt 6), and 1 ns is kept because it settles within the 32 symbols that the bench skips.

Until a level-dependent term is found that also keeps the tones' third harmonic, you should take 10 GBd eye heights and RLM from the transistors. The model's eyes in the records now lie below the transistors' at tt by about 17 %, so read them as a lower bound rather than an upper one.
