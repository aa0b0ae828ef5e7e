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
Rsa, Rsb                           one rppd each, w=1u l=9180u (2.36 MOhm); l=9044u
                                   (2.33 MOhm) in the first cut
Rout (Rnom of the trim string)     about 1.36 MOhm
Branch current                     about 440 nA (200 nA PTAT, 240 nA through Rs)
Amplifier input common mode        0.42 V (105 C) to 0.66 V (-20 C)
Mirror headroom, 1.14 V, -20 C     vdd - va = 0.49 V
=================================  ================================================

The ratio Rs/Rb (5.67 in the first cut, 5.75 now) nulls the Vref slope at the typical
corner. The drift bench on the first cut gave 12.2 ppm/C at tt and at most 14.3 ppm/C over
the corners (CI run of the first cut, 2026-12-25, schematic). On the final core it gives
8.57 ppm/C at tt and at most 17.4 ppm/C over the corners (CI run of 2026-12-25 at commit
9985684, extracted core, other blocks as schematics).

Tap-select trim
---------------

The plan shorts binary segments at the grounded end of Rout with NMOS switches. An lv
NMOS switch of w=10u l=0.5u that is off with 38 mV across it leaks 122 nA at the fast
corner and 105 C, a quarter of the branch current, and the on resistance that a smaller
switch has is a large part of an LSB. No size of lv switch meets both.

Rout is now a tapped string of rppd from the output mirror's drain (vtop) to ground. A base
of 0.94 Rnom lies below tap 0, and 15 equal steps of 0.8 % of Rnom lead up to tap 15,
which is vtop. A binary tree of NMOS switches, driven by trim0 at the first level and trim3
at the last, connects the selected tap to vref. No current from the string flows through the
switches, because vref carries only its capacitive load, so their on resistance adds only to
the output resistance. The gates of the 15 on switches sit at the rail, from a high pin or a
low bit's inverter, and their gate current flows down the string and follows the rail, so
the switches are small (w=0.3u l=0.25u; cells/kokarev_trim.spice gives the figures). The output branch always sees the whole string (1.06 Rnom), so its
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

Compensation to the rail
------------------------

The plan puts Cc across MPa, from gp to va. A node held near ground then sets gp at high
frequency, so a fast supply step becomes a step of the mirrors' source-gate voltage. A
100 mV dip with 1 us edges pulled Vref from 602.6 to 548.4 mV (-9.0 %) and it overshot to
638.2 mV on the way back (schematic, tt, code 7, 5 pF, scratch run).

Cc now runs from gp to vdd, as one cap_cmim of 60 x 60 um (about 5.4 pF). It forms the
dominant pole at the amplifier output, and gp follows the rail at high frequency, so the
mirrors keep their source-gate voltage. A split with part of Cc still across MPa was
tried and left most of the excursion (0.6 pF across MPa with 5.4 pF to vdd gave 1.96 %,
scratch run). When the change was made, the loop bench gave 70 to 72 degrees of margin at
tt with the unity gain near 84 kHz (scratch run, schematic). In the CI run of 2026-12-25 at
commit 9985684 (extracted core, after the amplifier's folding sources and NMOS mirror were
enlarged) the dip moves Vref by 0.18 to 0.19 % and the margin is 64.6 to 66.1 degrees at
tt and at least 60.5 degrees at every corner; those margins came from the transient op
and read high (design notes), and Cc was later enlarged to 8.4 pF (section "Larger Cc").
A capacitor from gp to vb still closes a positive loop around the amplifier's + input, and
the planted fault cc_on_vb keeps that case.

Larger Cc
---------

Over the whole operating range the loop with Cc of 5.4 pF kept 54.4 degrees of phase margin
at its worst point, fast MOS with fast passives at -20 C and 1.14 V with 5 pF (signoff sim
of the loop bench on the code of commit 7a00e49, extracted core), against 55 degrees in the
specification. With Cc to vdd there is no pole
splitting, so the margin rests on the ratio of the loop's unity gain to the poles at va
and vb, which the array's junctions and the rppd resistors' own capacitance set, and on the
amplifier's mirror pole. Cold and fast, the pair's gm rises while those poles stay put.

