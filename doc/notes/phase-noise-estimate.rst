The whole phase-noise estimate
==============================

The pnoise bench used to print the core's Leeson term alone, from a .noise
of the shorted tank. Bias noise reaches the frequency as a common-mode
signal (DR18, DR19), which that differential output can't see. The bench
now adds every low-frequency path to the core's term:

    L(fm) = core(fm) + S_f(fm) / (2 fm^2)

where S_f is the density of the frequency noise that all bias sources
together put on the tank. The core's term is computed as before (noise
factor and 1/f corner from .noise, the coil's Q) and printed as
``core_dbc``. ``l1m_dbc``, the figure the stretch rows read, is the sum at
1 MHz. Every figure below is from the extracted vco_tank with the
schematics of the other blocks, at tt, 27 C, VDD 1.2 V, IREF nominal.

Gains from one step run
-----------------------

One transient finds the frequency's gain on each bias input. The blocks are
wired as spice/vco.spice wires them, with four sources added at the ports:
a voltage source in series between vco_tail's VBV and the tank's VBV, the
same on VBP, a current source in parallel with the tail into VS, and a
voltage source in series with the tank's own supply (VDDT), the rest
switches' and the prescaler's supply and enable, and the band bits. After the
carrier window (220 to 250 ns, as before) each source is stepped up and then
down in turn, and the run ends with every source back at zero:

=========  ==========  =============================
source     step        what it moves
=========  ==========  =============================
vbv        +-5 mV      varactor gates
vbp        +-10 mV     PMOS gates of the core
tail       +-25 uA     tail current (2% of 1.25 mA)
supply     +-30 mV     tank, rest and prescaler VDD
=========  ==========  =============================

Each state is held for 30 ns and read over its last 15 ns, and the whole
run is 520 ns at the carrier's 30 ps step. The trapezoidal rule's error is
corrected in every window and is common to all of them.

The varactor gates follow VBV through 5 kOhm and 5.4 pF, but the frequency
settles with about 50 ns, so a step of VBV would need some 250 ns to read
within 1%. We don't wait for it. Each window reads the gates' own common mode
over whole carrier periods (``cycle_mean``), and the gains are fitted by
least squares to the frequency of every window, with a constant and a linear
drift (``fit_gains``). The varactor's input is its gate common mode less the
control voltage, because the varactors' channel current moves VCTRL by a few
100 uV through the 1 kOhm loop-filter resistor while the gates slew. The
PMOS input is its gate common mode, and the tail and supply inputs are the
step values. At DC the gates sit at their pins, so the varactor gain is
K(VBV) and the PMOS gain is K(VBP).

Frequency noise
---------------

The .noise run is the old one (DC operating point, tank shorted by a
noiseless 1 Ohm) with a 0 V source between the tail and the tank's VS and a
noiseless B source as the output:

    f_n = K_vbv/2 (v(gv1) + v(gv2)) + K_vbp/2 (v(gp1) + v(gp2)) + K_tail i(tail)

The gate nodes are found by name in the extracted vco_tank (``gate_nodes``,
xvar_gv1 and xvar_gv2 biased from VBV, xcore_gp1 and xcore_gp2 from VBP), and
the bench fails if they are missing. Every source is counted once with all
its paths and signs. The gate line feeds VBV, VBP and the tail, so a drop of
the gate line raises VBV, which raises f, and the tail current, which lowers
it, and part of the two terms cancels. The varactor and PMOS gate resistors,
which put their own noise on the gates, count as well. Each path is also printed on its
own, with its gain and density, and the contributions to f_n are grouped by
device.

The reference is the bench's IREF (0.6 V over rppd). Its current noise and
its share of f_n give ``iref_dbc``, and ``l1m_iref_x2_dbc`` is the whole
figure with that density doubled (its power share four times over). The
whole L(f) at 10 kHz, 100 kHz, 1 MHz and 10 MHz goes to phase_noise.txt in
the run folder for the datasheet's plot, and pnoise_details.txt holds the
step run's windows and the leading devices.

Pushing and drift
-----------------

df/dIREF and the bias part of df/dVDD come from operating points at IREF and
VDD 1% either side (VBV, VBP and the tail current) times the gains. The
supply step of the step run adds the direct path (the tank's own supply,
the bank drivers, the rest switches and the prescaler). The prescaler's bias
current, which the tail also sets, is not stepped, so that small path is
left out of df/dVDD. In the default setting only, the carrier is also run at
-40 and 85 C at tt with the code fixed, and df/dT is the slope through the
three readings. The temperature is set by ``option temp`` in the control
block, because the header's .temp line outranks a .options line. None of
these figures gates a row.

Results at tt
-------------

Command: ``signoff sim signoff/vco.toml pnoise --corner tt --samples 0 --at
vdd=1.2 --at iref_tol=1 --at iset=2`` (and ``--at iset=0``) at commit
c9d55e7, extracted tank.

