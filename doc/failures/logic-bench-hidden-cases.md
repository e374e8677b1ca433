# logic bench: one failed case hid the next ones

With the loss-of-lock fault planted, the first logic bench reported only the harmonic 7 case as failed. The harmonic 9 and 15 % slow cases had not run at all, and the check count fell from 255 to 245.

The three wrong-harmonic cases ran in one cocotb test, and each case raised at its end when one of its checks had failed. The first failed case therefore ended the test before the other two started.

Every case now records its checks as it goes, and a test raises only after all of its cases have run. With the fault planted, all three wrong-harmonic cases fail, with four failed checks each.
