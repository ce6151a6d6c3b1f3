A calibration that misses read as settled
=========================================

calmodel prints the run length from cal_en when calibration misses, so that a
miss can never pass. Its first run ended 2.53 us after power-up with cal_en
at 30 ns, and a miss read 2.4999 us, inside the 2.5 us limit. The planted
fault that leaves out the fixed pair showed it: band 15 at 2.62 GHz, and
cal_settle met.

Fix: the model runs to 2.58 us, so a miss reads 2.55 us, and a test holds a
run without done above 2.5 us.
