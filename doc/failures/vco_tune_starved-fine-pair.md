# Starved fine tuning pair in vco_tune

In the first vco_tune the VTUNE and VMID devices of the fine tuning pair were 2u/2u hv NMOS at 13 uA. They needed about 1.1 V of gate-source voltage, so their sources sat at 0.07 to 0.18 V and the split-tail current sinks were in triode. The pair then steered only a small part of its current and VTUNE moved the ring by a few percent across the whole window, which was far from the 22 % wide bands that the loop needs.

The pair devices are now 20u/1u, which puts the sources near 0.47 V at VMID and leaves the sinks in saturation at every corner. The degeneration resistor was cut from 34 kohm to 20 kohm at the same time so that the pair is fully steered, and the tuning current clamped, about 0.5 V either side of VMID.
