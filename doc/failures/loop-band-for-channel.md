# loop: band 12 was far above 3.0 GHz

The plan puts 3.0 GHz in band 12 at typical. With the transistor vco_tune and ring_core, band 12 ran at 3.56 to 3.94 GHz over VTUNE 0.9 to 1.7 V, and band 10 still started at 3.33 GHz. The bands are about 3.3 % apart, not 7.5 %, and the whole range sits higher than planned.

The loop bench no longer takes the band from a table. Its ring fit measures the ring on transistors at five VTUNE points in a trial band, steps the band by the measured band spacing until 3.0 GHz lies inside the window, and hands that band to pll_ctrl through the wrapper's plusarg. At tt this is band 6, where 3.0 GHz falls at VTUNE = 1.39 V.
