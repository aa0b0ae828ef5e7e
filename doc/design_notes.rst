Design notes
============

Each note is a failure met while the design was brought up, with its cause and the fix
that stands in the design. Figures come from scratch ngspice runs of the schematic at the
typical corner (tt, 1.2 V, 27 C) made during design, not from the CI run, unless a note
says otherwise. The notes from "False operating points" on belong to the work that closed
the corners and drew the core.

Amplifier folding sources starved
---------------------------------

The first amplifier draft gave its PMOS folding sources 340 nA against a tail of 520 nA.
The pair took more than the sources gave, so the fold nodes fell to 0.15 V, the cascodes
carried nothing and the output sat near ground. The tail is now two bias units (220 nA)
and each source gives 220 nA, so 110 nA is left for each folded branch.

Bias diodes left unfed
----------------------

The bias network took the first two core copies through pass devices whose drains did not
reach the diodes, so vbn and vcn stayed at ground. The copies now feed the vbn and vcn
diodes directly, and the clamps alone hold the nodes while the part is disabled.

Start-up comparator stuck at mid-rail
-------------------------------------

The start-up draft used the same long NMOS for its tail and for the leak that defaults
the comparator to pulling. The leak took as much as the pair's difference current, so the
comparator output rested near 0.6 V, the NOR gate behind it drew 1.4 uA and the tail alone
drew 340 nA. The start-up now has its own bias from a narrow long PMOS (about 57 nA),
the tail is a 1:1 copy of it and the leak is four units in series (a quarter). The
comparator output now rests at the rail and the start-up draws under 0.1 uA after release.

npn13G2 self-heating stalls the operating point
-----------------------------------------------

With self-heating on, the npn13G2 thermal node received NaN at zero current and the
operating point never converged. At 22 nA a device heats by microkelvin, so every array
device now has selft=0.

Hundreds of rppd bars stall the operating point
-----------------------------------------------

Rb, Rsa, Rsb and the trim base were first strings of unit bars, 345 rppd devices in all.
Once the kit's resistor mismatch was drawn, the operating point failed in every sample and
fell back to a transient. Each of these resistors was then made one rppd device. The drawn
Rb, Rsa and Rsb are strings of unit bars again, and "Unit bars in the mismatch runs" gives
the cause of the stall and the fix that stands.

Default gmin hides the working state
------------------------------------

With the default gmin of 1e-12 S, Newton iterations failed from every guess, and the
transient fallback returned an unsettled state with 11 uA flowing through the capacitors
and Vref at 537 mV. The amplifier output and mirror nodes are gigaohm nodes, where 1 nS per
junction is not small. All simulations now use gmin=1e-15, and the operating-point benches
start from a guess near the working state (benches/nodeset.spice). The state check of
every bench still rejects any other state.

Systematic amplifier offset rising when hot
-------------------------------------------

With a weak-inversion NMOS mirror, the mirror's diode side (outl) sat at 0.23 V while the
output sat at 0.63 V. That gap divided by the gain (1600 at 27 C, 600 at 105 C) gave an
input offset rising from 0.27 to 1.32 mV, about 4 mV of Vref over the range. The mirror is
now a long strong-inversion device (w=0.5u l=40u), whose Vgs puts outl near 0.5 V and hardly
moves with temperature. The amplifier's own offset is now 0.056 mV at 27 C and 0.069 mV at
105 C (block bench, ideal bias currents).

Temperature sweep jumping between states
----------------------------------------

A dc sweep of temperature that started at -20 C from the 27 C guess found false states at
the first points and carried them along. The drift bench then swept outward from 25 C in
both directions. A sweep can still carry a state that is no solution (review finding F6),
so each temperature is now a power-up of its own, read at its end (see "Transient op
stalled in a mismatch sample").

Leaking trim switches
---------------------

The plan's binary segments shorted by NMOS switches at the grounded end of Rout cannot be
sized. An off lv switch of w=10u l=0.5u with 38 mV across leaks 122 nA at the fast corner
and 105 C, while a switch small enough to leak little has an on resistance that is a large
part of an LSB. Rout is now a tapped string read by a select tree that carries no current from
the string and whose off switches have their gates 0.5 V below their channels.

Floating nodes of the trim tree
-------------------------------

The unselected nodes of the tap-select tree sit between two off switches, so with
gmin=1e-15 they are nearly floating. Each new trim code then failed Newton and fell back to
a transient. The command benches now find the working state once, write it as the guess for
every node except the pins and bit inverters, and sweep from there. The deck benches give
the tree nodes a guess of 0.6 V.

Fallback steps that stall
-------------------------

At the slow corner and in a few mismatch samples, ngspice's source stepping or gmin
stepping ran for ten minutes or more, and its default transient fallback of 10 us was too
short to settle the core. The operating point now falls back to a 300 us transient. The
command benches try it first without the stepping and retry with gmin stepping under a
shorter limit. One sample of the mismatch drift run (sample 16) still finds no operating
point, and it stays listed in signoff/pending.

Plot names after repeated solves
--------------------------------

The noise bench read its spectrum from the plot noise1, which no longer existed once two
operating points had run before it. The bench now runs the noise analysis first and keeps
the spot values until the state check has passed. The loop bench had the same trouble with
the plot of its first injection, so both injections now come from two copies in one ac run.

False operating points
----------------------

The sign-off configuration used to start every operating point with
``optran 1 0 0 1u 300u 0``. Its flags keep the first Newton attempt and turn gmin and
source stepping off, so wherever Newton failed the operating point came from a 300 us
transient, and sign-off noted it for every bench. Sample 16 of
the drift run, and the slow corner, ended that transient unsettled.

Without it, a direct Newton solve fails in two ways. From a cold start the first
iterations meet NaN in the kit's MOS models at the start-up logic (the NOR gate and the
stacked pull-down with every node at 0 V), at every gmin from 1e-15 to 1e-12. From a
guess near the working state, Newton can stop on a state that is no solution. In one
such state at tt, code 7, Vref was 558.6 mV against 602.2 mV, and the selected path of the
tap-select tree carried 25.5 nA into vref, which has nothing but capacitors to take it.
ngspice accepts such a point because it tests the change of the node voltages and not the
sum of the currents, and the kit's compiled models report no convergence of their own.
Tighter reltol, vntol and abstol left the same state, and a 30 us transient from it moved
Vref back to 602.2 mV at once. Dynamic gmin stepping alone found the right state at tt
and failed at the slow and fast corners.

Every operating point of the plain decks is now found by ngspice's transient op with the
supplies ramped over 10 us and 100 us of settling (``optran 1 0 0 0.5u 100u 10u``), and
every bench holds its state for 20 us with a transient and refuses a state in which Vref
moves by more than 0.05 %. Each analysis after the hold starts with ``reset``, because a
second operating point in the same run returned all zeros at the slow corner instead of
solving again. The drift bench reads each temperature on its own, since a ``dc temp``
sweep carries one point's state into the next; the drift, offset and tap benches later
moved to a power-up with uic (see "Transient op stalled in a mismatch sample").
kokarev_open carries a guess for every one of its nodes. A plain Newton solve is still not
reliable, so sign-off notes each operating point as coming from the transient op, and
signoff/pending lists it.

Leakage of Q2 at the hot end
----------------------------

Vref rose by 0.8 mV between 85 and 105 C at tt (from 597.11 to 597.90 mV, schematic,
scratch run outside CI). The
216 collector-substrate junctions of Q2 leak about 13 pA each at 105 C (a lone npn13G2
with all other terminals shorted, biased at 0.35 V), about 2.8 nA that is taken from Q2's
emitter current only. The ring of 207 dummies on qa now draws the same leakage from the
Q1 side. With the ring, the same sweep falls steadily from 597.74 mV at 25 C to 596.49 mV
at 105 C (schematic, scratch run), with no rise at the hot end. In the CI run of 2026-12-25
(extracted core) the drift bench's curve peaks at 42.5 C at tt (597.78 mV, 597.14 mV at
105 C) and at 80 C at slow_cold (601.39 mV, 601.20 mV at 105 C).

The start-up pull-down and the hold pull-up leaked onto gp through their floating stack
nodes. With the stack nodes held (xmholdlow, xmpdhigh), their current at ff and 105 C is
below 1e-16 A (scratch run). The gate current of the mirrors onto gp remains: 0.80, 1.05
and 1.37 nA at -20, 27 and 105 C at the fast corner (seven PMOS gates, 320 um2, scratch
run). The constant part is
trimmed out. Its change over the range, 0.57 nA, is about 0.22 mV at the amplifier input
(gm of the pair about 2.6 uS when hot), and the drift bench at fast_hot shows no rise at
the hot end (the curve falls from 601.32 mV at 17.5 C to 600.26 mV at 105 C, extracted
core, CI run of 2026-12-25).

