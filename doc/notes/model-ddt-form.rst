The tank model stopped at the start of a run
============================================

With the capacitance written as c_tank(v) * ddt(v), OpenVAF adds an implicit
node for ddt(v). Under the planted fixed-pair fault at ss_cold the fit gave a
large swing term (842 fF/V^2 on 384 fF), and the model run stopped 31 ps in
with "timestep too small" on that node, which made no catch at that corner.

Fix: the model writes one charge, c_tank v + c_swing v^3 / 3, under a single
ddt. The figures of the clean runs moved by 0.3 MHz or less, and the faulted
run at ss_cold reads band 15 at 2.594 GHz.
