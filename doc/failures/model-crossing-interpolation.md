# Edge spur reads high at 50 points a cycle

## What failed

We checked the edge method for the reference spur against the FFT method on one waveform: a 3.0 GHz carrier, limited like a CML output, with a phase modulation of 0.02 rad at 100 MHz (exactly -40 dBc). The FFT method gave -40.00 dBc. The edge method, on crossings taken from the same waveform at 50 points a cycle, gave -39.55 dBc.

## Cause

Crossing times come from linear interpolation between two samples. Its error depends on where the crossing falls between them, and when the time grid is locked to the carrier that position moves with the phase modulation itself. The error then adds to the modulation as a gain of about 5%, so the spur reads about 0.45 dB high. A randomly jittered grid still read 0.3 dB high. At 100 points a cycle the error is 0.06 dB, and at 200 points it is below 0.01 dB.

## Fix

- The edge-method test takes its crossings from a waveform at 200 points a cycle. The spur extractors themselves are unchanged.
- The loop run should save the phase output at 100 points a cycle or more over the window where the spur is measured. If that costs too much, `spur_dbc_waveform` on the same window gives a second figure. In the cases above the error at 50 points made the spur read high, which is the safe side.