Cc is now one cap_cmim of 75 x 75 um (about 8.4 pF), the largest single device that the
kit's rule MIM.g allows. It still lies over the amplifier, and the drawn core keeps its
outline. The unity gain falls by the ratio of the capacitors, which buys about nine
degrees at the worst point, and gp follows the rail more closely above the unity gain.

Filter on the output string
---------------------------

Near the loop's unity gain the loop no longer holds the mirrors' current, while Cc does
not yet hold gp fully to the rail, so rail ripple reaches MPo's current and the tapped
string turns it into Vref. With 0.1 pF on Vref the rejection fell to 22 dB between 160
and 200 kHz (tt, CI run of commit 83a8c3d).

kokarev_trim now holds a cap_cmim of 52 x 52 um (about 4 pF) from vtop to vss. With Rout it
forms a pole near 30 kHz outside the loop, which filters that current and also the noise of
MPo above it. The code changes nothing at vtop, so a static trim is read as before, but
when the code changes under a 5 pF load the slow part of the step now settles with about
12 us per time constant instead of about 7 us, because the load draws on the filter
through the string. The settling after enable gains about Rout times 4 pF, some 5 us per
time constant.

Start-up pull limited by its own bias
-------------------------------------

The first start-up pulled gp down with two long NMOS devices in series, about 3 uA at tt
and 105 C (scratch start-up record, schematic), until the Rb drop passed its threshold. gp then fell by 0.2 to 0.35 V per us, far faster
than the core's nodes could follow, and by the time the comparator released gp the mirrors
carried up to four times their current. Vref rose to 1.11 to 1.85 times its settled value
before the amplifier slewed Cc back (startup records of the CI run of commit 83a8c3d).

Below the two switches, four copies of the start-up's own bias unit now limit the pull to
240 to 300 nA over the range, so gp falls by 17 to 34 mV per us (scratch runs of the review
and of the startup bench, extracted core). The core's current then tracks gp, the
comparator releases while the current is still near or below its working value, and the
amplifier, which the core biases as soon as it runs, brings gp the rest of the way. The
switches and the stack node held at vdd after release are unchanged, so the leakage onto
gp is as before.

Leak-balancing ring in the array
--------------------------------

Q2's 216 collector-substrate junctions leak about 13 pA each at 105 C against nine on the
Q1 side. That current is taken from Q2's emitters only, so Q2 runs at a lower current than
Q1, dVbe rises at the hot end and Vref rose by 0.8 mV between 85 and 105 C (schematic, tt,
scratch run).

The array now has a ring three devices wide around the 15 x 15 sites, 21 x 21 npn13G2 in
all. 207 ring devices have collector, base and emitter on qa. They carry no transistor
current, but their collector-substrate junctions put as much leakage on the Q1 side as Q2
has, so both emitter currents lose the same amount and dVbe keeps Vt ln 24. The other nine
ring devices have every terminal on vss. The ring also serves as the edge dummies of the
array. The Vref curve now falls smoothly to 105 C, and Rs was lengthened by 1.5 %
(l=9180u) to centre its peak.

Stack nodes of the start-up
---------------------------

The hold pull-up (xmhold1, xmhold2) and the start-up pull-down (xmpd1, xmpd2) are stacks
of two off devices while the core runs, and the node between each pair floated. The hold
stack node is now pulled to vss by xmholdlow while enabled, and the pull-down stack node
to vdd by xmpdhigh after release. The device next to gp is then off by about 0.6 V, so
it leaks less onto gp, and no node of the reference is left without a DC path.

Operating-point guess in the netlist
------------------------------------

kokarev_open carries a .nodeset for each of its own nets and for the nets of the schematic
blocks, taken from the settled state at tt, 1.2 V and 27 C with code 7. Nets inside the
drawn core get none, because extraction renames them. ngspice applies the guess to every
instance. A top-level simulation still needs the options in the README, because a direct
Newton solve is not reliable with the kit's models.

Later netlist choices
---------------------

These choices came after the review of the first changes. The first two have had no
review of their own. The four changes above were reviewed again (see the design review
table).

