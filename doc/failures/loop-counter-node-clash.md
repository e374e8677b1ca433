# loop: behavioural counter never counted, FLL drove VTUNE to the clamp

In the first closed loop on behavioural blocks, VTUNE rose to the top of the tuning clamp within 50 ns and the ring stayed at 3.88 GHz. WIDE and LEAD were high on every cycle, so the FLL kept pumping up.

The swallow counter's stand-in sent its P0 to P2 inputs through adc_bridge models into internal nodes named p0 to p2. SPICE names are not case sensitive, so each bridge had its input and output on the same node, and the comparison of the count with P was unknown from the first step. FB never rose, the PFD saw only REF edges and asked for more frequency. The prescaler stand-in had the same symptom for a second reason: its bridges had in_low and in_high 20 mV apart, and the CML input passed through the unknown band on every edge, which latched the flip-flops at unknown.

We renamed the internal digital nodes (p0d to p2d) and gave every bridge equal thresholds. The counter then divides by 2P + S = 15 and the behavioural loop locks at 3.000 GHz.
