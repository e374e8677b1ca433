# Phase spacing lost to load resistor mismatch

The first ring used 1 um wide rppd loads (about 300 ohm in 0.9 um) in the stages and buffers. At the slow corner with only the resistor mismatch drawn, one sample already showed a spacing error of 1.45 deg at 3.0 GHz, and with every mismatch drawn two samples gave 2.4 and 2.6 deg against the 3 deg limit. A load mismatch moves the low level of one side of the pair and so the differential zero crossing, and the small resistors matched far worse than the four-instance HBT pairs.

With 4 um wide rppd loads the same samples fell to about 0.8 deg. The final loads, 3 um wide rppd in parallel with 4 um wide rhigh, gave 0.9 to 2.0 deg over ten samples at the slow corner.

The same runs showed a systematic 0.58 deg with no mismatch at all. Stage 0 ran 0.5 ps faster than the others because the divide-by-2 tap carries the div2 input and the dummy taps did not, so the tap's Miller capacitance, seen by stage 0, was smaller. Each dummy tap output now carries a 30 fF cap_cmim in place of the div2 input, and the systematic part fell to 0.24 deg.