Supply dip through the Miller capacitor
---------------------------------------

A 100 mV dip of the supply with 1 us edges pulled Vref from 602.6 to 548.4 mV and it
overshot to 638.2 mV (schematic, tt, code 7, 5 pF, scratch run outside CI). Cc from gp to
va held gp to a grounded node, so the mirrors' source-gate voltage followed the rail. Cc
now runs from gp to vdd (architecture changes). The same dip moves Vref by 0.19 % at tt,
and by 0.18 to 0.19 % at the three corners (linestep bench, extracted core, CI run of
2026-12-25).

Trim windows too short for the tree
-----------------------------------

The trim bench now drives the pins through all 16 codes in one transient, 10 us a code.
With 5 pF on Vref the first steps read 3.75 and 4.60 mV against 4.87 mV, because the
select tree's resistance (its switches run near threshold with their sources at 0.6 V)
and 5 pF make a time constant of several microseconds. Vref is a DC figure in this bench,
so it now loads Vref with 0.1 pF, and every step reads 0.80 to 0.82 % at the three
corners (trim bench, extracted core, CI run of 2026-12-25).

Crossings
---------

Each block's bench was run once at the crossings that the specification's ranges allow,
with ``make crossings`` (scripts/run_crossings.py on crossings/kokarev_crossings.toml, one
run without mismatch at each corner, extracted core, the other blocks as schematics,
2026-12-25, after the folding sources and NMOS mirror were enlarged and with the drift
bench reading each temperature from a power-up). slow_cold is ss at 1.14 V and -20 C with
slow passives. fast_hot_low is ff at 1.14 V and 105 C with fast passives.
slow_mos_fast_passives is ss at 1.14 V and -20 C with res, cap and hbt at bcs, and
fast_mos_slow_passives is ff at 1.32 V and 105 C with res, cap and hbt at wcs. The trim
figures are at 27 C, and the start-up figure is the worst of -20 and 105 C with 0.1 and 5
pF. Every row was met, so no case was added. This table belongs to the design before the
larger Cc, the filter on vtop and the limited start-up pull, and make crossings was not run
again after them; the loop over the whole range is covered by make range (section "Phase
margin over the whole range"), and its margins in this table came from the transient op and
read high (section "Small-signal figures after the transient op").

=========================  =========  ============  =================  =================
Figure                     slow_cold  fast_hot_low  ss, fast passives  ff, slow passives
=========================  =========  ============  =================  =================
Trimmed Vref at 27 C (mV)  600.93     600.09        600.67             601.69
Drift (ppm/C)              17.4       28.6          15.4               21.4
PSRR at 100 Hz (dB)        57.2       47.0          58.1               48.6
Phase margin (deg)         60.5       71.1          58.4               72.8
Settling (us)              33.0       29.4          26.6               39.7
Line step (%)              0.179      0.207         0.177              0.194
Power-down current (nA)    0.37       54.3          0.37               67.2
Smallest trim step (%)     0.805      0.804         0.806              0.798
=========================  =========  ============  =================  =================

Drift across mismatch
---------------------

In a 30-sample drift run at tt (signoff sim of the drift bench outside CI, extracted
core, seeds 1 to 30, with the earlier amplifier sizes) the box drift averaged
27.8 ppm/C with a sigma of 16.1 ppm/C, and samples 27, 11 and 17 gave 64.6, 62.1 and
61.9 ppm/C, over the specification's 60 ppm/C. Short block runs with the kit's mismatch
drawn in one family at a time (scratch runs outside CI, schematic, 30 samples each, tt)
give these shares of the sigma of the
Vref slope after trim:

=======================================  ===========  =======
Contributor                              uV/K         ppm/C
=======================================  ===========  =======
Q1 area (9 devices)                      12.4         20.6
Q2 area (216 devices)                    3.7          6.1
Folding sources xmsl, xmsr               6.9          11.5
NMOS mirror xmml, xmmr                   7.1          11.8
Input pair                               0.4          0.7
Cascodes, tail, enable, bias network     under 0.8    under 1.3
Mirrors MPa, MPb, MPo                    3.8          6.2
Rb, Rsa, Rsb and the trim string         0.5          0.8
Root sum of squares                      17.3         28.9
=======================================  ===========  =======

A whole-circuit scratch run with every family drawn gave 16.5 uV/K, so the list accounts
for the spread. The amplifier's offset (1.08 mV sigma) reaches Vref with a gain of -4.24,
and the part that drifts comes from the folding sources and the NMOS mirror, whose
mismatch in current grows with temperature against the pair's gm (about 2.5 to 2.9 uV/K
per mV of offset). The input pair has the largest offset but almost no drift. These runs
used the netlist with Rs at l=9044u, whose nominal slope was -16 uV/K; Rs at l=9180u
centres it.

The folding sources are now w=2u l=20u (four times the area) and the NMOS mirror w=0.7u
l=56u (twice the area), with their replicas in the bias network scaled alike, so their W/L
and operating points are unchanged. The mirror stops there, because its gate loads the
mirror node, whose pole then falls towards the loop's unity gain. The schematic offset
sigma fell from 1.02 to 0.74 mV (scratch runs, 30 samples, tt). In the CI run of
2026-12-25 on a clean clone (extracted core, other blocks as schematics) the worst of the
30 samples gives 56.6 ppm/C (sample 4), the mean is 23.6 and the sigma 15.1 ppm/C, 6
samples exceed the stretch row's 40 ppm/C, and the offset sigma is 0.65 mV. The phase
margin is at least 60.5 degrees at the three corners and 58.4 degrees at the slow-MOS,
fast-passive crossing, and the noise at 1 kHz fell from 1.54 to 1.70 to 1.33 to 1.38
uV/rtHz. Q1 is the largest share that is left. Eighteen devices a site would cut it by a
third, at twice the array area and simulation time, and is not done.

Transient op stalled in a mismatch sample
-----------------------------------------

After the folding sources and the NMOS mirror were enlarged, mismatch sample 17 of the
30-sample drift run at tt (signoff sim of the drift bench on the extracted core) never
finished: at -20 C the first Newton step from the cell's .nodeset met NaN in an npn13G2
thermal node ("The temperature limiting function received NaN"), and ngspice's transient op
then ran for over 14 minutes without a result or an error. Extraction writes each npn13G2
as the kit's device without selft=0, so the drawn core's 441 devices have self-heating on,
while the schematic array has it off; at 22 nA a device the heating itself is negligible.
A scratch copy of the extracted netlist with selft=0 added finished at once (599.13 mV).

Each held point then became a power-up: supply and enable ramp from zero over 50 us and
Vref is read over the last 20 us of 200 us. Solved from an operating point at t=0, this
was still slow in places: the first Newton step met the same NaN even from a dead supply,
with or without the .nodeset, and the transient op that followed ran for minutes. With the
guess, sample 22 at -7.5 C had not finished after nearly 5 minutes (signoff sim of the
drift bench at tt, outside CI). Without it, the nominal run's eleven points took 534 s,
against 148 s or less in 25 of the 31 runs of that sim, and a scratch run of the 80 C
point alone had not finished after 200 s. Raising gmin to 1e-12 let such points finish but
moved Vref by 50 to 90 uV through the gigaohm nodes (scratch runs), so gmin stays.

The drift, offset and tap benches now start the power-up with uic, from every node at 0 V,
and include the cell without its .nodeset (the bench writes that copy into the run's
folder), so no operating point is solved at all. In a scratch run of every point of the
drift bench at tt (the nominal run and samples 1 to 30, eleven temperatures each, 341
ngspice runs of one point) every point finished, in 5.0 s on average and 9.2 s at most,
and each Vref equals that of the power-up solved from t=0 to 1 uV (8.57 ppm/C at tt, 56.7
ppm/C in sample 4, the worst). With selft=0 added to a scratch copy of the extracted
netlist, sample 22 gives 597.385 mV at -7.5 C against 597.384 mV. The plain decks keep the
transient op at full supply from the guess, which has finished at every corner.

Small-signal figures from an unchecked operating point
------------------------------------------------------

The psrr, loop and noise benches check a held state and then ``reset``, so that the ac or
noise analysis solves its own operating point by the same transient op. That second
solve was not checked, and a dead core gives the rail nothing to couple into Vref, so
the psrr bench could have printed a large, passing rejection for it. Reading a node with
``@device[i]`` after the ac analysis gives its small-signal value, not its DC one (3.9 mV
for Vref in a scratch run at tt). The psrr and loop decks now carry probes: a B-source
whose value is a DC node voltage times a separate 1 V ac source that drives nothing else,
so its small-signal value in the ac plot is the DC value that the analysis linearised
around. Each deck prints no figure unless that Vref is within 0.05 % of the held value and
the Rb drop is above 50 mV. At tt the probe reads 597.768 mV against 597.767 mV held, and
the rejection is unchanged and the margins move by 0.001 degree (signoff sim of the psrr and loop benches at
tt, extracted core). The noise analysis returns no node values, so the noise bench still
rests on the held state alone; its row is a stretch row and gates nothing.


