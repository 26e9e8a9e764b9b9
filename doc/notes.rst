Design notes
============

Output device
-------------

The finger shape of hb_outn was chosen from DC and AC runs of a single L = 0.15 um
nfet_01v8 at tt, 27 C, with gate and source grounded and the drain at 0.9 V (run with
ngspice 45 on the kit's combined models, outside CI). Drain capacitance is taken at 1 MHz
with ad and as of 0.29 um times the width.

========  ==============  ========  ================  ===================
Finger    Off current     Per um    Drain capacitance  Capacitance per pA
========  ==============  ========  ================  ===================
0.42 um   0.91 pA         2.2 pA    0.31 fF           0.34 fF
1 um      0.99 pA         1.0 pA    0.72 fF           0.72 fF
2 um      1.31 pA         0.66 pA   1.42 fF           1.08 fF
5 um      2.84 pA         0.57 pA   3.51 fF           1.23 fF
20 um     1.51 pA         0.075 pA  13.97 fF          9.3 fF
========  ==============  ========  ================  ===================

The drain capacitance per micron is nearly the same for every shape, so the shape with the
most off current per micron gives the least capacitance for a given off current. hb_outn
is 1350 single fingers of 0.42 um written with m = 1350 and mult = 1350. In weak inversion
(gate at 0.2 V) its current rises by a factor of exp(1.15) per volt of drain voltage
between 0.8 and 1.0 V, about 12% per 100 mV, which is why the replica drain is held at
VDREF.

===================================  ===========  ===========  ===========
hb_outn, drain at 0.9 V              tt, 27 C     ss, 0 C      ff, 70 C
===================================  ===========  ===========  ===========
Off current, gate and source at 0 V  1.23 nA      1.22 nA      4.18 nA
Drain capacitance                    0.42 pF      0.46 pF      0.38 pF
Gate capacitance (off)               0.50 pF      0.49 pF      0.51 pF
===================================  ===========  ===========  ===========

At ff and 27 C the off current is 1.42 nA.
