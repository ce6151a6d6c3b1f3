ngspice notes landed inside printed results
===========================================

One sample of the model's mismatch sweep failed with code 7 missing from the
small-signal table. The bench sent ngspice's stdout and stderr to one log.
The operating point of that sample needed gmin stepping, and the unbuffered
"Starting dynamic gmin stepping" notes on stderr were written into the middle
of the buffered line that echoed code 7.

Fix: both run helpers (benches/cal.py and benches/tankmodel.py) write stderr
to a file of its own and scan both for errors. The sample then met, in band 8.
