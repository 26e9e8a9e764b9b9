Design notes
============

Output device
-------------

The finger shape of hb_outn was chosen from DC and AC runs of a single L = 0.15 um
nfet_01v8 at tt, 27 C, with gate and source grounded and the drain at 0.9 V (ngspice 45 on
the kit's combined models, 100 equal fingers written with m and mult, outside CI). Drain
capacitance is taken at 1 MHz with ad and as of 0.29 um times the width.

These runs must use a small gmin. ngspice's default of 1 pS sits across every junction of
every finger, so with m = N it adds N pS from drain to body, 0.9 pA a finger at 0.9 V. The
first runs here, and the off currents of the plan's output-device section, were taken at the
default and are almost all gmin (0.91 pA for a 0.42 um finger whose channel carries 15 fA).
Every bench and every run below uses gmin = 1e-15.

========  ==============  ========  =================  ==================  ==================
Finger    Off current     Per um    Drain capacitance  Fingers for 1.2 nA  Total drain
========  ==============  ========  =================  ==================  ==================
0.42 um   15 fA           0.035 pA  0.31 fF            80900               25 pF
1 um      95 fA           0.095 pA  0.72 fF            12600               9.1 pF
2 um      411 fA          0.21 pA   1.42 fF            2920                4.1 pF
3 um      779 fA          0.26 pA   2.11 fF            1540                3.3 pF
4 um      1.36 pA         0.34 pA   2.81 fF            880                 2.5 pF
5 um      1.94 pA         0.39 pA   3.51 fF            618                 2.2 pF
5.5 um    1.07 pA         0.19 pA   3.86 fF            1130                4.3 pF
7 um      209 fA          0.030 pA  4.90 fF            5730                28 pF
========  ==============  ========  =================  ==================  ==================

The drain capacitance per micron is nearly the same for every shape, so the shape with the
most off current per micron gives the least capacitance for a given off current. The kit's
model bins put that peak at 5 um. hb_outn is 620 single fingers of 5 um written with
m = 620 and mult = 620, 3.1 mm in all. In weak inversion (gate at 0.2 V) the current rises
by a factor of exp(1.15) per volt of drain voltage between 0.8 and 1.0 V, about 12% per
100 mV, which is why the replica drain is held at VDREF.

Node capacitances of the whole generator at tt, code 1024, from the accuracy bench
(schematic, AC current probe at 100 MHz): VBIAS 6.6 pF (2 pF of wiring load and two gates),
VSN 9.0 pF, x 3.2 pF, d 3.1 pF.
