Core ground reached the bank only through the substrate
=======================================================

With the bank placed under the varactors, the first whole DRC and LVS of the
drawn tank passed (`signoff run` with only drc and lvs, scratch configuration
of vco_tank with the schematic's wire loads left out). Yet the nmos tap of the
core, which carries the core's 1 mA back to VSS, had no metal path to the
bank's VSS pad at the bottom edge. Magic joins every substrate tap into one
node, so LVS saw a single VSS net, while on silicon the core's return current
would have crossed some 200 um of substrate.

Fix: the core's tap is now stacked up to a 2 um Metal3 line down the axis,
which meets a VSS ring round the bank (Metal3 over the top and both sides,
Metal2 under the bottom pads) that lands on the bank's VSS pad. VSS is
labelled only where that pad's Metal3 meets the bottom edge. The same checks
pass after the change.
