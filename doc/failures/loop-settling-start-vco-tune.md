# loop: settling run started while the band-law vco_tune was still settling

The first tt settling run with the band-law vco_tune and the refitted filter overshot its 19.6° start to −21.5° before it settled, and the model, started the same way, reached only −3.8°, so model_error_pct came out at 92 %. The loop ended 6.5 mV of VTUNE above its preset.

The stand-in's frequency at the preset VTUNE was still falling when the core loop started at 100 ns: 3.0227, 3.0149, 3.0093, 3.0061 and 3.0038 GHz at 60 to 100 ns, about 25 ns a time constant with about 4 MHz still to go. vco_tune settles that slowly after the band is written through the registers, where the previous vco_tune had settled within about 60 ns. The loop then met a frequency step of about −0.14 % right after its phase step, which the model's start does not have.

The core loop now starts at the first REF edge after 200 ns, where less than 0.1 MHz is left, and the run has 80 reference cycles so that 60 still follow the start.

To shorten the wait we traced the tail in 110 to 250 ns slices of the settling deck at tt on the extracted ring. It follows the band write and not the end of VT_HOLD: with the VTUNE preset at VMID, so that the hold switch leaves VMID alone, the stand-in still fell from 3.107 to 3.081 GHz between 50 and 160 ns with the same 25 ns time constant. The slow nodes are around the HBTs of vco_tune's fine steering (EOUT, EIN, B1 and B2 fell by about 6 mV from 50 to 110 ns) and IB_VT. pll_ctrl's outputs are low in the operating point, so the band steps to 8 at reset and to the override band at its write in every run. The registers now write the band first (25 ns instead of 35 ns) and the core loop starts at the first REF edge after 180 ns. The bench fails a run whose stand-in still moved by more than 0.1 MHz from the second-last to the last reference cycle before the start.