==========================  ============  ============
figure                      ISET 2        ISET 0
==========================  ============  ============
whole, l1m_dbc              -94.42 dBc    -93.55 dBc
core term                   -107.42 dBc   -107.38 dBc
bias sum                    -94.64 dBc    -93.73 dBc
VBV pin alone               -93.18 dBc    -92.83 dBc
varactor gates alone        -93.32 dBc    -92.98 dBc
tail current alone          -101.74 dBc   -103.70 dBc
VBP pin alone               -105.12 dBc   -105.19 dBc
PMOS gates alone            -105.04 dBc   -105.11 dBc
IREF term                   -114.47 dBc   -113.29 dBc
whole, IREF noise doubled   -94.29 dBc    -93.41 dBc
K(VBV)                      453 MHz/V     471 MHz/V
K(VBP)                      102 MHz/V     101 MHz/V
K(tail)                     -55.1 MHz/mA  -49.5 MHz/mA
K(supply), direct           -4.7 MHz/V    -4.0 MHz/V
VBV density                 68.4 nV/rtHz  68.5 nV/rtHz
tail current density        210 pA/rtHz   187 pA/rtHz
IREF density                1.18 pA/rtHz  1.18 pA/rtHz
df/dIREF                    1.19 MHz/%    1.37 MHz/%
df/dVDD                     27.0 MHz/V    34.8 MHz/V
df/dT                       -0.060 MHz/K
==========================  ============  ============

At ISET 2 the frequency noise at 1 MHz is 56% the reference diode, 17% the
VBV leg (mirror, VREF resistor, replica), 16% the gate-line filter resistor,
8% the VBP leg, and about 1% each the reference, the varactor gate resistors
and the tail devices. The bias sum lies below the VBV path alone because the
tail path partly cancels it, as the design review estimated. The estimate
misses the -110 dBc/Hz stretch by some 16 dB, and the fix lies in the bias
filters (DR18), not in the core.

Checks
------

A run that holds every state for 200 ns and reads its last 50 ns
(``--at dwell_ns=200 --at settle_ns=150``, commit 5406b01, 2050 ns of
transient) lets every gate and every slower state settle. A run at half
the step (``--at step_ps=15``, commit 5406b01) checks the time step. At
5406b01 the bench fitted the control voltage as an input of its own and read
each window from 10 ns after its step. In the settled run the control
voltage stays within 0.05 mV of 600 mV in every window, so there the two
models give the same gains.

=============  =============  =============  ================  ==============
figure         c9d55e7 30 ps  5406b01 30 ps  5406b01 settled   5406b01 15 ps
=============  =============  =============  ================  ==============
l1m_dbc        -94.42         -94.08         -94.68            -94.24
K(VBV)         453.4          474.2          455.4             471.9
K(VBP)         101.8          102.9          92.5              100.8
K(tail)        -55.05         -57.08         -57.84            -58.77
K(supply)      -4.66          -4.80          -3.67             -4.91
df/dIREF       1.19           1.24           1.15              1.21
df/dVDD        27.0           28.4           26.7              27.3
=============  =============  =============  ================  ==============

The bench's short windows read the whole figure 0.26 dB worse than the
settled run, mostly because the tail's gain comes out 5% low, which leaves
less of the VBV path cancelled. Halving the step moves the figure by
0.16 dB. Both errors are small against the 16 dB by which the stretch is
missed, and both lie on the side of a worse figure.

The pushing figures were checked against the carrier of whole bench runs at
VDD 1.14 and 1.26 V and at IREF 5% low and high, each from its own operating
point (the same command with ``--at vdd=1.14``, ``--at vdd=1.26``, ``--at
iref_tol=0.95`` or ``--at iref_tol=1.05``, commit c9d55e7):

==========  ============  ============  =============  ==================
pushing     low end       high end      from carriers  bench at nominal
==========  ============  ============  =============  ==================
VDD         2432.08 MHz   2434.86 MHz   23.2 MHz/V     27.0 MHz/V
IREF        2427.98 MHz   2438.46 MHz   1.05 MHz/%     1.19 MHz/%
==========  ============  ============  =============  ==================

The bench prints 30.0 and 26.1 MHz/V at the two supply ends and 1.27 and
1.01 MHz/% at the two IREF ends, so the large steps see some of the curve,
and the carriers still read 10 to 15% below the bench's figures. The
prescaler's bias path, which the bench leaves out, and the quiet circuit's
operating points may account for the gap, which we have not traced. The
bench's pushing figures should be taken as good to about 15%.

The .noise analysis takes the bias paths at the DC operating point, without
the oscillation, so the transfer from a bias source to a gate node is the
one the quiet circuit has. The gains come from the oscillating circuit.

Cost
----

User and system CPU of one bench run on this machine, from /usr/bin/time:

===================  ================  ===============
run                  before (8cd5137)  after (c9d55e7)
===================  ================  ===============
ISET 2 (default)     34.2 s            134.3 s
ISET 0               not timed         70.5 s
===================  ================  ===============

The default setting carries the two temperature runs (about 60 s). Over the
four settings of the sign-off, pnoise goes from about 2.3 to about 5.7
CPU-min.
