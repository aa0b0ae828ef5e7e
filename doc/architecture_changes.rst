Changes to the architecture
===========================

Kokarev follows the plan in its architecture document, with the changes below. Each was
made after a simulation showed the plan's version to fall short, and each was reviewed
in the same way as the plan (see the design review table).

Nine npn13G2 a site
-------------------

The kit's npn13G2 mismatch model draws a 10 % area error for every instance, whatever
its size. With one device a site, Q1 alone moves dVbe by about 2.6 mV per sigma. After
trim that error is a PTAT tilt of about 51 ppm/C per sigma, so roughly a quarter of parts
would miss the 60 ppm/C drift limit.

Each of the 25 sites of the 5x5 common-centroid array now holds a 3x3 group of
diode-connected npn13G2, each a separate instance. Q1 is the centre site (9 devices) and
Q2 the other 24 sites (216 devices), so N stays 24. The Q1 error falls by three, to
about 17 ppm/C per sigma.

The PTAT current of 200 nA is kept, so each Q1 device runs at 22 nA and each Q2 device
at 0.93 nA. Vbe falls by about Vt ln 9 (57 mV), and its slope steepens.

=================================  ================================================
Quantity                           Value
=================================  ================================================
Vbe1 (one device at 22 nA)         0.646, 0.564, 0.423 V at -20, 27, 105 C (tt)
dVbe                               70.2, 83.9, 107.5 mV at -20, 27, 105 C
Rb                                 one rppd, w=1u l=1596u (412 kOhm)
Rsa, Rsb                           one rppd each, w=1u l=9044u (2.33 MOhm)
Rout (Rnom of the trim string)     about 1.36 MOhm
Branch current                     about 440 nA (200 nA PTAT, 240 nA through Rs)
Amplifier input common mode        0.42 V (105 C) to 0.66 V (-20 C)
Mirror headroom, 1.14 V, -20 C     vdd - va = 0.49 V
=================================  ================================================

The ratio Rs/Rb = 5.67 nulls the Vref slope at the typical corner. The drift bench on the
whole transistor circuit gives 12.2 ppm/C at tt and at most 14.3 ppm/C over the corners
(CI run of 2026-12-25, schematic).

Tap-select trim
---------------

The plan shorts binary segments at the grounded end of Rout with NMOS switches. An lv
NMOS switch of w=10u l=0.5u that is off with 38 mV across it leaks 122 nA at the fast
corner and 105 C, a quarter of the branch current, and the on resistance that a smaller
switch has is a large part of an LSB. No size of lv switch meets both.

Rout is now a tapped string of rppd from the output mirror's drain (vtop) to ground. A base
of 0.94 Rnom lies below tap 0, and 15 equal steps of 0.8 % of Rnom lead up to tap 15,
which is vtop. A binary tree of NMOS switches, driven by trim0 at the first level and trim3
at the last, connects the selected tap to vref. No DC current flows through the switches,
because vref carries only its capacitive load, so their on resistance adds only to the
output resistance. The output branch always sees the whole string (1.06 Rnom), so its
current and its mirror's drain voltage do not change with the code.

================  ===========================================================
Port of           kokarev_trim: vdd vss vtop vref trim3 trim2 trim1 trim0
kokarev_trim
================  ===========================================================

Bias copies
-----------

The four bias copies in the core are quarter-size mirrors (w=1u l=20u against w=4u l=20u).
Each gives about 126 nA at tt, a little more than a quarter because of the narrow width.
The first two copies feed the vbn and vcn diodes directly, and the other two are turned
round by NMOS mirrors into the PMOS source and cascode biases, so kokarev_bias has the
ports vdd vss ib3 ib4 en enb vbn vcn vcp vbp.

Later netlist choices
---------------------

These choices came after the review of the changes above and have not had a review of
their own.

- Rb, Rsa, Rsb and the base of the trim string are each one rppd device instead of a
  string of unit bars, because hundreds of bars stalled the operating point once the kit's
  resistor mismatch was drawn.
- The start-up comparator runs from its own bias, a narrow long PMOS of about 57 nA, so
  it senses every false state without core current.
