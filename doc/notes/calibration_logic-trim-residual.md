# Calibration logic: trim residual is a full LSB

The search ends on the highest code whose output is not above zero, so the output left at that code lies between minus one LSB and zero (about −0.7 mV to 0 at the planned 0.7 mV step). A fixed unit sink on base_n does not change this, because it shifts the output by the same half step during the comparisons and after them. The logic bench and the stand-in loop in ngspice both show it: an offset of −20.1 mV ends at code 92 with −0.5 mV left.

To bring the residual within ±½ LSB, the half step must be present during the search only. Switch the unit sink on base_n with cal, so that it sinks while cal is high and is steered away from both bases when cal is low. The search then ends where the output is within ±½ LSB after cal falls. The controller needs no change, and code 64 then gives one unit of differential current outside calibration.
