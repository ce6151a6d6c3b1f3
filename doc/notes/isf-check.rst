The core's white phase-noise term against the impulse sensitivity function
==========================================================================

The pnoise bench takes the core's white term from Leeson's formula, with the
noise factor read from a .noise of the shorted tank at its DC operating point.
That point is not where the devices spend the cycle, so we checked the term
against the impulse sensitivity function (ISF) of Hajimiri and Lee, "A general
theory of phase noise in electrical oscillators" (IEEE JSSC, 1998), sections
III and IV. This is a check on the schematic tank at tt, band 8, VCTRL 0.6 V,
ISET code 2. It is not a row of the sign-off.

Method
------

doc/isf_check.py runs one transient of the whole VCO (schematic vco_tank, 10 ps
steps) and injects 20 fC across the tank at 32 instants, 20 ns apart, each a
little later in the cycle than the one before. The charge is some 2% of
q_max (0.89 pC, the tank capacitance from the coil's susceptance times the
0.80 V peak). The rising zero crossings of v(TP) - v(TN) from 9 ns before to
14 ns after each injection are fitted with one line, a quadratic drift term and
a step, and the step is the phase change. The first 6 ns after an injection are
left out while the amplitude recovers. Gamma is the phase change times
q_max / q.

The devices' noise over the cycle is taken quasi-statically. At each of the 32
phases, TP, TN, VS and the core's and varactors' gate nodes are held at their
values in the steady cycle before the first injection, and .noise at the
carrier gives the noise current into the held tank nodes. The gate nodes' noise
is added through the coupling caps' share of their node (0.89 for the
varactors, 0.84 for the PMOS pair). The coil's loss noise (4kT G) is stationary.
Then

  L(fm) = mean over the cycle of Gamma^2 (i_dev^2 + i_coil^2) / (2 q_max^2 (2 pi fm)^2).

Result
------

Run: `python3 doc/isf_check.py RUN WORK`, where RUN is a pnoise run folder of
`signoff sim signoff/vco.toml pnoise --corner tt --samples 0 --at vdd=1.2 --at
iref_tol=1 --at iset=2` at 8cd5137. It took 3.1 CPU-min.

===================================================  =========
figure at 2.4942 GHz, 1 MHz offset                   value
===================================================  =========
Gamma, rms                                           0.690
Gamma, mean over the cycle                           0.046
Gamma weighted by the device noise, rms              0.603
device noise over the cycle, rms                     15.4 pA/rtHz
coil loss noise                                      5.33 pA/rtHz
white term, ISF with the noise over the cycle        -117.9 dBc/Hz
white term, ISF with stationary noise                -116.9 dBc/Hz
white term, Leeson with the same held-node noise     -116.7 dBc/Hz
white term of the pnoise bench, schematic tank       -117.6 dBc/Hz
===================================================  =========

The bench's white term is its Leeson figure less the flicker factor
(1 + fc/fm). On the schematic tank the bench read -107.14 dBc/Hz with a 1/f corner of
10.0 MHz (doc/notes/phase-noise-contributions.rst), so its white term is
-117.6 dBc/Hz.

Gamma follows a cosine of amplitude close to one, peaking at the zero crossings
of the differential voltage, and its rms is 0.69 against 0.707 for a pure sine.
The devices are noisiest near the voltage peaks, where Gamma is near zero, so the
noise over the cycle counts 1.2 dB less than the held-node noise taken as
stationary. The bench's Leeson white term lies 0.3 dB above the ISF figure,
so it does not flatter the core. The ISF's mean of 0.046 is small, so the
upconversion of the devices' own 1/f noise through Gamma's mean is weak. We did
not check the other ways flicker reaches the frequency (through the amplitude
and the varactors), so the bench's 1/f corner is left as it is.

On the redrawn core
-------------------

The same script on the redrawn core's schematic (at d4a21b7, with a pnoise
run folder of that commit) reads 2.4847 GHz and 0.727 V in band 8, Gamma rms
0.758 and Gamma weighted by the device noise 0.722. The white term is
-115.72 dBc/Hz from the ISF with the noise over the cycle, -115.35 with
stationary noise and -115.95 from Leeson with the same held-node noise
(noise factor 9.18). The pnoise bench reads this core on the extracted tank
only, where its core term of -111.87 dBc/Hz with a 2.35 MHz corner puts the
white term at -117.1 dBc/Hz. That is a different netlist (2.4212 GHz and
0.690 V), so we do not compare the two. The bench's noise factor from the
shorted tank at its DC point (6.77) lies below the held-node average over
the cycle (9.18) on this core, which we did not trace.
