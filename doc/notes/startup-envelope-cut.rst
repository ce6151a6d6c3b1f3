Start-up bench read a steady tank as unsteady
=============================================

After the varactor bias change, the startup bench printed the run length
(199 ns) as t90 at tt, although the tank had settled within 10 ns. The
envelope took the piece of half period that the end of the run cuts off as a
peak, so the last tenth of the run looked 75% unsteady.

Fix: the envelope leaves out the pieces before the first and after the last
zero crossing, and a test covers a sine that ends mid half period. The same
run now reads 8.0 ns.