- Rb, Rsa, Rsb and the base of the trim string are each one rppd device instead of a
  string of unit bars, because hundreds of bars stalled the operating point once the kit's
  resistor mismatch was drawn.
- The start-up comparator runs from its own bias, a narrow long PMOS of about 57 nA, so
  it senses every false state without core current.

The drawn macro
---------------

Drawing the resistors, the trim ladder, the bias network and the start-up kept every
device and value of the circuit. These are choices of the drawn blocks, and they had no
review of their own:

- Rb, Rsa and Rsb are strings of equal rppd unit bars again, 8, 46 and 46 units of
  w=0.5u l=100.68u, listed in the schematic as drawn. The narrowest bar cuts the area of
  poly to a quarter of the w=1u devices, the units share one centroid, and each unit's
  mismatch reaches the mismatch runs. The stall that once made them single devices came
  from the Newton solve of the operating point, which the benches no longer use (design
  notes, "Unit bars in the mismatch runs").
- The base of the trim string is drawn as bars of about the same length as the resistor
  units, so that the heads, whose temperature coefficient is far from the body's, are the
  same share of Rout as of Rs and Rb, and the ratio that sets Vref keeps no tempco from them.
- The wire loads between the blocks moved from kokarev_open into a cell of their own,
  kokarev_wires, so that the drawn macro is compared with a schematic without them. They
  now cover the wiring that the macro's extraction shows.
- The macro puts the blocks in a column beside the core and wires them through a channel
  of Metal4 columns over a vss plane of Metal3, with the pins on the bottom edge.

Supervisor, ready and current output
------------------------------------

The plan's sections on the supervisor, ready and the current output are built with the
changes below. The top cell gains the ports ien, ready, isink and isource.

=========  =========  ==========================================================
Port       Direction  Description
=========  =========  ==========================================================
ien        input      enables the current output, gated with en inside the cell
ready      output     high while Vref is within 1 % of its final value
isink      output     500 nA into the pin, compliance 0.3 V to vdd
isource    output     500 nA out of the pin, compliance 0 to vdd - 0.35 V
=========  =========  ==========================================================

**The supervisor is a block of its own, with its own Vbe and PTAT term.** The plan builds
the threshold from a Vbe and a PTAT term of the core. Those terms vanish while the
supervisor holds the core off, so a threshold made from them would release the core at
once, and the core would cycle between start and trip on a low rail with no hysteresis.
The block kokarev_supervisor therefore holds a Brokaw cell fed from the rail itself, all
of its resistors rhigh of one width. The rail drives a current through Rc (12 bars of
100 um) into node c. From c, Ra (24 bars) leads to Qa (six npn13G2) and Rb (24 bars) and Rd
(6 bars) lead to Qb (48 npn13G2). Where the two currents are equal, the density ratio of 8
puts Vt ln 8 across Rd, and the rail is then

    vdd_trip = Vbe(Qa) + ((Ra + 2 Rc) / Rd) Vt ln 8

which is a Vbe and a PTAT term set by a resistor ratio and an area ratio, with no MOS
threshold. Ra and Rb are equal, so an NMOS pair (8u/8u) compares the two currents directly
on their drops, about 220 mV at the trip, and no copy of a diode enters the comparison. A
PMOS second stage turns the pair's output into a full-swing signal, bad, which two inverters
buffer into good and lowrail. While the rail is low, Rh (3 bars) joins Rc and lifts the
release level. With en low a PMOS switch opens the resistor string and long NMOS footers cut
the comparator and the second stage.

**The supervisor reads a rail too low for its comparator as a low rail.** Below about a Vbe
no bias flows, and between there and about 0.8 V at -20 C the bias flows but the rail leaves
the comparator's loads too little room to decide (block bench of the first version on a 1 ms
ramp from 0 V, signoff sim runs of the work after the CI run of commit c181b03). Three things make both states read as a
low rail, so that run cannot rise before the release level on any ramp:

- the pair's output sits on Qa's side, so that a comparator without headroom, whose pair
  pulls its output down to the tail, reads as below the trip;
