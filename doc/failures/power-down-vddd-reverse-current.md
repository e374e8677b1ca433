# power-down: VDDD takes current back at fast

The power-down run at fast (`python3 benches/power_modes.py --modes power_down --corners slow fast --power-down-ns 122.5` at commit 8e47028, the loop bench's transistor deck with the extracted ring_core) failed its own row, because `model.measure.power_mw` refuses a supply that delivers negative power. Read from the run's waveform with `model.measure.mean_current`, the VDDD source took back 28.0 and 29.0 µA over the last two reference periods, while VDDA delivered 5.53 and 5.47 mA. The VDDD current turned negative about 40 ns after PD rose, as the ring stopped, and kept falling to the end of the run. At tt and slow it stayed positive (1.4 and 3.9 µA over the last period).

Some cell with a path from VDDA to VDDD, such as the prescaler's CML to CMOS converter or vtune_monitor's output stages, pushes current into the VDDD rail once the bias is off. That path was not traced, and neither was the settled value.

Fix, not made: find the path with a .op of the cells in the power-down state, and give it a PD-gated cut. Until then the datasheet gives the fast figures from the waveform and says that VDDD must be able to sink about 30 µA in power-down at fast, or be held by the other loads on its rail.
