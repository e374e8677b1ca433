# loop: settling figures stopped on a phase that did not rise

The first slow run with the S-curve samples inside the settling run stopped after 22 minutes with "the phase must rise at every sample". ngspice had written the time points at 10.1, 20.1 and 40.1 ns twice, where a REF edge ended, with the same values, so the stand-in's phase did not rise between those two rows. The run at tt had written none twice.

The bench now drops a row whose time does not advance when it reads a wrdata file, which leaves every other row as it was. The slow run's own file then gave its figures (drift 0.55 ps, spur −69.8 dBc, handoff after 5.0 cycles).
