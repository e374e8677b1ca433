# loop: transistor run pulled in instead of starting in lock

In the clean-clone CI run at 068d269 the ten live cycles of the transistor run were a pull-in. At tt the held difference fell from 81.8 to −9.6 mV against the pump's null of −5.1 mV (the held difference at which the VTUNE steps vanish), while the sampled error moved from 0.2 to 11.4° and was still moving 0.4° a cycle at the end. At slow it rose from −49.9 mV through the null to +47.2 mV. At fast it stayed within 1°. The null lies within 1° of the S-curve's zero at every corner (−5.1, −8.9 and −0.55 mV at 7.5, 8.3 and 6.6 mV a degree), so the loop was not at fault. The first live edge had been placed 10.9, −6.0 and +1.7° from the zero.

The phase came from the five early REF edges of the free run. They are 3.13 ns apart and high for 1.5 ns, so the sampler tracks for only 1.6 ns before each of them, against 5.1 ns before a live edge, and their held differences are read 1.2 ns after the edge, where at slow the hold node still moves by about 100 mV. The sampler delay fitted to those five values is therefore not the delay of a live edge.

The early edges now only place one probe REF edge near the zero. The probe edge is shaped like a live edge (5.1 ns low before it, 4.9 ns high, read 2.5 ns after the edge) and comes one reference period before the first live edge. The live train is moved by the probe's held difference from the pump's null over the S-curve slope, both from the gm fit of the same corner, and by 3° more, so the first live edge samples about 20 to 25 mV from the null and the first corrections stand above the 10 mV floor at which their sign is judged. The free run grew by 10 ns for the probe's low time and its read.

The first runs with the probe edge (commit ff43529, extracted ring) read the held difference along the S-curve's tangent. At tt the early edges had put the probe 109.8 mV above the gm fit's null of −1.4 mV, 14.9° by the tangent. The live cycles then held about 15 mV less than that reading gave for their phase (5.5 mV at the first live edge, where 20.4 mV was aimed), and the held differences at which the VTUNE steps vanished put the pump's null 1.5 to 2.2° before the probe's estimate. The sampler fit's S-curve of the real divide-by-2 at k = 15 is steeper than its tangent on that side of its zero, and scaled to the gm fit's slope it reads the same probe as 13.6°. The bench now reads the probe along that curve. At fast, where the probe landed 5.9° from the null, the tangent reading served, and the run held within 3.5° of the null with transistor_lock_deg at 2.7°.
