Crossings of the specification's ranges
=======================================

The sign-off corners pair slow transistors with low supply and worst-case
passives, and fast transistors with high supply and best-case passives. The
specification's ranges also allow the crossings of those pairings, so each
block's shortest bench was run once at three of them, outside CI, with
``make crossings``. Its configuration, ``crossings/crossings.toml``, includes
``signoff/vco.toml`` (so the tank is the extracted layout and the tail and
prescaler are schematics) and adds these corners.

.. list-table::
   :header-rows: 1

   * - corner
     - process
     - supply
     - temperature
     - resistors, capacitors
     - what it crosses
   * - ss_cold_bcs
     - ss
     - 1.08 V
     - -40 C
     - bcs
     - fast passives against slow transistors
   * - ff_hot_low
     - ff
     - 1.08 V
     - 85 C
     - bcs
     - fast and hot at the low supply
   * - ff_hot_wcs
     - ff
     - 1.32 V
     - 85 C
     - wcs
     - slow passives against fast transistors

Each figure below comes from ``signoff sim crossings/crossings.toml BENCH
--corner CORNER --samples 0``, which ``make crossings`` runs for amp, startup,
presc, supply and cal at each corner. Because ``signoff/vco.toml`` holds rows
at 1.08 V, the same command also ran every bench at ff_hot_wcs with 1.08 V,
which is a fourth crossing (slow passives, fast and hot transistors, low
supply), and those figures are listed as ff_hot_wcs at 1.08 V.

Results
-------

The first runs were made at commit 72061f0. The amp bench failed at
ss_cold_bcs there, because ngspice found no operating point in band 0 at
1.0 V (see below), and its figures are from a second run after the fix.

.. list-table::
   :header-rows: 1

   * - figure (limit)
     - ss_cold_bcs
     - ff_hot_low
     - ff_hot_wcs
     - ff_hot_wcs at 1.08 V
   * - amp: vpk_min (at least 0.4 V)
     - 0.590 V
     - 0.553 V
     - 0.554 V
     - 0.516 V
   * - amp: stress_v (at most 1.5 V)
     - 1.194 V
     - 1.096 V
     - 1.339 V
     - 1.101 V
   * - amp: vsd_tail_min
     - 0.265 V
     - 0.391 V
     - 0.593 V
     - 0.372 V
   * - startup: t90_ns (at most 100 ns)
     - 6.7 ns
     - 8.7 ns
     - 8.8 ns
     - 9.8 ns
   * - presc: div_ratio, 2.0 to 3.0 GHz (7.99 to 8.01)
     - 7.9997
     - 7.9998 to 7.9999
     - 7.9995 to 7.9996
     - 7.9994 to 7.9995
   * - supply: i_ma (at most 6 mA at tt)
     - 2.01 mA
     - 2.17 mA
     - 2.39 mA
     - not run
   * - cal: done
     - 1
     - 1
     - 1
     - not run
   * - cal: band chosen, f(0.6 V)
     - 11, 2.442 GHz
     - 9, 2.427 GHz
     - 5, 2.447 GHz
     - not run
   * - cal: f_lo_ghz (at most 2.40 GHz)
     - 2.3715 GHz
     - **2.4042 GHz, missed**
     - 2.3686 GHz
     - not run
   * - cal: f_hi_ghz (at least 2.48 GHz)
     - 2.5163 GHz
     - 2.5493 GHz
     - 2.5038 GHz
     - not run
   * - cal: span_up_mhz (at least 60 MHz)
     - 96.3 MHz
     - 129.3 MHz
     - 83.8 MHz
     - not run
   * - cal: span_down_net_mhz (at least 60 MHz)
     - 88.5 MHz
     - **55.8 MHz, missed**
     - 91.4 MHz
     - not run
   * - cal: count_error (at most 1 count)
     - 0.10
     - 0.67
     - 0.66
     - not run

Every block works at every crossing. Every row but two is met, and those two
were mended as described below.

Operating point at ss_cold_bcs
------------------------------

The amp bench starts each run from ngspice's operating point. At
ss_cold_bcs, in band 0 at 1.0 V, gmin and source stepping both failed and the
run stopped. The extracted tank leaves the bodies of its rppd and rhigh
resistors as floating nodes, since LVS does not compare them. Both
configurations now set ``rshunt=1e12``, a 1 TOhm resistor from every node to
ground, which gives those nodes a path and loads no real node. The rerun
converged and met both rows. The same whole sign-off run had also noted that
amp and startup reached their operating points only through ngspice's
transient fallback at the standard corners.

Lower span at ff_hot and 1.08 V
-------------------------------

At ff_hot_low the chosen band (code 9, 2.427 GHz at 0.6 V) tunes 129 MHz up
but only 79 MHz down, and one band step (23 MHz) less leaves 56 MHz against
the project's 60 MHz, so the specification's lower band edge, taken at the
plan's highest landing, reads 2.404 GHz. In the whole sign-off run of
``.ci/run`` at the same commit, ff_hot with 1.32 V read 65.6 MHz and
2.3945 GHz. The supply moves the lower span through
the tank's amplitude and the tail's headroom, while the varactor's C-V step
sits low at ff because the replica's reference is an rppd drop, which is at
its smallest with bcs resistors.

The varactor pair was widened from 140 to 170 um and the fixed capacitor pair
trimmed to keep the codes central (the note on the varactor's short span at
ff_hot with a 1.08 V supply gives the cause and the runs). After the change,
``signoff sim crossings/crossings.toml cal --corner ff_hot_low`` chose band 8
and read span_down_net_mhz 72.2 and f_lo_ghz 2.3878.

