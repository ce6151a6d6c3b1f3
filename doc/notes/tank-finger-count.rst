Fewer MOS fingers in the drawn tank
===================================

Magic writes one MOS for every finger of the drawn tank, and ngspice simulates
each of them, so a bench on the extracted tank runs longer the more fingers it
holds. The varactors xmv1 and xmv2 were drawn as 28 fingers of 5 um and the
bank switches xms as 2 fingers of 5 um. They are now 14 fingers of 10 um and
one finger of 10 um, with the same total widths.

A varactor finger now has its gate contacted at both ends. We added a second
poly bar under the fingers, contacted at the middle of each finger, because the
source and drain stripes run between the fingers down to the well tap. A strap
of Metal2 to Metal5 under the row meets the upper gate bus through a 2 um wide
join at each end of the row. The joins carry no Metal3, because VBV crosses the
left row on that layer. A finger contacted at both ends has a quarter of the
poly resistance it would have with one end contacted, so 14 fingers of 10 um
give the same 0.8 Ohm as 28 fingers of 5 um. The row still has 27 gate contacts
(13 above, 14 below), so the contact resistance stays about the same too. With
the kit's 88 mOhm/sq for Metal2 to Metal5, we estimate the two joins at about
0.1 Ohm in parallel, which adds some 3% to the poly figure (a hand estimate,
since the tank is extracted for capacitance only).

The switch gates are static controls, so their resistance does not matter and
each switch gets a single finger with its gate contacted at the left end. The
finger now spans the channel between the unit columns.

The figures below are from the extracted tank, before and after the change.
Both layouts were checked with `signoff run` (-j 2) on a scratch copy of the
tank's configuration whose schematics had their estimated wire loads left out.
The CPU time is the user time of `signoff sim` of the tank bench at tt, the
mean of three runs on the same machine. The new layout also passes the tank's
own configuration in full, with its fault, and gives the same amplitudes there.

==========================================  ===============  ===============
figure                                      28 + 2 fingers   14 + 1 fingers
==========================================  ===============  ===============
MOS in the extracted tank                   138              95
CPU time of the tank bench at tt (s)        17.3             14.2
tank amplitude at tt (V)                    0.630            0.631
worst tank amplitude, at ss_hot (V)         0.576            0.580
wiring capacitance of the tank (fF)         918              945
wiring from GV1 to VCTRL (fF)               16.5             22.0
==========================================  ===============  ===============

The bench takes only some 18% less CPU time for 31% fewer devices, because the
coil model and the rest of the tank do not change. The strap and joins add
about 9 fF of fixed load to each varactor gate node, of which 5.5 fF goes to
VCTRL. That is small beside the 0.25 pF of a depleted varactor.
