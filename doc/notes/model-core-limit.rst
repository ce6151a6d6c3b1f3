Core current limit of the tank model
====================================

The first model took its tanh limit from the tail current, measured in the
large-signal run (0.99 mA at tt), and fitted only gm and the tank loss to the
operating point and one large-signal reading. At tt that fit needs a negative
loss: the extracted tank drew -1.81 mS at 0.67 V, more than a tanh limited at
the tail current can give. With the tail node's capacitance the pairs conduct
in peaks, whose first harmonic exceeds the (4/pi) I of a square wave.

Fix: the large-signal run reads the conductance at two amplitudes (the drive
and 0.8 of it, both at 0.6 V), and gm, the limit and the loss are fitted to
those and the operating point. At tt the limit comes out at 1.71 mA and the
loss at 1.1 mS, and at ss_cold at 0.99 mA and nearly no loss. The fit
reproduces the conductance near the operating amplitude, not the split
between core and loss. In a 16-band run at tt the model's amplitude lay
within 0.02 V of the transistors' in every band (0.78 against 0.77 V in
band 0, 0.60 against 0.62 V in band 15).