The notes from here on belong to the model of errors and noise.

Block benches of the extracted core
-----------------------------------

The model's first block bench swept the diode array of the extracted core with ``dc temp``
and the mirrors with ``dc`` on gp. Both stopped at the first or second point: the
extracted npn13G2 have self-heating on, their thermal nodes met NaN ("The temperature
limiting function received NaN") and the transient op gave "timestep too small". An
operating point of the same core with every node forced by a voltage source does solve,
so the noise deck keeps one. Every other block point is now a transient from 0 V with
uic, as in the whole-reference benches. The array and resistors are read at the end of a
60 us transient, gp falls slowly through the mirrors' range (0.35 to 0.85 V of
source-gate voltage over 200 us), and the amplifier's input difference rises and falls
slowly through its offset. An array point takes about a second.

Amplifier offset in the model
-----------------------------

The first amplifier bench forced gp and found where amp_out met it while vb - va rose over
200 us. It gave +0.31 mV at 27 C against -0.07 mV in the whole reference, read as vb - va
at the end of the held power-up. Two causes were found in scratch runs at tt, 30 C
(extracted core).

The amplifier's output lags the ramp. A ramp ten times slower gave 0.09 mV, so the lag was
about 0.24 mV at that rate. The bench now ramps up and down at 10 V/s and averages the two
crossings (0.172 and -0.068 mV, mean 0.052 mV). A ramp four times slower again moves the
mean by 10 uV.

In the closed loop amp_out is gp, and it must also carry the DC current of the gp loads.
With every node held at its closed-loop value, the bench's amp_out sat at 0.316 V against
gp at 0.637 V. vgp fed 0.50 nA into gp, almost all gate leakage of the PMOS mirrors and
bias copies, and the amplifier must sink it, which takes about 0.14 mV at its input.
The bench now draws from amp_out what vgp gives to gp, through a current-controlled
source, and amp_out then sat within 0.6 mV of gp. The offset is now -0.042 mV at -20 C
and -0.134 mV at 105 C, against -0.050 and -0.154 mV in the whole reference.

After that the model stood 0.07 mV above the transistors when cold and 0.54 mV below them
at 105 C. The model had taken the current into va as that into vb. The mirror bench now
also reads the current into va, less Q1's current at the forced voltage, and gives the
ratio of the two. At tt that ratio is 1.00000 at 27 C and 1.0028 at 105 C, about 1.2 nA of
leakage into va when hot. With it the gap is 0.066 to 0.118 mV at tt (signoff sim of the
model bench at tt, extracted core) and 0.007 to 0.022 mV at slow_cold.

Held points read to six digits
------------------------------

The drift, offset, tap and model benches echo each held value from ngspice's control
language, which prints six significant digits whatever numdgt is set to, so Vref is read
to 1 uV (seen in drift_curve.txt of the signoff sim of the drift bench at tt). That moves a
box-method drift by about 0.01 ppm/C and the model's gap by 1 uV, far inside every limit,
so the benches are left as they are.

Unchecked state of the model's noise deck
-----------------------------------------

The model's noise deck solves one operating point of the core with every node forced, and
at first nothing showed whether the amplifier and its bias network were in their working
state there. The deck now echoes amp_out and gp after an op, and the bench prints no figure
unless amp_out lies within 0.2 V of gp, which a dead amplifier or bias network cannot meet.
The first run with the check (signoff sim of the model bench at tt) refused the deck:
amp_out sat at 0.323 V against gp at 0.636 V, because the noise deck lacked the copy of the
gp loads' leakage that the offset deck has. With that copy added, amp_out sits 38, 82 and
-3 mV from gp at tt, slow_cold and fast_hot, and the noise estimate is 1.3888, 1.4692 and
1.3217 uV/rtHz (signoff sim of the model bench at each corner), against 1.3887, 1.4691 and
1.3216 in the CI run of commit abc66b5, so the estimates in the datasheet stand.

Noise contributors
------------------

Each device's share of the noise at 1 kHz was read from ngspice's noise analysis with its
per-device summary on (a scratch run of the noise bench's deck at tt, schematic, with
``noise v(vref) vsupply dec 10 100 10k 1``). The devices sum to 1.350 uV/rtHz, the bench's
own figure, and on the extracted core every group is within 1 % of the schematic.

=============================  ==========  ============  =======  ======
Group                          uV/rtHz     Share         Flicker  White
=============================  ==========  ============  =======  ======
MPb                            0.846       39.3 %        23.5 %   15.8 %
MPo                            0.624       21.4 %        12.8 %   8.6 %
Folding sources xmsl, xmsr     0.553       16.8 %        10.4 %   6.4 %
Input pair                     0.386       8.2 %         3.1 %    5.1 %
Rb                             0.294       4.7 %         0        4.7 %
NMOS mirror xmml, xmmr         0.227       2.8 %         1.0 %    1.8 %
MPa                            0.223       2.7 %         1.6 %    1.1 %
Rsb                            0.152       1.3 %         0        1.3 %
Trim string                    0.144       1.1 %         0        1.1 %
Q1 and Q2                      0.150       1.2 %         0        1.2 %
Everything else                under 0.07  under 0.5 %
=============================  ==========  ============  =======  ======

MPb outweighs MPa because the loop turns a current at vb into about 1.4 times as much at
the output, and one at va into about 0.4 times. MPo's noise goes straight into Rout. About
92 % of the power comes from devices inside the drawn core, so no change to the resistors,
trim string, bias network or start-up alone can reach 1 uV/rtHz.

Two reductions were tried in scratch runs. Halving every resistor, so that the same
mirrors carry twice the current, gave 0.997 uV/rtHz at tt and 1.063 at fast_hot (extracted
core) for 5.40 uA of supply current at tt, against 2.72 uA and a limit of 6 uA. It is not
taken, because it doubles the reference's power and still misses the stretch row at
fast_hot. Mirrors of twice the length (w=4u l=40u) at the present current gave 1.113
uV/rtHz at tt (schematic), and with the halved resistors and w=8u l=40u 0.808 uV/rtHz with
13 dB less loop gain. Both change the drawn core: the first redraw of the mirrors at l=40u
left Cc's vdd plate floating in the extraction, so the Magic script needs rework before
either can be signed off. The stretch row stays open.


The notes from here on belong to the work that held the loop, the start-up and the output
over the whole operating range.

Small-signal figures after the transient op
-------------------------------------------

The loop bench gave 56.7 degrees at tt, -20 C and 1.2 V with 0.1 pF, but 60.3 to 60.6
degrees at 1.14, 1.26 and 1.32 V (signoff sim of the loop bench on the code of commit
83a8c3d, extracted core). The operating points agreed to 0.1 uV on every node but one
floating node of the start-up logic, yet the 1.2 V curve had 0.33 dB more DC loop gain and
3 degrees more lag near unity gain. The cell's .nodeset was taken at 1.2 V, so at 1.2 V
ngspice's first Newton solve converged from it, while at the other supplies Newton failed
and the transient op gave the operating point.

ngspice keeps the matrix of the transient op's last step as the operating point, and the
npn13G2 then carry their junction charge over that 0.5 us step as a conductance. In the
ac analysis at 1.14 V, Q2 looked like 79 kOhm instead of the 127 kOhm of Vt over its
current, which the Newton point gave (vq2 over vb of the ac dump against the resistor
divider). A lone diode-connected npn13G2 fed from 1.2 V through 100 MOhm shows the same in
a scratch deck at -20 C: 3.73 MOhm from Newton, 3.56 MOhm after a transient op on 0.5 us
steps, 3.72 MOhm on 10 us steps and 3.73 MOhm on 50 us steps. The sg13_lv devices are not
affected. The transient op's supply ramp also leaves a DC current source short of its value
(a diode fed with 1 uA sat at 0.56 V), so no bench feeds the reference from a DC current
source through it.

