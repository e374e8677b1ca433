# ring_core: phase swing over corners and bands

The phase buffers had PTAT tails into loads of rppd and rhigh, so their swing followed temperature and the rhigh process corner: 0.35 V at tt, 0.44 V at slow and 0.25 V at fast (design review, finding L6).

The buffer and tap tails now mirror IB (PTAT) plus a Vbe/R current from a replica loop in the loads' rppd, about one third and two thirds, and the loads are rppd alone. With ideal tuning currents the swing then stayed within 0.31 to 0.34 V over the corners in a low band, but it rose to 0.45 V in a high band. The tail node of each buffer follows the higher input with a ripple of half the stage swing at twice the ring frequency, and the 5 um by 1 um, 50-finger tail drew up to a milliampere through its drain capacitance. Tails of 15 fingers of 5 um by 0.5 um cut that to a few percent, and the swing spread over bands and corners to 0.31 to 0.36 V before the loads were raised by 10 % to centre it.
