# jitter: operating point lost with the extracted ring held at a point of its cycle

The first noise deck held all eight ring nodes of the extracted ring, with its bias cell and vco_tune, at their voltages at one instant of the free-running cycle, and ran .noise into stage 0. Its operating point never converged. The first Newton iteration ended in NaN at an HBT thermal node, dynamic gmin stepping, true gmin stepping and source stepping all failed, and ngspice's transient operating point ran for several minutes without a result. The balanced operating point of the same deck without the held sources converges in seconds, and so does a single held stage.

The held-point deck now holds only what stage 0 sees. Stage 0, its load stage 1 and the two phase buffers on its nodes come from the schematic cells, whose devices are those of the extracted ring because the extraction adds capacitance alone. Their inputs, outputs and tail gates are held at the extracted ring's voltages from the ISF run, and each point converges in 2 to 4 s. After the project extraction merged the MOS fingers, one of the sixteen points at slow again failed every stepping method, with a singular matrix at a latch HBT's internal base. A 1 TΩ shunt on every node (rshunt=1e12, as in the ring decks) made all sixteen converge, and the device noise of the points that had converged without it stayed the same to six digits. Holding the tail gates leaves out the noise of vco_tune, the bias cell and the tail mirrors, so that noise is taken in a second deck at the whole ring's own operating point and enters as frequency noise through the fitted tail-current sensitivities.

ngspice gives the noise of each device only when the noise command has its points-per-summary argument, and it numbers its plots across analyses, so the deck that runs three operating points first finds its spectrum in noise3. The tuning-noise deck therefore reads the plot before the integrated one and writes it as an ASCII raw file.
