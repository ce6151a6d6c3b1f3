Wake-up slewed by the reference current alone
=============================================

With EN low, vco_tail pulls the mirror's gate line (GT) to VDD so that the
tail and every bias branch are off. On wake, the 2 pF filter cap and some
1.3 pF of mirror gates must then come down by one V_SG, and only the 50 uA
from IREF is there to do it. The filter resistor slows it further, because
the diode node falls first and the diode takes most of the current while GT
is still high. The pdown bench read 80 ns at tt and 96 ns at ss_cold from EN
to 90% of the final amplitude in band 15, where GT was still 120 mV above
its final value 40 ns after EN.

Fix: the filter cap is split into two halves of 1 pF. One stays on GT, and
the other rests with its gate-side plate at VSS while off and is switched
onto GT by EN. The charge sharing drops GT at once by 0.27 V at ss_cold and
0.44 V at ff_hot, short of the V_SG there (0.61 and 0.49 V), so the tail
never overshoots. With EN high the filter is the same 5 kOhm and 2 pF. The
same ss_cold run now reads 52.6 ns.
