# cal_switch: shunt across the Y bases leaves an offset and a residual

A shunt gate placed directly between ycp and ycn was simulated first (series and shunt PMOS 40u/0.45u, about 236 ohm each). In cal mode with 400 mVppd at 100 MHz driven into yp and yn through 50 ohm per side, ycp - ycn showed 1.48 mV peak of residual and a 0.99 mV mean offset at tt. The p-side base current flows through the shunt alone, and ycp lags ycn by the shunt's RC, so neither cancels, and the trim would null that offset into the die.

The shunt now runs from yn to ycp and is a copy of the yn series gate, and a permanently open copy from yp to ycn balances its load. Both bases are then fed from yn through equal gates in cal mode, so the base-current drop and the lag cancel. The residual fell to below 0.001 mV without mismatch, and to at most 0.08 mV peak with 0.08 mV mean over 10 mismatch samples at tt.

The open copy had static gates, which made the step at cal exit one-sided. It has since been replaced by a series gate and a shunt copy on ycn that switch with the same edges as the gates on ycp (see cal_switch-exit-step.md). Both bases are still fed from yn through equal gates in cal mode.