Two ways round it were tried first. Ending the transient op on 50 us steps read 56.8
degrees at tt, -20 C and 1.14 V, against 56.7 from Newton at 1.2 V, but with the 10 us ramp
it stopped with "timestep too small" at tt with 0.1 pF, and with the supplies ramped over
100 us or 1 ms it ran for many minutes without a result at other points (tt with fast
passives at 27 C and 1.14 V, ss at -20 C). A
Newton solve of a copy of the deck that guesses every node at its held value (written by
the deck through ngspice's shell and source commands) finished in 13 s and gave 56.70
degrees there, but at tt and 27 C it converged on a false state: va 40 mV below vb with
the same gp and Vref, which a transient from it left at once, and which the probes passed
because Vref and the Rb drop were near their held values. Tighter reltol and vntol gave
the same state. It was dropped.

Steps of 2 us cut the conductance to a quarter and read 57.6 degrees there, but at fast
MOS with fast passives, -20 C and 1.14 V, the range's worst point, the transient op on 2 us
steps had not finished after 10 minutes, and 5 us steps stalled at tt, -20 C and 1.14 V.
The loop, psrr and noise decks therefore keep the configuration's transient op on 0.5 us
steps, which finishes at every point of the range sweep, and their margins read high. The
bias is 3.7 degrees at tt, -20 C and 1.14 V (60.4 against 56.7 from Newton, code of commit
83a8c3d) and about 2.8 degrees at ss with slow passives at -20 C and 1.2 V (69.1 on 0.5 us
steps, 67.8 on 2 us, 66.9 on 5 us, code of commit 89d21c2). Where this document or the
datasheet gives a margin without naming its operating point, it comes from the 0.5 us
transient op and carries that bias. The margin at the range's worst points was also read
with long final steps, where they finished (section "Phase margin over the whole range").

Self-heating of the extracted array
-----------------------------------

The schematic array gives every npn13G2 selft=0, but Magic's extraction writes the kit's
device without it, so the extracted core had self-heating on. After the start-up change,
the first Newton solve of the transient op met NaN in a thermal node ("The temperature
limiting function received NaN") at slow_cold in the linestep and noise decks, and the
transient op then stopped with "timestep too small" (signoff sim of each bench at
slow_cold). Skipping that Newton solve made the transient op fail at every corner. At
22 nA a device heats by about 0.15 mK (the kit's card gives about 11 K/mW for one device),
so the benches now simulate a copy of the extraction with selft=0 on each of its 441
npn13G2 (make extract, scripts/cool_extraction.py, the ``extracted`` key of the core in
signoff/kokarev.toml). The linestep and noise decks then finish at slow_cold in 26 s. The
drawn core's own configuration still checks and simulates Magic's netlist as it is.

Phase margin over the whole range
---------------------------------

The three corners never visit fast MOS when cold, where the pair's gm is highest while
the poles at va and vb stay put. In the ac dump at tt, -20 C and 1.2 V, the core's own
transfer from gp to vb - va lags by 22 degrees at the 108 kHz unity gain, most of it at
vb, where Rb, Rsb with its own capacitance and Q2's 216 junctions meet. With Cc from gp to
vdd there is no pole splitting to push those poles up, so the unity gain must come down.

Cc is now 8.4 pF (75 x 75 um, the largest single cap_cmim) against 5.4 pF. On the
schematic at fast_hot, -20 C and 1.14 V the unity gain fell from 128 to 96 kHz and the
margin rose from 54.7 to 63.7 degrees with 0.1 pF (signoff sim of the loop bench with
--schematic, transient op on 50 us final steps). The drawn core keeps its outline, because
the capacitor lies over the amplifier.

``make range`` runs the loop bench over tt, ss and ff MOS, each with both extremes of the
passives (res, cap and hbt all bcs or all wcs, crossings/kokarev_range.toml), at -20, 27
and 105 C, at 1.14, 1.2 and 1.32 V and with 0.1 and 5 pF, 108 points, and writes
build/range/loop-table.txt (scripts/run_range.py). In the run on the code of commit
fe46c0d (extracted core, the other blocks as schematics) the margin is, in degrees, over
the three supplies and both loads at each temperature:

=====================  ==============  ==============  ==============
MOS, passives          -20 C           27 C            105 C
=====================  ==============  ==============  ==============
tt, fast               64.04 to 67.36  71.01 to 72.16  76.53 to 76.64
tt, slow               67.96 to 69.72  72.48 to 73.80  76.54 to 78.81
ss, fast               65.94 to 68.13  71.20 to 71.54  76.72 to 77.17
ss, slow               68.46 to 69.60  73.54 to 74.42  76.80 to 78.75
ff, fast               65.17 to 66.59  70.02 to 70.98  76.46 to 77.06
ff, slow               64.91 to 68.84  72.31 to 73.56  76.53 to 78.77
=====================  ==============  ==============  ==============

Two of the 108 points gave no figure, and are failures of the sweep: at ff with fast
passives, 27 C, 1.2 V and 5 pF the transient op of the held state stopped with "timestep
too small", and at ff with slow passives, 105 C, 1.32 V and 5 pF the transient op of the ac
analysis had not finished after 4 minutes and was stopped. The same corners with 0.1 pF,
and the neighbouring supplies with 5 pF, gave 70.1 to 77.1 degrees.

Most points come from the transient op on 0.5 us steps and read high (section "Small-signal
figures after the transient op"); the points where Newton converged from the cell's guess
read true, among them the lowest, 64.04 degrees at tt with fast passives, -20 C, 1.2 V and
5 pF. The cold points of fast MOS with fast passives were read again with the transient op
ending on 50 us steps (scratch copies of the sweep's decks): 63.35 and 63.21 degrees at
1.14 V with 0.1 and 5 pF, 63.26 degrees at 1.32 V with 5 pF, against 65.46, 65.44 and 65.17
in the sweep, and 64.11 degrees at tt with fast passives, -20 C, 1.14 V and 5 pF. Every
point of the range therefore keeps at least 60 degrees, the least being about 63.2 degrees
at fast MOS and passives, -20 C.

The project rows phase_margin_fast_cold (fast_hot's process and passives at -20 C, 1.14 and
1.32 V, both loads) and phase_margin_typical_cold (tt at -20 C, both loads) hold those
points to the specification's 55 degrees in CI.

Start-up overshoot
------------------

The start-up records of the CI run of commit abc66b5 (extracted core) show Vref rising to
817 to 1100 mV 4 to 9 us after enable with 0.1 pF, and to 670 to 946 mV with 5 pF, before
it settles. In a start-up record at tt and 105 C with 0.1 pF (schematic, Cc already at
8.4 pF), gp fell from 1.2 to 0.51 V within 2 us of enable, about 3 uA into Cc, while the
Rb drop was still 27 mV. The comparator released gp 1 to 2 us later with the drop at
145 mV and rising to 348 mV, and the amplifier then needed about 2 us before it began to
slew gp back. Vref peaked at 975 mV.

The pull-down is now limited by four copies of the start-up's own bias unit below its two
switches. gp now falls by about 11 mV per us with two copies (tt, 105 C) and 34 mV per us
with four (fast_hot, 105 C), the comparator releases while the core's current is still
rising towards its working value, and Vref rises without passing its final value:
0.00 % overshoot at tt, 105 C and 0.1 pF, at slow_cold, -20 C and 5 pF, and at fast_hot,
105 C and 0.1 pF, settling in 97.9 us at slow_cold with 5 pF and 41.8 us at fast_hot (scratch
runs of the startup bench, extracted core). Eight copies settled in 82 us at slow_cold but let
the Rb drop overshoot by 36 % at fast_hot, hidden from Vref only by the filter on vtop, so
four were kept.

Other ways to start the core were run from the same netlist at fast_hot, 105 C and 0.1 pF
(scratch decks from the startup bench's run folder): en tied to the supply during ramps
of 1 us, 10 us and 1 ms, en pulsed low for 10 us after the core had settled, and the supply
dipped to 0.7 V and to 0.2 V for 20 us with 1 us edges. Vref overshot by 0.01 % at most
(the 1 ms ramp). After the fast ramps, the pulse and the dips it settled within 37 to 53 us
of the event, and after the 1 ms ramp within 690 us of its start.

Rejection near the loop's unity gain
------------------------------------

With 0.1 pF on Vref the rejection fell to 22.2 dB between 160 and 200 kHz at tt (CI run of
commit 83a8c3d). In an ac run at tt with Cc at 8.4 pF and no filter (schematic), the mirrors'
source-gate voltage carried -61.7 dB of the rail at low frequency, where the loop holds the
current, but -47 to -44 dB from 100 to 316 kHz, where the loop gain has fallen and Cc, with
about 60 fF from gp to ground, does not yet hold gp to the rail. MPo turns that into current
and the string into Vref, which carried -32 dB there.

A cap_cmim of about 4 pF from vtop to vss now filters it outside the loop, with a pole near
30 kHz against Rout. The lowest rejection from 1 Hz to 1 MHz is 36.6 dB at fast_hot with
0.1 pF and 37.0 dB at tt (scratch runs of the psrr bench, extracted core), and 36.8 to 43.3 dB
over the corners with both loads in the CI run of commit bf5e44b.

Transient op after the slower start-up
--------------------------------------

With the limited pull-down the core needs 40 to 90 us to start, and Vref then settles
with Rout and the filter. The transient op of 100 us no longer ended in the working state:
the psrr bench's 20 us hold refused every corner but one (Vref moved by 0.1 to 3.3 %). The
configuration's transient op now runs for 300 us (``optran 1 0 0 0.5u 300u 10u``).

Loop cross-check by a current step
----------------------------------

The loopstep bench closes the loop through a 0 V source from amp_out to gp, steps 1 nA
into gp with 100 ns edges, up at 20 us and down at 120 us, and reads the current in that
source, the amplifier's output current. For a current injected at gp that current is
exactly T/(1+T), so its overshoot is the closed loop's. gp, va, vb and vb - va carry zeros
of their own and overshot less in a scratch run at tt with 5 pF (4.1 to 3.1 % against
4.55 %). The step moves Vref by 0.14 to 0.22 %, and steps of 0.5, 1 and 2 nA give the same
overshoot within 0.1 points. The bench also prints the margin of a two-pole loop with that
overshoot where the overshoot is above 0.1 %.

On the code of commit 7a00e49 (Cc of 5.4 pF) the overshoot matched the step of T/(1+T)
computed from the loop bench's own curve within 0.1 points at tt with 5 pF (4.54 %),
slow_cold with 0.1 pF (9.20 against 9.10 %) and fast_hot at -20 C and 1.14 V (12.86 and
13.23 against 12.90 and 13.27 %), and read 9.51 against 8.44 % at slow_cold with 5 pF. At
fast_hot at 105 C neither rang (under 0.001 %). The two-pole margin read 0.3 to 2.5 degrees
above the Tian margin (for example 65.2 against 62.7 degrees at tt with 5 pF), because the
loop falls at about 20 dB per decade through unity gain and its extra phase comes from
poles well above it, which peak less than a second pole at the same margin would. The
step is therefore a check of the loop bench's curve, not a second margin against the 55
degree limit. The loop bench at tt with 0.1 pF failed in that run on the long-step transient
op that the decks then used, which they no longer do.

Output benches after the filter
-------------------------------

The first cut of the sampled bench clocked its load for 60 us and compared the mean of the
last ten periods with the ten before. With the 4 pF filter on vtop the output settles with
about 12 us per time constant under 5 pF, and at tt with 100 fF the two windows still
differed by 0.14 %, so the bench refused to print (signoff sim of the sampled bench at tt).
It now clocks for 140 periods and reads 150 to 160 us, where the windows agree within
0.0001 %, and gives -12.26 % as before the filter. The drive bench read its DC loads 40 to
50 us after each step, which left about 3 % of the step unsettled and gave 1.325 MOhm at tt;
each load now holds for 100 us and the bench gives 1.360 MOhm (signoff sim of the drive
bench at tt).

Power-ups that stopped in mismatch samples
------------------------------------------

After the start-up change, the CI run of commit e9d73b7 lost 7 of the 30 mismatch samples of
the drift bench and 1 of the offset bench: the power-up from 0 V stopped with "timestep too
small" 56 to 62 us after start, just after the 50 us ramp, with the trouble in one npn13G2
of the array, while the limited pull was bringing the core up. The same point ran through
in a scratch run with the en edge delayed by 10 us, with 0.1 us steps, with a 10 us ramp,
and even unchanged in a fresh ngspice session, so the failure is numerical and depends on the
run's history. Giving the extracted devices their self-heating back did not help (8 of 30
samples stopped). The drift, tap and offset benches now run a power-up deck that stopped
again on 0.1 us steps, and then on 0.2 us steps, before they give up
(kokarev/common.py, run_powerup), and the log of every attempt stays in the run's folder.


The notes from here on belong to the drawn resistors.

Drawn resistors
---------------

Rb, Rsa and Rsb are drawn as one stack of 104 rppd bars, each w=0.5u l=100.68u and lying
along x (layout/kokarev_resistors.tcl). From the bottom come two dummy bars on vss, the 100
units and two more dummies. The units are mirrored about the middle of the stack, Rsa and
Rsb alternate in ABBA groups, and the eight units of Rb lie every 12 or 13 bars, so the
three resistors share one centroid. The bars are 0.18 um apart (the GatPoly space), and
every string is joined in series on Metal1 and Metal2 in channels at both ends of the
bars. The cell is 106.07 x 74.59 um.

Magic writes the bars without EXTBlock (111/0), while its GDS input makes an rppd only
under EXTBlock and the kit's rule Rppd.d asks for it 0.18 um beyond the bars' poly. The
script therefore adds one EXTBlock box over the bars to the GDS that Magic has written,
with KLayout's Python module ($PYTHON_EXE).

The schematic lists the same units. Each unit carries two heads (140 Ohm), so one device of
the same total length would read 0.24 % low for Rb, and a schematic run also gets the same
mismatch draws as the extraction. The counts 8 and 46 give Rs/Rb = 5.7500 against 5.7511
with one device each, and l=100.68u splits that residual between the two values. In the
table, the resistances come from the block bench (extracted, at the working voltages) and
from a scratch run of the former devices, and the other figures from signoff sim at tt
with the former schematic and with the extracted resistors.

==========================================  ==================  ==============
Figure at tt                                One w=1u device     Drawn units
==========================================  ==================  ==============
Rb (kOhm)                                   410.11              410.13
Rs (MOhm)                                   2.3586              2.3583
Rs/Rb                                       5.7511              5.7500
Trimmed Vref (mV), code                     597.72, 7           597.74, 7
Supply current (uA)                         2.7249              2.7250
Settling, worst of four (us)                86.26               87.31
Drift (ppm/C)                               8.57                7.20
Offset sigma, 30 samples (mV)               0.751               0.749
Drift of 30 samples, worst (ppm/C)          49.33               48.13
Drift of 30 samples, sigma (ppm/C)          12.12               12.36
Noise at 1 kHz (uV/rtHz)                    1.3441              1.2283
==========================================  ==================  ==============

The block bench (benches/block_resistors.sp) drives the extracted resistors alone at the
working voltages and gives Rs/Rb = 5.7500 and Rsa/Rsb within 2e-9 % of one at tt,
slow_cold and fast_hot. In 30 mismatch seeds of the same deck (scratch runs, tt) Rsa/Rsb had a sigma of
0.048 %, Rb 0.11 % and Rs/Rb 0.12 %. Between the two drift runs of 30 samples the drift of
each sample moved by 2.9 ppm/C sigma (worst sample 17 in both), which suggests a share of
the drawn units near 2.7 ppm/C sigma against 12.4 ppm/C in all. Samples above the stretch
row's 40 ppm/C went from 3 to 4. Both runs retried 7 samples on finer steps.

Unit bars in the mismatch runs
------------------------------

With the drawn resistors every bench simulates 120 rppd devices (the 104 bars and the trim
string's 16), each with its own mismatch draw. No run stalled: the 30 samples of the offset
bench and of the drift bench at tt all finished, in about 6 s and 80 s a sample.

Scratch runs on the present circuit at tt show where the stall came from. A Newton
operating point from the cell's guess failed with one device per resistor as well as with
the 100 units, with and without mismatch: dynamic gmin, true gmin and source stepping all
failed, and ngspice's default transient op of 10 us that followed left the core dead, with
Vref at 1.4 to 1.7 mV. The first benches solved such a Newton point for every code and
sample, so the fall-back that the first note saw in every sample belongs to the Newton
solve and not to the number of bars. The bars' thermal nodes take no part: r3_cmc ties each
one to ambient through 0.7 mW/K, and with sw_et=0 it stays at 0 K. The fix that stands
is the operating-point method. The offset and drift benches read a power-up from 0 V with
uic and solve no operating point, and the plain decks take theirs from the 300 us transient
op (see "False operating points" and "Transient op stalled in a mismatch sample"). A
power-up of offset sample 1 took 3.8 s with the 100 units against 3.3 s with one device
each (scratch runs).

Noise figure and the transient op's last step
---------------------------------------------

The noise bench at tt read 1.3441 uV/rtHz with one device per resistor, 1.2283 with the
extracted units and 1.3433 with the units as schematic. The extraction adds 1.5 pF of wire
capacitance in all, at most 21 fF on a net other than vss, which cannot move the noise at
1 kHz by 9 %. The per-device summary shows the change in the transfer of MPb's noise (0.84
against 0.72 uV/rtHz), and the spectrum fell by the same share at 100 Hz, 1 kHz and 10 kHz. Scratch
copies of both decks with the transient op ending on 5 us steps gave 1.2746 and 1.3524
uV/rtHz, and on 50 us steps 1.3524 and 1.3520. The bench's figure therefore moves by
several percent with the last step of the transient op, the bias of "Small-signal figures
after the transient op", and the resistors leave the noise unchanged. The bars' flicker
noise is 0.008 uV/rtHz at 1 kHz (0.005 with one w=1u device each) and their heads' 0.017.

Estimated wire loads refused in the macro's comparison
------------------------------------------------------

The first macro run put the whole reference (cells/kokarev.spice) against the drawn macro,
and signoff's LVS refused the schematic because kokarev_open carried the seven estimated
wire loads as cparasitic elements, which cannot be drawn. The loads now sit in a cell of
their own, kokarev_wires (cells/kokarev_wires.spice), which signoff/kokarev.toml and
signoff/kokarev_core.toml include for their benches. The macro's configuration gives the
same cell with no elements (cells/kokarev_wires_drawn.spice), since its extraction carries
the real wiring.

Macro extraction needs its own netlist
--------------------------------------

The macro's configuration simulates the extraction with selft=0 on each npn13G2, as the
core's does, through its `extracted` key. `signoff extract` refused to extract while that
file did not yet exist, so the key takes the file from a variable that `make
extract-macro` sets empty while it extracts, before scripts/cool_extraction.py writes the
copy.

Wiring between the blocks
-------------------------

Until the macro was drawn, the wiring between the blocks was seven estimated loads of 20
to 40 fF. `make wires` extracts the macro and the five blocks alone and puts the
difference on each net beside the estimate (scripts/wire_loads.py). On the macro of commit
1e4dfcf it read:

=====  ===============  ===================  ====================  ========
Net    Macro (fF)       Inside blocks (fF)   Between blocks (fF)   Estimate
=====  ===============  ===================  ====================  ========
gp     216.2            165.1                51.0                  30
va     502.0            493.5                8.4                   30
vb     96.5             65.9                 30.6                  30
vbn    109.6            71.2                 38.4                  20
vq2    444.9            422.8                22.1                  30
vref   20.3             8.0                  12.3                  20
vtop   79.9             46.3                 33.6                  40
=====  ===============  ===================  ====================  ========

The routes over the vss plane of the channel make gp, vb and vbn heavier than estimated.
The loads of cells/kokarev_wires.spice now cover the drawn wiring (gp 60 fF, vb 35 fF, vbn
40 fF), so the benches of the whole reference see at least the real load. Against the 8.4
pF of Cc on gp and the diode impedance on vbn the change is far below anything a row can
show.

Phase margin after the narrow resistors
---------------------------------------

In the CI run of commit 2e2b237, with every block extracted, the loop bench read 75.3 to
81.4 degrees at the three corners and 72.5 to 74.5 degrees at the cold rows, against 68.5
to 77.1 and 65.0 to 65.5 degrees in the CI run of commit bf5e44b with w=1u resistors. The
kit's rppd carries an area and a perimeter capacitance (ca and cp of its card), so Rsa and
Rsb at w=1u put about 1.3 pF each on va and vb, and the units at w=0.5u about 0.4 pF, spread
along the string. The poles at va and vb move up with it, and the loop gains phase. The
resistors' share of the schematic's own capacitance is the whole of this: the same deck
with every block as schematic reads 78.6 degrees at tt with 5 pF (scratch run).

Crossings with every block drawn
--------------------------------

``make crossings`` was run again at commit 039696c, whose cells and layouts are those of the
CI run of 2e2b237 (every block extracted, one run without
mismatch at each corner, outside CI), with the corners of the section "Crossings". Every row
was met, so no case was added. Settling is the worst of -20 and 105 C with 0.1 and 5 pF, and
the phase margin the lowest of the loop bench's points at that corner.

===========================  =========  ============  =================  =================
Figure                       slow_cold  fast_hot_low  ss, fast passives  ff, slow passives
===========================  =========  ============  =================  =================
Trimmed Vref at 27 C (mV)    600.91     600.20        600.78             601.68
Drift (ppm/C)                17.0       29.2          15.9               21.0
PSRR at 100 Hz (dB)          57.2       47.0          58.1               48.6
Lowest PSRR, 1 Hz to 1 MHz   37.3       35.1          36.4               35.9
Phase margin, lowest (deg)   75.3       72.5          73.2               74.6
Settling, worst (us)         108.7      72.3          87.0               84.8
Line step (%)                0.113      0.153         0.116              0.140
Power-down current (nA)      0.38       53.6          0.38               66.3
Smallest trim step (%)       0.791      0.794         0.796              0.787
===========================  =========  ============  =================  =================

Supervisor, ready and current output
------------------------------------

These notes belong to the work that added the supply supervisor, ready and the current
output. Their figures come from ``signoff sim`` runs of this session on the schematics of
the new blocks, with the other blocks extracted or as schematics as each note says.

**One-unit copies set the trip by their mismatch.** The first supervisor compared one-unit
npn13G2 copies of Qa and Qb through a PMOS mirror. At the corners its trip sat at 0.976 to
0.995 V, but a 30-sample mismatch run of the block put it anywhere from 0.82 to 1.19 V,
because the kit draws a 10 % area error on every instance and the copies' error reaches the
trip almost undivided. The copies are gone: equal resistors Ra and Rb feed Qa and Qb, an
NMOS pair compares the two drops, and Qa has six units. The trip sigma fell to 14 to 17 mV.
A wider pair alone (16 to 64 um2) took it only from 24.6 to 17.5 mV; doubling Ra and Rb, and
so the drop that the pair reads, took it to 16 mV, which left Qa's own area error as the
largest share.

**A comparator output that floats draws shoot-through.** With en low the comparator's
output sat at 0.97 V between two leakages, and the inverter on it drew 0.4 uA at ff and
105 C. A PMOS pulls it to vdd while en is low.

**Off thin-oxide NMOS leak nA when hot.** At ff, 1.32 V and 105 C an off lv NMOS of
w=0.5u l=1u leaks 13 nA, one of w=0.15u l=10u 2.7 nA, and two in series half of that; an lv
NMOS gate at vdd draws several nA per um2. The first supervisor drew 78 nA with en low and
the first current output 21 nA. The supervisor now keeps three nodes high while off, with
NMOS 50 um long below them and a long footer under the comparator (12.4 nA); the current
output uses thick-oxide switches and logic (3.0 nA). A small NMOS added to hold a node low
while off once opened a path round the footer and cost 3.7 nA until it was taken out.

**The comparator's low level is its tail.** The NMOS pair's output swings down only to the
pair's common source, about 0.45 V, which the logic read as neither level. A PMOS second
stage, with a copy of the tail as its load, gives a full-swing output.

**An npn13G2 cannot feed an NMOS diode.** The comparator's first bias was an npn13G2 copy
whose collector drove an NMOS diode; both sink current, so the bias sat at 5 mV and the tail
carried nothing. A PMOS turn-around now carries the copy's current into the NMOS diode.

**Slow decisions leave ready high in deep dips.** The supervisor's comparator runs on tens
of nA and takes microseconds to decide. On a dip to 0.65 V ready stayed high while Vref was
12.3 % low (tt, -20 C, 1.32 V, 0.1 pF, extracted core). A droop detector now trips the
supervisor within a microsecond of a drop of about 5.3 n Vt, and the same run gives 0.57 %
at most. The line-step row's 100 mV dip does not fire it (0.11 to 0.14 % at the corners).

**A timer that leaks stops.** The first timer was discharged by a copy of the core current
of about 7 nA, and its reset NMOS of w=0.5u l=1u leaked as much at ff and 105 C, so ready
never rose there. The reset device is long and narrow, and the timer's node is filled by a
PMOS while run is low.

**The current output (helper's first cut).** The isink mirror's compliance was 1.4 % with
lv NMOS of 8 to 16 um length, whose output resistance is low; long cascodes, mirror units in
moderate inversion and a cascode bias matched to the diode bring it to at most 0.73 %. A
single off switch on the mirror input leaked a few nA when hot and tilted isink by
160 ppm/C; the switch is now thick-oxide. The compensation capacitor's right-half-plane
zero left 47 degrees at ff, -20 C; a series rhigh of 0.86 MOhm moves it into the left half
plane. Under the transient operating point a second solve in one deck returned a false
state, so each block bench runs one transient a state.

**Magic writes rhigh without nSD.** LVS then read the rhigh bars as rppd. The layout scripts
copy each rhigh cell's pSD onto nSD after writing the GDS (scripts/rhigh_nsd.py).

**Time steps stall in the schematic's diode ring.** Several runs of the schematic array
stopped with "timestep too small" in a ring dummy of the npn13G2 array at a restart (a
start-up at tt, -20 C, 0.1 pF, the ramp at fast_hot). The same runs on the extracted core,
as CI simulates, finished. The cause was not found.

**Extracted new blocks slow every bench of the whole reference.** With the supervisor's and
the current output's extractions in place, one start-up at tt, -20 C ran 10.8 minutes
instead of 2.3; their parasitic capacitors alone cost the supervisor's part (2.3 against 5.7
minutes with and without them), and grounding their coupling capacitors still left 6.8
minutes. CI could not afford it, so the whole reference's benches take these two blocks'
schematics, and signoff/kokarev_blocks.toml holds their extractions to the trip window and
the current output's main figures with block benches. The macro's LVS holds both drawings to
the same schematics.

**Two new benches printed Vref's figures for any core.** The dip-depth command and the rail
deck first printed overshoot and ready error without checking that the core had come back,
so a core left off after a dip could have passed. Both now check the Rb drop (above 50 mV)
and Vref against the code's value at the end of each window, and print no Vref figure
otherwise; the supervisor's own trip and release figures do not depend on the core.

Supervisor fixes after the first CI run
---------------------------------------

These notes belong to the work after the CI run of commit c181b03, which was not green.
Their figures come from ``signoff sim`` runs of this session (schematic of the supervisor and
the current output, the other blocks extracted) unless a note names another run.

**The loop deck's second copy kept the old ports.** When the top cell gained ien, ready,
isink and isource, the loop deck's second instance, which takes the current injection of
the Tian probe, was not updated, so every phase-margin run of the CI run stopped with "Too
few parameters". The second copy now has its own pins; the deck gives 74.2 degrees at tt,
-20 C, 1.14 V and 0.1 pF.

**ready rose with Vref at zero on a tied start-up.** In the CI run the tied bench's ready
error was 99.6 % at slow_cold and 105 C (11 of 12 runs outside 1 %): ready rose 6 us after
the rail started to ramp. The comparator's output floated low on a rail too low for it to
decide, the second stage read that as a good rail, and run rose from a rail of about 0.6 V,
before the timer's capacitor had been filled, so the timer read as run out. A slow ramp
from 0 V showed the same early release, at 0.73 to 0.80 V at -20 C. The supervisor now
reads a rail without bias or without headroom for its comparator as a low rail
(architecture changes): the pair's output sits on Qa's side, a fixed pull-up holds bad high
where no bias flows, and the pull-down of bad waits for h, which rises only with headroom.
Two further attempts on the way failed and are recorded here. A pull-up fed from the bias
alone let good rise at -20 C while the bias came up and the comparator could not yet decide
(release at 0.73 V), and a capacitor on the turn-around's gate did not change that. With
the fix, run first rises at 1.04 to 1.06 V on a 1 ms ramp from 0 V at the three corners,
-20 and 105 C (block bench, schematic).

**A fast ramp outran the fixed pull-up.** With the fix above, the tied start-up at
slow_cold and -20 C still raised ready 5 us after the ramp began: bad, pulled up by at most
tens of nA, lagged a rail rising at 0.11 V/us, and the timer's capacitor started from 0 V,
which reads as a timer that has run. Both now have a capacitor to vdd (0.1 pF on bad, the
timer's 1.9 pF moved from vss to vdd), so both ride up with the rail. The same run now
gives ready 221 us after the ramp began, with no Vref error while ready is high.

**ready came 1 us too late at slow_cold and 105 C.** The redesigned supervisor takes about
27 us after en to release run at slow_cold and 105 C, where its bias comes up slowly, and
ready then rose 251.0 us after en against the 250 us of ready_time. The timer's copy is 12 %
wider (w=0.27u for 0.24u): ready rises 135 to 231 us after en at the three corners, -20 and
105 C, and still after Vref has settled within 1 % (settling at most 144 us, Vref error while
ready is high at most 0.011 %, start-up bench).

**Drops through a shared channel shorted two nets.** In the first redraw of the supervisor
a drop of the PMOS row above to h crossed a drop of the NMOS row below to run in the upper
channel, and LVS found h and run joined; the droop NMOS's drop to the new gfoot track did
the same with bad. The channel's track order now gives gfoot the lowest track, reached only from below,
and bad and h the highest, reached from above over the droop NMOS, and the inverter's PMOS
sit past a gap that clears the droop NMOS's columns.

**run chattered at the trip.** With the new second stage driving the logic directly, run
toggled three times within 10 us as the rail fell through the trip at fast_hot and 105 C:
bad moved slowly near the trip, and the Miller charge of the logic's gates, switched as run
changed, pushed it back. Two inverters now buffer bad into good and lowrail.

**A slow second stage put the trip late on a falling rail.** With one tail copy and a
narrow second stage, the trip on a 2 V/ms ramp came 25 to 40 mV below the trip on a slow
ramp (0.910 V at tt, 105 C). Four tail copies and a second-stage PMOS of W/L 6.7 bring it
to 0.955 to 0.975 V on a 2 V/ms ramp of the supervisor alone.

**A droop device leaked 190 nA with en low.** The first placement of the droop detector's
NMOS on h, with its source on vss, conducted at ff and 105 C with en low, where h sits high
and the detector's output floats at 0.13 V; the supervisor alone drew 214 nA and the whole
reference 286 nA at fast_hot with en low. Its source now sits on the footer of the
second stage, which is off with en low, and the supervisor alone draws 19 nA there.

**The droop detector must act on the second stage directly.** Placed on h alone, which
hands bad to the fixed pull-up, it let ready stay high until the rail reached about 0.7 V
on a 1 us edge (1.2 % Vref error on the dip-depth bench at tt and 105 C). h low now also
turns on a PMOS that lifts bad at once (0.61 % on the same bench).

**Time steps stall when the extracted core stops or restarts.** In the CI run of commit
c181b03 the start-up at fast_hot, 105 C, 0.1 pF and dip-depth runs at fast_hot stopped with
"timestep too small" in an npn13G2 of the extracted core's Q2 array, at the edges of run.
Later runs of this session showed the same at -20 C in the tied, dip-depth and rail
benches, at run's rising edge after the core had decayed to 0 V (one bias node swung to -64
mV on that edge) and at its falling edge. A 1 TOhm shunt on every node or ngspice's default
gmin of 1e-12 each let some of these finish and stalled others, and with both, 3 of 42 runs
of the start-up, tied, dip-depth and rail benches still stalled. A tighter truncation-error
bound (trtol 1 for 7) on top of both let every one of the 54 runs finish (start-up, tied,
dip, dip-depth and rail at the three corners, -20 and 105 C, both loads), as did the 60
mismatch runs of the supervisor's block. Several other single changes (a smaller step,
chgtol, vntol, abstol, the trapezoidal method) also let the one failing tied run finish, so
the stall depends on where the steps fall; which edge of the extracted array makes ngspice
give up is still not known.

**The held power-up ended before Vref settled.** The drift, offset and tap benches read Vref
over the last 20 us of a 200 us power-up from 0 V and refuse a point that moves by more than
0.05 % there. With the supervisor, the core starts only once the 50 us ramp passes the
release, about 45 us in, and in the CI run of commit 06955fb every offset sample still moved
by 0.04 to 0.08 % in that window; sample 20 moved 0.076 % and gave no figure, which failed
offset_sigma. The power-up now lasts 300 us and Vref is read from 280 us; a mismatch run of
the offset bench then gave a figure for all 30 samples (sigma 0.755 mV, signoff sim of this
session).

Gate current of the tap-select tree
-----------------------------------

**Rejection at fast_hot was 36 dB at 100 Hz with the pins at the rail's level.** The psrr
bench drove the trim pins and en from quiet sources, so only one switch gate of the tree
followed the rail at code 7. Each on switch of the tree has its gate at the rail, from a high
pin or a low bit's inverter, and at ff and 105 C a w=1u l=0.5u lv NMOS with its channel at
0.6 V draws 0.1 nA of gate current, 0.72 nA more for each volt on its gate. The 15 on
switches' current flows down the 1.27 MOhm string below the taps, so Vref followed the rail
by about 11 mV/V more than the core alone did, and the same DC current lifted the taps at
fast_hot by 1.7 mV. The psrr_tied bench ties each trim pin and en through its driver's
1 kOhm to the supply node or to ground, at codes 0 and 15 and at the corner's own code; on
the old tree it gave 36.1 to 36.4 dB at fast_hot and 28.0 to 28.5 dB over the band with
0.1 pF (signoff sim of this session, blocks extracted, supervisor and current output as
schematics).

Fix: the switches are w=0.3u l=0.25u, whose gate current moves 8 times less with the gate
(0.09 nA/V, DC sweep of the device at ff and 105 C). Their on resistance is 156 kOhm at ss,
-20 C and 1.14 V with the channel at 0.62 V (20 kOhm before), and it adds only to the output
resistance. psrr_tied now gives 47.4 to 47.9 dB at fast_hot, 52.1 to 53.0 dB at tt and 56.5
to 57.7 dB at slow_cold at 100 Hz, and at least 33.3 dB over the band (fast_hot, 0.1 pF);
the psrr bench with quiet pins gives 51.6 dB at fast_hot (49.4 dB before), and the DC output
resistance at code 7 is 1.26 to 1.79 MOhm over the corners (1.23 to 1.51 MOhm before; drive
bench). All from signoff sim runs of this session on the redrawn trim ladder. The drawn
switches needed a wider Metal1 pad under each Via1 of the kit's generator, whose own pad is
below the Metal1 area at w=0.3u.

The fix costs drift at fast_hot. The old tree's gate current, which grew with temperature,
held up the hot end of the fast_hot curve; without it the curve falls from 600.57 mV at
-7.5 C to 598.64 mV at 105 C, and the box drift there is 25.7 ppm/C, the largest of the
three corners (tt 9.6, slow_cold 16.9; drift bench in the CI run of commit 87f0b26). Before
the change slow_cold was the worst corner at 17.0 ppm/C, and the model bench gave 13.4 ppm/C
at fast_hot (CI run of commit 2e2b237). The specification's 60 ppm/C holds; the datasheet's
drift rows and model table come from the run of commit 87f0b26.

**A drift sample stalled at every step size.** In the CI run of commit c01cc35, the held
power-ups of mismatch sample 22 in the drift bench stopped with "timestep too small" in an
npn13G2 of the core just after it started (at -7.5 and 55 C), again with 0.1 us steps, and
the run with 0.2 us steps had not finished when the bench's 30 minutes ran out, so
drift_every_sample got no figure from it. The 0.2 us run stalled again when repeated by
hand. The power-ups that stop now run again with the options that let the transient decks'
stalls finish (gmin 1e-12, a 1 TOhm shunt, trtol 1), first at the same 0.5 us steps and then
at 0.1 us; sample 22's deck ran through with them at 0.5 us (run by hand on that CI run's
netlists). The first attempt of every power-up is unchanged.

**The extracted macro's trim sequence stalled in its transient op.** After the tree's
switches were made smaller, ``signoff run signoff/kokarev_macro.toml`` (run outside CI)
gave no trimmed Vref: the transient op of the trim sequence stopped with "timestep too
small" in an npn13G2 of the macro. The op alone, repeated by hand on that run's netlist, ran
through with the stall options (gmin 1e-12, a 1 TOhm shunt, trtol 1), so the trim sequence
now runs again with them when it stalls. In the next ``signoff run signoff/kokarev_macro.toml``
(outside CI, commit d5525db) the sequence stalled again and ran through with them: 597.58 mV
at code 7, SIGNOFF PASS.

**The disabled current passes the powerdown row's 100 nA at code 0.** The powerdown rows run
code 7 with the trim pins from quiet sources. Runs of the powerdown bench at codes 0, 7 and 15
at fast_hot (signoff sim of 2026-12-27, blocks extracted, supervisor and current output as
schematics) gave 134.2, 89.7 and 76.2 nA on the vdd pin with en low, and a scratch copy of
their decks read up to 17.6 nA more from the high pins' drivers. With en low every bit's
inverter and the gates of the tree's on switches stay on the rail, and the current grows
with the number of low bits; which devices of the inverters carry it was not separated.
Not mended yet: it stands in signoff/pending (powerdown_codes).

CI time
-------

**The landing CI of commit d5525db ran out of its two hours.** In the CI run of commit
c01cc35 the spec check of signoff/kokarev.toml alone took 149 minutes on 8 cores, about 1,120
core-minutes of ngspice: the 33 runs of the drift bench 378 (eleven held power-ups and the
tap power-up a run), the sampled bench 116, the loop bench 103, the model bench 71 (24
minutes a run), and the psrr_tied, dip-depth, drive and dip benches 48 to 58 each. The
faults then took 38 minutes, the model fault's three model runs on its two cores the
longest. The landing CI stopped inside the spec check.

Nearly all of a run is matrix work on the extracted core's 441 npn13G2, each a VBIC with its
internal nodes: a held power-up solves 6,300 equations, the loop deck's two copies 12,600,
and ngspice's Sparse 1.3 spent 18.5 of a power-up's 25.8 seconds loading the matrix and much
of the rest factoring it. Fixes:

- The three configurations of the whole reference take ngspice's KLU solver. At tt one loop
  deck ran 2.0 minutes instead of 5.9 (the two run side by side), a held power-up 26.6
  seconds instead of 33.4, and a ``signoff sim`` of every bench at tt (no mismatch samples,
  6 runs at once) took 22.5 minutes. Its figures matched the CI run of commit c01cc35 at
  tt: the same to the printed digits in the transient benches, 0.08 mV on the trimmed Vref,
  0.03 dB on the rejection, and up to 1.0 degree on the phase margins, which come from the
  transient op's last step (above).
- With KLU the loop deck's transient op, on its two copies of the reference, stopped at its
  first point ("timestep too small") at slow_cold with 0.1 pF and at fast_hot, -20 C, 1.14 V
  with 0.1 pF in the CI run of commit cb4c6cf, so those margins had no figure; every other
  deck ran through with KLU at every corner and load in that run. A deck of one copy with two
  ac analyses about the same transient op (the first with the voltage injection, the second
  with the current injection, the first plot read by the name in $curplot) ran both points
  through with KLU (75.57 and 72.62 degrees) and read tt within a degree of before, and the
  spec check of the CI run of commit 0db4321 passed with it (62 of 62 items, 63 minutes). In
  the same run its transient op stopped on the planted fault cc_on_vb at slow_cold with 5 pF,
  so the fault's run of phase_margin had an error and signoff did not count the fault as
  caught. The loop deck is back to its two copies and takes Sparse 1.3, as in every CI run
  before this change, where the spec check and the fault both ran through.
- ngspice runs no .noise with KLU ("not (yet) supported"), so the model's noise deck takes
  Sparse 1.3 as the noise bench does; the first run at tt without it gave no model figure.
- With KLU the trim sequence's transient op stopped at its first point at tt ("timestep too
  small" in an npn13G2), where Sparse ran through, and at fast_hot the sequence took 98,996
  Newton iterations against Sparse's 9,640 on the same deck (823 against 292 seconds, the CI
  run's deck of commit cb4c6cf run again by hand). The trim sequence keeps Sparse 1.3, and a
  stall runs again with the stall options as before.
- Held power-ups take steps of up to 2 us: the tap power-up of sample 1 (tt) took 17.3
  seconds instead of 25.8 with KLU, with the same held Vref and taps within 1 uV (with 5 us
  steps the amplifier's input difference moved by 0.2 uV). In the first CI run with KLU
  (commit cb4c6cf) some of these power-ups stopped with "timestep too small" as the core
  started, about 60 us in: one or two of the eleven drift points in 3 of the first 6
  samples, and one at slow_cold. The whole curve then ran again with the stall options,
  doubling the run, and those options lower Vref by about 0.1 mV (sample 2: 0.599568 against
  0.599635 V at -20 C), so a curve mixing the two would tilt. A point that stops now runs
  again on its own at 0.5 us, then 0.2 us steps, without the options; sample 2's stopped
  point (17.5 C) ran through at 0.5, 0.2 and 1 us steps alike (0.600105 V each). Only if a
  point still stops does the whole curve take the stall options.
- The drive deck takes steps of up to 0.2 us and the sampled deck up to 0.1 us, in place of
  50 ns; each edge is a breakpoint. At tt the drive figures moved by at most 0.005 us and the
  sampled shift by 0.002 %.
- ``make check`` starts the blocks', the core's and the macro's configurations in the
  background (``-j 2`` each) and runs the whole reference's with ``-j 12``. signoff gives each
  of the four faults an equal share of the cores, two of eight before, so the model fault ran
  its three model runs in two rounds (38 minutes for the faults in the CI run of commit
  c01cc35); with twelve each fault gets three. More runs than cores also keep every core
  busy while the last long runs of the spec check finish.
- signoff starts the runs in the order of the rows, and the sampled bench's six runs of 7
  minutes, whose rows stood near the end of signoff/kokarev.toml, started about 60 minutes
  into the spec check of commit cb4c6cf and ran while most cores had nothing left. Their rows
  and the drive bench's now stand first among the project's own rows.

In the CI run of commit 0db4321 (``.ci/run`` on a clean clone with an empty HOME) the whole
run took 84 minutes on 8 cores: the spec check 63 minutes, the faults 19 (the model fault's
three runs at once, 15 to 18 minutes each), and the other three configurations passed beside
them. It failed only on the cc_on_vb fault (above). With the loop deck back on Sparse, the CI
run of commit 7345459 passed in 86 minutes: every configuration SIGNOFF PASS, the spec check
67 minutes, the faults 18 (cc_on_vb caught with 6 values from 24.5 to 45.3 degrees), the rule
check and the tests. The CI run of commit 87f0b26, whose decks are the same, passed in 43
minutes (spec check 33, faults 9) on a later day; the cause of the difference was not looked
into.

Tried and dropped: carrying each drift point's end state into the next temperature with
.ic lines (ngspice's ``wrnodev``). The extracted devices' internal nodes cannot take an
.ic, so with uic they started at 0 V and the point took 42 seconds (3,335 iterations), more
than a power-up; without uic the operating point with every outer node held failed, and the
transient op that followed ended in NaN.
