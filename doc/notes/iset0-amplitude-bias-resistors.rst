ISET 0 amplitude and the tank's bias resistors
==============================================

To quieten the tank's own low-frequency paths we first cut the varactor gate
resistors (xrv1, xrv2) from 5 to 2.5 kOhm and the PMOS gate-bias resistors
(xrb1, xrb2) from 10 to 3.3 kOhm, with the new core of
``core-low-frequency-noise.rst``. Both resistors see nearly the whole tank
swing through their coupling caps, so each one loads the tank as a resistor
of about R times (1 + C_gate/C_couple) squared. Together the two cuts added
some 8% to the coil's loss.

The pdown bench at ss_hot with IREF 5% low and ISET 0 (``signoff sim
signoff/vco.toml pdown --corner ss_hot --samples 0 --at iref_tol=0.95 --at
iset=0`` at commit e5bd551, extracted tank) then read 0.379 V of steady
amplitude in band 15 at 1.0 V against the row's 0.4 V, and a wake-up of
260 ns against 100 ns. ISET 0 is the least tail current that held 0.4 V
before (0.416 V), so it has no margin for added loss, and near its threshold
the oscillation also grows slowly.

With the resistors back at 5 and 10 kOhm (commit 5210cf1) the same run reads
0.404 V and 57.6 ns. The resistors' values are therefore set by this row,
and the low-frequency paths that they open are left at the levels given in
``core-low-frequency-noise.rst``.
