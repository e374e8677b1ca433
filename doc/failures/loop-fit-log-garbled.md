# loop: a fit figure lost to a warning in the same log

Under `signoff sim` at tt the loop bench stopped in its first fit with "missing tune_a_41400". The vco_tune deck prints every tail current with echo, and at band 4 and 1.4 V the DC sweep needed gmin stepping. ngspice wrote "Warning: singular matrix" to stderr in the middle of that echo line, and both streams went to the same log, so the line read "tWarning: ..." and the figure was lost. The same deck run by hand with another header had not stepped at that point.

The loop bench now runs the fit decks with stderr in a file of its own (NAME.err beside NAME.log) and reads the figures from stdout alone. Errors in either file still fail the run.
