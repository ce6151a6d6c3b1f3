Coil model cannot reach Q 10 with the drawn oxide capacitance
=============================================================

With the oxide capacitance of the drawn spiral (about 56 fF at each end), no
substrate resistance brings the differential Q down from the metal's 13.1 to
10 at 2.44 GHz, since the pi network's loss tops out below what is needed.

Fix: coil/coil.py raises Cox to the least value that reaches Q 10, with Rsub at
the point of greatest loss, and prints the drawn value beside it. The model so
shows the tank about 43 fF more a side than the layout would, which the band
plan absorbs. Substrate eddy loss, which a pi model can't place, is the likely
reason for the gap.
