Core NMOS fingers too far from a substrate tie
==============================================

The core's NMOS pair has 24 um fingers, and the drawn row had its only
substrate tap below the sources. The top 4.6 um of the active lay more than
20 um from a tie (at y = -27.1 to -31.7 um), against LU.b of the kit's rules:
no part of N+Activ in PWell more than 20 um from a pSD-PWell tie. The kit's
KLayout deck, which the sign-off's DRC runs, marks only an active shape of
which no part lies within 20 um of a tie, so the row passed there.

Fix: a second ptap1 sits 0.5 um above the row's gate buses, as wide as the
row, with a 0.3 um Metal1 strap up the axis from the middle dummy's source
and gate tie. The taps are 27.3 um apart, so every part of the active lies
within 13.7 um of one. After the change, `signoff run signoff/vco_tank.toml`
passes DRC, LVS and the tank amplitude (0.509 V at its worst corner), and the
kit's deck run in full without density (run_drc.py) reports no violation. A
scratch KLayout script that takes the active less the ties grown by 20 um
found the 35.8 um2 before the change and nothing after; it is not part of
the project.