ff_hot at 1.08 V is a case that a corner and a supply can place, so it is kept
as rows of ``signoff/vco.toml`` (amplitude, start-up, prescaler, both band
edges and the lower span, each with ``at = {vdd = 1.08}`` at ff_hot). In the
run of ``.ci/run`` at commit bd693d1 they read 0.548 V, 8.7 ns, 7.9998 to
7.9999, 2.388 and 2.582 GHz, and 72 MHz, all met.

The other crossings were not run again after the wider varactor, which only
adds tuning on both sides. Their cal figures above are from the narrower pair.

Rerun with the hot coil and the reference that follows rppd
------------------------------------------------------------

The coil's temperature coefficient moves every hot crossing, and IREF, now a
bandgap voltage over rppd, moves every crossing whose resistors differ from
its transistors' pairing (about 10% more current with bcs resistors and 10%
less with wcs). So every crossing moved. At commit c160d21 the crossings were
run again with ``make crossings`` (each at its own supply and the nominal
IREF), beside the whole sign-off run, at the lowest priority. These runs
gave figures:

.. list-table::
   :header-rows: 1

   * - figure (limit)
     - ss_cold_bcs
     - ff_hot_low
     - ff_hot_wcs
   * - presc: div_ratio, 2.0 to 3.0 GHz (7.99 to 8.01)
     - 7.9997 to 7.9998
     - 7.9998 to 7.9999
     - 7.9993 to 7.9995
   * - startup: t90_ns (at most 100 ns)
     - 4.7 ns
     - not run
     - not run
   * - supply: i_ma (at most 6 mA at tt)
     - 2.43 mA
     - not run
     - not run

The amp runs at every crossing, startup and supply at ff_hot_low and
ff_hot_wcs, and cal at all three were not finished: at the lowest priority
beside the sign-off run they reached their own time-outs or were stopped when
the session's time ran short, so they gave no figure. The amplitude and
stress at these crossings therefore stand on the earlier runs above, which
had the cooler coil and a fixed IREF. At ff_hot_low the rows that bind there
(both band edges and the tuning below) are kept in ``signoff/vco.toml`` at
ff_hot with 1.08 V and IREF 5% low, and the amplitude, start-up and prescaler
at ff_hot with 1.08 V, so that crossing is signed off at the run of
``.ci/run`` itself.

Rerun with the tail settings
----------------------------

After the tail settings and the power-down were built, and the benches'
steps were lengthened, every crossing was run again for amp, startup, presc,
supply and cal, with ``make -j 3 crossings`` at commit 73ce165 (56 CPU-min,
21 minutes of wall). Each run takes its crossing's own supply and the nominal
IREF, which follows rppd and so runs some 10% high with bcs resistors and 10%
low with wcs. The tail setting is left free, so amp and supply ran every code
that a row names. All runs finished.

.. list-table::
   :header-rows: 1

   * - figure (limit)
     - ss_cold_bcs
     - ff_hot_low
     - ff_hot_wcs
   * - amp: vpk_min, codes 0 / 1 / 2 / 3 (at least 0.4 V)
     - 0.765 / 0.805 / 0.824 / 0.888 V
     - 0.588 / 0.625 / 0.643 / 0.707 V
     - 0.492 / 0.532 / 0.551 / 0.618 V
   * - amp: stress_v, every code (at most 1.5 V)
     - 1.181 V
     - 1.093 V
     - 1.333 V
   * - amp: vsd_tail_min, codes 0 / 1 / 2 / 3 (at least 0.15 V)
     - 0.197 / 0.181 / 0.174 / **0.148 V, missed**
     - 0.348 / 0.329 / 0.319 / 0.285 V
     - 0.614 / 0.594 / 0.584 / 0.547 V
   * - startup: t90_ns (at most 100 ns)
     - 5.0 ns
     - 6.7 ns
     - 8.7 ns
   * - presc: div_ratio, 2.0 to 3.0 GHz (7.99 to 8.01)
     - 7.9987 to 7.9992
     - 7.9998
     - 7.9992 to 7.9995
   * - supply: i_ma, codes 0 / 1 / 2 / 3 (at most 6 mA)
     - 2.29 / 2.38 / 2.42 / 2.57 mA
     - 2.43 / 2.54 / 2.60 / 2.81 mA
     - 2.24 / 2.35 / 2.41 / 2.62 mA
   * - cal: band, f(0.6 V)
     - 10, 2.4676 GHz
     - 8, 2.4551 GHz
     - 4, 2.4681 GHz
   * - cal: f_lo_ghz (at most 2.40 GHz)
     - 2.3439 GHz
     - 2.3711 GHz
     - 2.3564 GHz
   * - cal: f_hi_ghz (at least 2.48 GHz)
     - 2.5236 GHz
     - 2.5579 GHz
     - 2.5468 GHz
   * - cal: span_up_mhz (at least 60 MHz)
     - 103.6 MHz
     - 137.9 MHz
     - 126.8 MHz
   * - cal: span_down_net_mhz (at least 60 MHz)
     - 116.1 MHz
     - 88.9 MHz
     - 103.6 MHz
   * - cal: count_error (at most 1 count)
     - 0.26
     - 0.59
     - 0.08

Every row is met at every crossing but one. The tail's headroom with ISET 3
reads 0.148 V at ss_cold_bcs in band 0, against 0.15 V. The high IREF of the
bcs resistors raises VBP and the core's current, so VS rises toward VDD. The
note ``doc/notes/iset3-headroom-fast-passives.rst`` gives the cause and the
figure with IREF 5% high, and the item stands open in ``signoff/pending``.

Not rerun here: pdown (power-down current and wake-up), calmodel, modelfit,
pnoise and span, and any run at the ends of IREF's tolerance, apart from the
one headroom run in the note. ff_hot_wcs ran at its own 1.32 V only, so the
fourth crossing of the first runs (ff_hot_wcs at 1.08 V) was not run again.
