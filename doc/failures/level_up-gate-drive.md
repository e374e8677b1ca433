# level_up: skewed delays and lost 0.1 ns pulses

The second shifter was still the cross-coupled type, with hv PMOS throttles gated from the 1.2 V input and an output inverter on one latch node. At slow its output rose 530 ps and fell 890 ps after the input, and pulses up to 200 ps came out empty. The chain bench then showed no charge at the pump until the pfd pulses passed about 0.25 ns, so the dead zone at the pump sat above the pfd's own.

The cause is the gate drive. An hv NMOS with its gate at VDDD (1.14 V at slow) carries about 30 uA/um at 125 C against 220 uA/um with 2.4 V on its gate, so every node it pulls down is slow, and the latch PMOS that finishes the other edge is slower still. A throttle gated at 1.14 V only weakens the PMOS about six times, and the output inverter adds a stage with the load on it.

We now switch the hv NMOS at their sources. Their gates sit at B, one threshold above VDDD (a diode-connected hv NMOS fed with about 1 uA and held by 50 fF), and 1.2 V inverters drive the sources. With a source at 0 V the NMOS sees about 1.9 V of gate drive, and with the source at VDDD it is just off. The rising edge of the input also lifts the output to about VDDD through the same NMOS at once, so both edges start on the same device. The output is the latch node itself. The sizes were set over the five corner crossings, and at slow the skew is 8 ps and a 100 ps pulse comes out 6 ps short.

The cell draws 2 to 5 uA from VDDA into VDDD, the bias leg and the switch that is just off.
