modelfit at 20 ps
=================

The modelfit bench runs the whole VCO on transistors (extracted tank) through
all 16 bands at 0.6 V, and the fitted model through the same codes, and
prints the worst difference between the two (err_pct). The transistor run
took 525 ns at 5 ps, nearly 300 s of the bench's 357 s. Both runs now take
20 ps, and both tables are corrected for the trapezoidal rule at the runs'
own steps (``measure.tank_frequency``). After the first band of 150 ns, which
covers the start-up, each band dwells 18 ns instead of 25 ns and is read
over its last 6 ns instead of 12.5 ns. In the 5 ps run every band's reading
over 12 to 18 ns after its code step lay within 0.18 MHz of its reading over
12.5 to 25 ns, so the transistor run is now 420 ns.

The runs are ``signoff sim signoff/vco.toml modelfit --corner tt --samples 0
--at vdd=1.2 --at iref_tol=1 --at iset=2``, the first at commit 678f4a6 (old
schedule, uncorrected) and the others with ``--at step_ps=N`` at commit
b1903df. The 2.5 ps column is the decks of the 5 ps run by hand with their
step halved. All are on the extracted tank at tt.

====================  ============  ===========  ===========  ===========  ===========
figure                5 ps, before  5 ps         10 ps        20 ps        2.5 ps
====================  ============  ===========  ===========  ===========  ===========
err_pct               0.4058        0.4009       0.3280       0.3321       0.3465
worst band            0             0            0            15           15
band 0, transistors   2.66708 GHz   2.66879 GHz  2.66968 GHz  2.67071 GHz  2.67033 GHz
band 0, model         2.67791 GHz   2.67949 GHz  2.67844 GHz  2.67870 GHz  2.67775 GHz
band 15, transistors  2.26745 GHz   2.26816 GHz  2.26805 GHz  2.26853 GHz  2.26859 GHz
band 15, model        2.26012 GHz   2.26107 GHz  2.26068 GHz  2.26099 GHz  2.26073 GHz
CPU time              357.0 s       327.4 s      206.5 s      148.7 s      about 470 s
====================  ============  ===========  ===========  ===========  ===========

The 20 ps run agrees with the 10 ps run within 0.004 percentage points and
with the 2.5 ps run within 0.015, but all three lie some 0.07 below the 5 ps
runs, so the 0.05 that this change may move err_pct is not met against 5 ps.
The difference is band 0, the first band, read at 144 to 150 ns while the
tank still settles from its start-up (some 0.05 MHz a nanosecond). There the
5 ps run is the odd one out: the transistors read 2670.33, 2668.79, 2669.68
and 2670.71 MHz at 2.5, 5, 10 and 20 ps, and the model 2677.75, 2679.49,
2678.44 and 2678.70 MHz, so at 5 ps the two readings lie some 1.5 MHz off
the others in opposite directions. Bands 6 to 15, read after the start-up has
settled, agree within 0.6 MHz at every step, and band 15 then sets err_pct.
The 20 ps run reads it 0.014 points below the 2.5 ps run.
