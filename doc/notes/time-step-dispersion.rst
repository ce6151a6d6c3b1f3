The trapezoidal rule reads an LC tank slow
==========================================

The model in 16 bands read 2.44418 GHz in band 8 with 2 ps steps, 2.44285 GHz
with 5 ps and 2.43965 GHz with 10 ps. The transistors behave the same: band 8
read 2.44165 GHz with 10 ps steps and 2.4453 GHz with 5 ps. The trapezoidal
rule maps an oscillation of w0 to (2/h) atan(w0 h / 2), about
(w0 h)^2 / 12 low, which is 0.2% at 2.44 GHz and 10 ps. Both runs take the
largest step allowed almost everywhere.

Fix: the model benches and modelfit take 5 ps steps (0.05% low). The cal
bench keeps 10 ps, because its ten extracted runs take most of the CI budget,
so its frequencies read about 5 MHz low. The calibration is consistent with
itself, since the logic counts the same simulated DIV, and the band edges
keep margins of 12 MHz or more at every corner against that offset.