- a fixed pull-up (a PMOS 100 um long with its gate on vss, 33 to 96 nA at the three
  corners and both supply ends in a DC sweep of the device) holds bad high
  where no bias flows, against a pull-down of 16 bias copies that beats it once the bias
  flows;
- that pull-down also waits for h, which rises only when a small PMOS on the loads'
  headroom (vdd less the pair's tail) outruns two bias copies, and h low also turns on a
  PMOS that lifts bad at once. The droop detector pulls h low.

The first version lacked all three. Its second stage pulled its output high whenever the
comparator's output floated low, which released run from a rail of about 0.6 V, and in the
tied start-up ready rose 6 us after the rail started, with Vref at zero (CI run of commit
c181b03 and a rerun of its slow_cold, 105 C point; design notes).

A first version compared one-unit copies of Qa and Qb. The kit draws a 10 % area error on
every npn13G2 instance, so those copies moved the trip by 80 mV (one sigma) in a mismatch
run. The direct comparison and six units of Qa bring that to 14 to 17 mV (block bench,
schematic, 30 samples at tt, -20 and 105 C).

**A fast droop detector trips the supervisor within a microsecond.** The comparator above
runs on tens of nA and needs microseconds to decide, in which Vref falls by up to 12 % on a
deep dip while ready is still high. A capacitor holds the old rail on one node while a
second capacitor carries the new rail onto the gate of a weak PMOS copy, which then turns
on exponentially with the drop. A drop of about 5.3 n Vt (150 to 220 mV) within a few
microseconds pulls h low, which trips the supervisor at once. The 100 mV step of the
line-step row stays below it.

**run replaces en for the core.** The supervisor gives run = en and the rail above its
trip, and run drives the enable of the core, the bias, the start-up and the current output.
A trip therefore holds the core off exactly as en low does, and the release restarts it
through the limited pull of the start-up.

**ready is a timer that runs from the core's own current.** No circuit on the chip knows
the final value of Vref to 1 %, so ready rises after a delay that outlasts the start-up.
The timer capacitor (1.9 pF, to vdd) is held at vdd while run is low and is discharged by a
copy of the amplifier's tail bias (vbn, about 7 nA at tt), so the delay starts when the core
conducts and scales with the core current, which is flat over temperature and follows the
passives' corner as the start-up does. ready rises 135 to 231 us after en in the start-up
runs of this session at the three corners, -20 and 105 C (schematic of the new blocks, the
others extracted). ready = not (not en or rail low or timer running), one NOR gate, so it
falls at once when en falls, the supervisor trips or the droop detector fires. The timer's
capacitor and a 0.1 pF capacitor on bad both go to vdd, so on a ramp from 0 V, however fast,
the timer starts full and the supervisor starts tripped, and a rail that has just come up
cannot raise ready.

**The current output forces vref across Rz at 125 nA.** Rz is 4.46 MOhm of rppd and
0.34 MOhm of rhigh (7 %). A cascoded PMOS mirror copies the Rz current four times to
isource, and once into a cascoded NMOS mirror that gives four times at isink. The
amplifier's input pair is a 4 um2 NMOS pair whose sources and drains are pulled to vdd
while the block is off, so its gate current stays in the pA range on and off. The block's
own bias is a narrow long PMOS with full gate drive, so nothing needs a start-up.

**The current output's off state is drawn for leakage.** Its first cut drew 21 nA at ff,
1.32 V and 105 C with en low. A version with thick-oxide switches reached 3 nA, but the
specification names sg13_lv devices, so the switches and logic are lv devices again: the
NMOS that stand off the rail are 20 to 40 um long, those that are on while off have the
smallest gates, and the switch on the mirror's gate is two small devices whose middle is held
at vdd while the block runs. The off current is 6.5 nA there (extracted block).

**Logic that stands off the rail with en low is drawn for leakage.** At ff, 1.32 V and
105 C an off lv NMOS with its drain at vdd leaks 3 to 13 nA, and an lv NMOS gate at vdd
draws several nA per um2. The new blocks keep few nodes high while off and give the
NMOS that are on while off the smallest gates.
