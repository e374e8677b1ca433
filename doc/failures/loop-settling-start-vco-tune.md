# loop: settling run started while the band-law vco_tune was still settling

The first tt settling run with the band-law vco_tune and the refitted filter overshot its 19.6° start to −21.5° before it settled, and the model, started the same way, reached only −3.8°, so model_error_pct came out at 92 %. The loop ended 6.5 mV of VTUNE above its preset.

The stand-in's frequency at the preset VTUNE was still falling when the core loop started at 100 ns: 3.0227, 3.0149, 3.0093, 3.0061 and 3.0038 GHz at 60 to 100 ns, about 25 ns a time constant with about 4 MHz still to go. vco_tune settles that slowly after the band is written through the registers, where the previous vco_tune had settled within about 60 ns. The loop then met a frequency step of about −0.14 % right after its phase step, which the model's start does not have.

The core loop now starts at the first REF edge after 200 ns, where less than 0.1 MHz is left, and the run has 80 reference cycles so that 60 still follow the start.
