Converter duty cycle too low for the TSPC stage
===============================================

The CML-to-CMOS converter's pair output swings from its tail node up to VDD,
so the middle of its swing sat above the inverter threshold. The duty cycle
fell to 25 to 37%, and the first TSPC stage missed clocks at ss_cold and
3 GHz with a 0.5 um inverter (schematic, scratch runs).

Fix: the inverter's PMOS was widened to 3 um, which gives 40 to 55% duty at
every corner tried.
