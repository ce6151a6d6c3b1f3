The first count window still sees the bias settling
===================================================

To save the 0.6 V hold after done, the cal bench was made to read f(0.6 V)
from the count window that had run the chosen band. At tt the chosen band is
code 8, which only the first window runs, and that window failed the bench's
own steadiness check: the frequency rose from 2.432 to 2.4435 GHz between
325 and 725 ns. The tail mirror's gate filter is still charging after
power-up, so the core current is still rising then.

Fix: none to the circuit, since the count stays within one count of the
frequency there. The bench went back to reading f(0.6 V) over the 80 ns after
done. The band step is still read from the last two windows, which open after
1.2 us and hold steady within 0.02%.
