Tank pin shapes wider than their metal
======================================

The same first DRC run of the drawn core and varactors reported 38 errors of
Pin.e. The VS and VSS pins were drawn over the whole tap, whose Metal1 is inset
0.16 um from its Activ, so the pin shape stuck out of the metal.

Fix: each pin of the tank is now drawn together with metal of exactly its own
size, so a pin can never lie outside metal.
