Design review
=============

The plan was reviewed before design by reviewers who had only the specification and the
plan, and the changes to it in the architecture changes document were reviewed the same way
by a reviewer who had only the specification, the plan and that document. Further cases
came from a second reading of the plan. This table keeps each finding, what was done, and
the test or run that covers it. Severity is as the finding gave it. Figures are from the
CI run `signoff run signoff/kokarev.toml` of 2026-12-25 on the schematic, unless a cell
names a block bench or a scratch run.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Item
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R1
     - Core ratios of 3.2 and 0.534 null a Vbe slope of 1.65 mV/K, but the kit's npn13G2
       falls by 1.48 mV/K with PTAT current, so Vref rises by about 240 ppm/C.
     - Serious
     - Ratios set from the array's own Vbe1 and dVbe sweep (array bench), then from the
       drift bench on transistors. With nine devices a site the sweep gives Vbe1 642 and
       431 mV and dVbe 70.4 and 107.7 mV at -20 and 105 C (tt).
     - array bench; drift row at every corner
   * - R2
     - Cc from gp to vb closes a positive loop around the amplifier's + input.
     - Serious
     - Cc runs from gp to vdd in kokarev_core (architecture changes), never to vb. The plan's
       Miller capacitor from gp to va was dropped after the supply-dip finding F4.
     - phase_margin row; planted fault cc_on_vb must fail it
   * - R3
     - No net between cells carried every loop, so the loop could not be broken.
     - Serious
     - kokarev_open keeps amp_out and gp apart, and the loop bench puts a Tian probe there.
     - loop bench; the loopstep bench steps 1 nA into gp at each corner and its overshoot
       matches the step of T/(1+T) from the loop bench's curve (design notes, item G5)
   * - R4
     - A core stuck in a false state settles and draws current like a live one.
     - Serious
     - Every operating-point and transient bench checks the Rb drop (above 50 mV) and
       Vref (within 5 % of the code's value) before it prints, and a dead core prints no
       figure.
     - planted fault pulldown_open must fail the settling row; tests of the state check
   * - R5
     - The drift row was judged on the schematic only, against a row that names the
       extracted core.
     - Serious
     - The core is not drawn yet. The extracted condition stands in signoff/pending.
     - signoff report, which names each row's netlist
   * - R6
     - The mirror budgets contradicted each other, and weak-inversion mirrors would push
       gp above the amplifier's swing.
     - Serious
     - Mirrors w=4u l=20u in moderate inversion, PSRR budgeted as loop gain less gm_p Rout.
     - psrr row at every corner, which also prints gp
   * - R7
     - The offset gain is about 3.8, not 3.73.
     - Minor
     - The model solves the core's equations with the ratios, Vbe and offset from its block
       benches, and its gain follows from them: 4.25 at tt, 4.25 at slow_cold and 4.29 at
       fast_hot (model bench, CI run of commit abc66b5), against 3.49 to first order.
     - model_agreement row; tests/test_model.py (a known offset, a sign flip, a factor of 2)
   * - R8
     - Leakage onto gp acts as offset when hot.
     - Minor
     - Stacked long devices for the hold pull-up and the start-up pull-down. The pull-down
       leaks 0.39 nA at tt and 105 C, above the 0.3 nA budget at fast_hot. The gate leakage
       of the PMOS mirrors and bias copies also feeds gp, 0.50 nA at tt and 30 C, which the
       amplifier must sink at about 0.14 mV of input (scratch run, extracted core). The
       model's offset bench draws the same current from amp_out.
     - drift row at fast_hot; model_agreement row
   * - R9
     - Corner shift and mismatch together can exceed the ±6 % trim range.
     - Minor
     - No binding row combines them. The mismatch run of the drift bench reports each
       sample's code.
     - drift_mismatch row (stretch)
   * - R10
     - The noise budget left out resistors, diodes and mirrors.
     - Minor
     - The budget carries them. The transistor figure was 1.55 uV/rtHz at 1 kHz on the first
       cut (tt, schematic) and is 1.33 to 1.38 uV/rtHz over the corners in the CI run of
       2026-12-25 (extracted core), so the stretch row is not met.
     - noise_1khz row (stretch)
   * - R11
     - A very good model agreement would be read as a unit slip.
     - Minor
     - The model bench lists agreement_mv in as_printed. At slow_cold it printed 0.022 mV,
       under 1/32 of the limit (signoff sim of the model bench).
     - model_agreement row
   * - R12
     - Q2 runs below the npn13G2 card's stated valid range of Vbe.
     - Minor
     - Stated in the datasheet. Q1 also runs below 0.65 V when hot (0.43 V at 105 C, tt,
       model bench in the CI run of commit abc66b5). Both
       stay within the card's Gummel data.
     - array bench, which prints Vbe1 and dVbe; the model bench's array points

Second reading of the plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Item
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - C1
     - With one npn13G2 a site, Q1's 10 % area error tilts Vref by about 51 ppm/C per
       sigma after trim, so about a quarter of parts miss 60 ppm/C.
     - Serious
     - Each of the 25 sites holds a 3x3 group, so Q1 is nine devices and the tilt falls to
       about 17 ppm/C per sigma.
     - drift_mismatch row (stretch), drift row
   * - C2
     - A trim bench that prints only the best Vref passes swapped trim bits, because the
       codes that the corners need have equal bits 0 and 2.
     - Minor
     - The trim bench drives every code through the pins and prints the code 0 and code 15
       shifts and the smallest and largest signed step.
     - project rows trim_code0, trim_code15, trim_step_min and trim_step_max at every corner

Review of the architecture changes
----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Item
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - A1
     - Q2's 216 collector-substrate junctions leak about 14 pA each at 105 C against nine on
       Q1, which adds 0.37 mV to dVbe and 1.2 to 1.4 mV to Vref at the hot end. With the
       passives-against-transistors crossing the ideal core reaches 47 ppm/C.
     - Serious
     - A ring of 207 dummies on va balances Q2's substrate leakage (item F3), and the
       crossings were run with make crossings (design notes, table "Crossings").
     - drift row at fast_hot; crossings run outside CI
   * - A2
     - Gate leakage of the mirrors onto gp is 1.3 nA at ff and 105 C, four times the budget.
     - Minor
     - Accepted. The gate current onto gp is 0.80, 1.05 and 1.37 nA at -20, 27 and 105 C at
       the fast corner (scratch run). The trim removes its constant part, and its change,
       about 0.22 mV at the amplifier input, leaves no rise at the hot end of the drift
       curve at fast_hot (design notes, "Leakage of Q2 at the hot end").
     - drift row at fast_hot
   * - A3
     - A w=1u copy of a w=4u mirror gives 10 to 17 % more than a quarter.
     - Minor
     - Accepted for the first cut. The bias network runs on the measured currents (126 nA a
       copy at tt).
     - supply_current row; psrr and loop rows
   * - A4
     - Mirror output conductance tilts Vref by about one Rs bar, and whole bars set the null
       only to ±7 ppm/C.
     - Minor
     - Rs is now one rppd device of free length, set from the drift bench on transistors.
     - drift row
   * - A5
     - Rnom of 1.38 MOhm puts the trim centre 2.4 % high.
     - Minor
     - Rnom set on transistors. On the first cut code 6 gave 597.7 mV at tt, so the centre
       was 0.6 % low. On the final core code 7 gives 597.77 mV at tt (CI run of 2026-12-25,
       extracted core).
     - trim rows at every corner
   * - A6
     - The rppd bars alone give 22 to 30 degrees of lag at 250 kHz.
     - Minor
     - The loop bench simulates the kit's rppd with its capacitance.
     - phase_margin row

Review of the first cut
-----------------------

These findings came from reading the netlists of the first cut and from runs of it outside
CI (schematic, tt unless stated). Each was measured again before it was fixed. "Run"
names the sign-off run of 2026-12-25 on a clean clone, on the extracted core, unless a
cell says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Item
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - F1
     - 561 files of run output under build/ were tracked although build/ is ignored.
     - Minor
     - Untracked. Nothing under build/ is committed.
     - before-stop check of the repository
   * - F2
     - Drift across mismatch: in 30 samples at tt, 6 exceed 40 ppm/C and the worst gives
       72.8 ppm/C (schematic). On the first extracted core the worst three gave 64.6,
       62.1 and 61.9 ppm/C.
     - Serious
     - The breakdown in the design notes puts the amplifier's folding sources and NMOS
       mirror next to Q1. They are now four and two times larger in area. The worst sample
       gives 56.6 ppm/C and 6 of 30 exceed 40 (extracted core, tt). The project row
       drift_every_sample holds every sample to 60 ppm/C.
     - drift_every_sample row; drift_mismatch row (stretch, still missed)
   * - F3
     - Vref rises by 0.8 mV between 85 and 105 C at tt, by the leakage of Q2's substrate
       junctions (A1) and onto gp (A2).
     - Serious
     - A ring of 207 dummies on qa balances Q2's substrate leakage, and the start-up's stack
       nodes are held so that its devices next to gp are off by about 0.6 V. The curve now
       falls to 105 C at every corner (design notes).
     - drift row at every corner; crossings
   * - F4
     - A 100 mV supply dip with 1 us edges pulls Vref by -9.0 % and it overshoots by
       +5.9 % (tt, code 7, 5 pF).
     - Serious
     - Cc runs from gp to vdd (architecture changes). The dip now moves Vref by 0.18 to
       0.19 % at the three corners (CI run).
     - line_step row at every corner (at most 2 %); psrr bench prints the rejection from
       1 Hz to 1 MHz
   * - F5
     - Operating points came from ngspice's transient fallback, sample 16 found none, and
       with en low the operating point failed.
     - Serious
     - Cause found (design notes): the configuration skipped Newton, and a direct Newton
       solve meets NaN at the start-up logic from a cold start and can stop on a false
       state from a guess. On the extracted core the npn13G2 also have self-heating on,
       because extraction drops the schematic's selft=0, and from a guess they meet NaN
       and the transient op ran for minutes. Not fixed as asked: the plain decks take their
       operating point from the transient op and check it by a 20 us hold, the drift,
       offset and tap benches read a power-up from 0 V with uic and no guess, and the
       power-down bench is a transient. Listed in signoff/pending.
     - every bench's hold check; pending: op_newton
   * - F6
     - A sweep seeded from the nodeset ends on a second state (621.6 against 596.4 mV in
       sample 2, code 7).
     - Serious
     - The second state is no solution: the select tree carries current into vref, which
       has only capacitors. Every plain deck holds its operating point for 20 us and
       refuses a move of more than 0.05 %, and the drift bench reads each temperature at
       the end of a power-up of its own instead of sweeping, so no state is carried from
       one point to the next.
     - tests/test_bench.py (the hold check with the false and the true value of the case,
       in both orders); every bench
   * - F7
     - Power-down was not measured (2.7 nA at tt, 62 nA at fast_hot, Vref resting at 43 mV).
     - Minor
     - Power-down bench, a transient with en low, and a project row at every corner: 0.37
       to 67.2 nA (CI run).
     - powerdown_current row (at most 100 nA), which also prints the resting Vref
   * - F8
     - The array bench never ran, because no row used it.
     - Minor
     - The array bench is given a reported row (array_dvbe_hot), with a reason that its
       deck has no supply: 107.4 mV at tt.
     - array_dvbe_hot row (stretch, reported only)

Review of the later changes
---------------------------

A reviewer who had only the specification, the plan and the architecture changes
document reviewed the four later changes (compensation to the rail, the leak-balancing
ring, the start-up stack nodes and the guess in the netlist).

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Item
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - L1
     - With en low, xmholdlow stands off the whole supply. At ff, 105 C and 1.32 V an lv
       NMOS of w=0.5u l=2u leaks 9.3 nA, and xmpd2 stands off vdd while the core runs.
     - Minor
     - xmholdlow and xmpdhigh are w=0.15u l=10u. Power-down at fast_hot fell from 73.9 to
       67.2 nA (schematic blocks, extracted core, scratch run).
     - powerdown_current row at every corner
   * - L2
     - Extraction renames the nets inside the drawn core, so their .nodeset guesses are
       dropped with a warning in every run on the extracted core.
     - Minor
     - The guess now covers only the nets of kokarev_open and of the schematic blocks.
     - every bench on the extracted core
   * - L3
     - The document said that Q2's leakage makes dVbe fall at the hot end. It makes dVbe
       rise, by about 0.34 mV at 105 C, which matches the 0.8 mV rise of Vref.
     - Minor
     - Text corrected.
     - none needed
   * - L4
     - With Cc to vdd there is no pole splitting, so the va and vb poles are no longer
       far above the unity gain. The reviewer estimates 57 to 62 degrees at a cold,
       fast-passive crossing.
     - Minor
     - Measured at every corner and at the crossings.
     - phase_margin row; crossings table in the design notes

The reviewer also found sound the loop polarity with Cc to vdd (no right-half-plane zero up
to 2 MHz), the PSRR at 100 Hz (which now rests on the DC loop gain, so the plan's budget
formula no longer applies), settling after enable, the ring's leakage balance (saturated at
both biases, untouched by the kit's mismatch model), the trim range after the Rs change,
the off margin of the stack devices (0.49 V at ff and 105 C), and the area.

Found sound by the plan's reviewers: the loop polarity, the headroom of the mirrors and
the input pair, the start-up threshold against the Rb drop, the uniqueness of the working
point with a working start-up, the trim arithmetic, the supply-current sum, the offset
sigma and the CI time. Found sound by the reviewer of the changes: the mismatch tilt with
nine devices a site, Vbe1 and dVbe, the Q2 operating range, the mirror headroom, the
amplifier input common mode, the start-up threshold, the tap-select arithmetic, the trim
switch leakage, the settling with the tap string, the supply current and the CPU time.

Review over the whole operating range
-------------------------------------

These findings came from running the design as an integrator of a power-management chip
would use it, over the whole of the specification's ranges rather than the three corners
alone. "Before" figures are from the code of commit 83a8c3d, "after" figures from the CI run
named in the README unless a cell names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Item
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - G1
     - The margin missed 55 degrees inside the range: 54.8 degrees at fast MOS and passives,
       -20 C, 1.14 V and 0.1 pF (unity gain 124 kHz), and at tt, -20 C it read 56.7 degrees
       at 1.2 V against 60.3 to 60.6 at the other supplies.
     - Serious
     - The odd supply was the bench, not the circuit: at 1.2 V Newton converged from the
       cell's guess, elsewhere the transient op gave the operating point, and its last
       0.5 us step left each npn13G2 with its charge as a conductance, which read the margin
       3.7 degrees high (design notes). The circuit had about 54.5 degrees at the worst
       point. Cc grew from 5.4 to 8.4 pF. The range sweep (make range, 108 points) now gives
       at least 64.0 degrees, and about 63.2 degrees at fast MOS and passives, -20 C, read
       with long final steps. Two points of the sweep gave no figure (design notes).
     - rows phase_margin_fast_cold and phase_margin_typical_cold; make range; phase_margin
       row
   * - G2
     - Every start-up overshot: Vref peaked at 669 to 1100 mV against 595 to 601 mV settled,
       worst at fast_hot, 105 C and 0.1 pF, with the mirrors at four times their current
       for about 5 us.
     - Serious
     - The pull-down fell from about 3 uA to 240 to 300 nA, limited by four copies of the
       start-up's own bias, and a 4 pF filter sits on vtop. Vref now rises without passing
       its settled value at every corner, both loads and both temperature ends, after the
       bench's sequence, with en tied to the supply and after a dip of the rail to 0.2 V.
       Settling takes 35.5 to 109.6 us, within 200 us. A dip to 0.7 V with en tied high
       still overshoots (item K2).
     - rows startup_overshoot, tied_overshoot and dip_overshoot (at most 5 %), settling,
       tied_settling and dip_settling
   * - G3
     - With 0.1 pF the rejection fell to 22.2 dB between 160 and 200 kHz at tt, and with
       5 pF to 36.4 to 37.2 dB near 140 kHz.
     - Serious
     - Near the unity gain neither the loop nor Cc holds the mirrors' source-gate voltage,
       and MPo turns the ripple into current in the string (design notes). The filter on
       vtop, a pole near 30 kHz outside the loop, and the larger Cc raise the lowest
       rejection from 1 Hz to 1 MHz to at least 36.8 dB over the corners with both loads.
     - row psrr_band (at least 30 dB), psrr bench's rejection plot with both loads
   * - G4
     - Vref is a tap of a 1.35 MOhm string: a 100 fF capacitor that samples it at 1 MHz and
       is reset between samples pulled it by 11.9 %.
     - Minor
     - Not a fault of the reference, which has no buffer. The sampled bench and the drive
       bench measure what vref can drive, and the datasheet states it. A buffered output is
       later work.
     - reported rows sampled_shift, drive_rout, drive_load_1pct, drive_kick_step and
       drive_kick_recovery
   * - G5
     - The loop bench had no second check since the first cut (item R3).
     - Minor
     - The loopstep bench steps 1 nA into gp with the loop closed and reads the overshoot of
       the amplifier's output current, which is the step of T/(1+T). On the code of commit
       7a00e49 it matched the step computed from the loop bench's own curve within 0.1
       points at every point that rang but slow_cold with 5 pF (9.5 against 8.4 %), and
       the two-pole margin from it read 0.3 to 2.5 degrees above the Tian margin, because
       the loop is not two-pole (design notes).
     - reported row loop_step_overshoot
   * - G6
     - A test of the datasheet plots was skipped in CI for want of matplotlib.
     - Minor
     - CI installs python3-matplotlib, and the test imports it plainly, so a missing package
       fails it.
     - tests/test_plot_datasheet.py, none skipped
   * - G7
     - Items R2, A1 and A2 were out of date, and the datasheet gave the margin without saying
       that it covered the three corners only.
     - Minor
     - The items and the datasheet were rewritten.
     - none needed
   * - G8
     - kokarev/bench.py and kokarev/model_bench.py imported each other.
     - Minor
     - What they share moved to kokarev/common.py, which both import.
     - tests/test_bench.py

Review of the changes for the whole range
-----------------------------------------

A reviewer who had only the specification, the plan and the architecture changes document
reviewed the three changes above (larger Cc, the filter on the output string and the start-up
pull limited by its own bias) with concrete runs over the range.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Item
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - K1
     - With the changed netlist the phase_margin, psrr, psrr_band and line_step rows gave no
       figure at slow_cold (and psrr at fast_hot with 0.1 pF): the extracted npn13G2, with
       self-heating on, met NaN in their thermal nodes and the transient op stopped.
     - Serious
     - The benches simulate a copy of the extraction with selft=0 on each npn13G2, as the
       schematic has (make extract). The decks then finish at every corner.
     - every row at slow_cold; design notes
   * - K2
     - A dip of the rail to 0.7 V for 20 us with en tied high leaves Vref 6.2 % high on return
       at tt, -20 C, 1.32 V and 0.1 pF (7.0 % at ff with fast passives and a dip to 0.75 V),
       because the amplifier winds the mirrors' source-gate voltage up during the dip and Cc
       carries it back with the rail. With 5 pF it is 3.4 to 3.6 %.
     - Serious
     - Fixed at its cause by the supply supervisor (architecture changes, "Supervisor, ready
       and current output"): below its trip, 0.93 to 1.01 V, it holds the core off, and the
       return is a restart through the limited pull. The same dip of 0.7 V for 20 us gives
       0.07 % and one of 100 us 0.06 %, against 5.5 % and 7.1 % before (signoff sim of the
       dipdepth deck at tt, -20 C, 1.32 V, 0.1 pF, schematic, scratch runs of this session).
     - dip_depth_overshoot row at every corner, both temperature ends and both loads; dip
       row covers the dip to 0.2 V
   * - K3
     - The start-up netlist said two copies of its bias limit the pull; it has four.
     - Minor
     - Comment corrected.
     - none needed

The reviewer's figures come from signoff sims and scratch decks on the code of commit
5f757cf (extracted core, self-heating on). The reviewer also found sound the margin's rise
at the worst point (63.2 to 63.3 degrees
at ff with fast passives, -20 C, 1.14 V), start-up after the 10 us ramp at the corners and
range corners (35.5 to 109.6 us, no overshoot), the pull current and its spread (242 to
302 nA, 17 to 29 mV per us), en tied to the supply with fast and slow ramps, en pulsed low
for 1 to 30 us, a dip to 0.2 V, the supply step (at most 0.20 %), the lowest rejection
(35.9 dB at ff and ss with fast passives, -20 C, 1.32 V and 0.1 pF, against 30 dB), the
power-down current (66.5 nA at ff and 105 C) and the leakage onto gp after release (1.25
pA from the pull stack). It found that a code change under 5 pF now settles with about
12 us per time constant instead of 7 us, and the change document was corrected.

Review of the supervisor, ready and current output
--------------------------------------------------

The plan's review of these modes found M1 to M5, of which M1, M2 and M5 concern this work;
M3 and M4 concern the trim search, which is not built yet. A reviewer who had only the
specification, the plan and the architecture changes document then broke the changed
design with concrete cases (S1 to S11). Figures named "scratch" come from signoff sims of
this session on the schematic of the new blocks, the other blocks extracted where named.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Item
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - M1
     - Logic on vdd breaks the power-down row: an off lv device leaks several nA at ff and
       105 C.
     - Serious
     - The supervisor keeps only a few nodes high with en low, over long NMOS or footers
       that en cuts; the current output uses long lv switches. Off currents at ff, 1.32 V
       and 105 C: supervisor 19 nA after the redesign of its second stage (U8), current
       output 6.5 nA (extracted block); whole reference 91.6 nA (ien low) and 92.4 nA (ien
       high) at fast_hot (scratch).
     - powerdown_current (ien low) and powerdown_ien_high rows at every corner
   * - M2
     - A thin-oxide input on vref draws nA and moves Vref by mV through 1.35 MOhm.
     - Serious
     - The current output's input pair is 4 um2, its sources and drains pulled to vdd while
       off: at most 0.34 pA on and 2.6 pA off at every corner and temperature (block bench).
       The supervisor puts no gate on vref.
     - iout_gate_current_on, _off_ien, _off_run rows at -20 and 105 C; iout_vref_shift row
   * - M5
     - A falling threshold of 1.08 V trips on the line-step row's dip; Vref is 1 % low near
       0.90 V at ff, 105 C on a slowly falling rail.
     - Serious
     - Trip built from a Vbe and a PTAT term (Brokaw cell on the rail), 0.96 to 1.00 V at
       the corners and 0.93 to 1.01 V over mismatch; release 1.02 to 1.07 V.
     - supervisor_trip, _release, _hysteresis rows at every corner at -20 and 105 C;
       supervisor_trip_mismatch and _release_mismatch rows; line_step row; rail_ready_error
   * - S1
     - One-unit npn13G2 copies of Qa and Qb compare the two branch currents; the kit's 10 %
       area error on each instance moves the trip by about 60 mV (one sigma).
     - Serious
     - Confirmed by a mismatch run of the first version: trip 0.82 to 1.19 V over 30
       samples (scratch). The copies are gone: Ra and Rb are equal and an NMOS pair compares
       the two currents on their drops; Qa has six units and Qb 48. Trip sigma 14 to 17 mV,
       trip 0.93 to 1.01 V and release at most 1.07 V over 30 samples at -20 and 105 C
       (block bench, schematic, scratch).
     - supervisor_trip_mismatch, supervisor_release_mismatch rows (30 samples, -20 and
       105 C); supervisor_trip_sigma reported
   * - S2
     - The supervisor needs microseconds to decide; a deep, short dip leaves ready high
       while Vref sags.
     - Serious
     - Confirmed: ready stayed high while Vref was 12.3 % low on a dip to 0.65 V (scratch,
       tt, -20 C, 1.32 V, 0.1 pF). A droop detector now trips the supervisor within a
       microsecond of a drop of about 5.3 n Vt; the same run gives 0.57 % at most. Dips that
       end just before or at the trip decision were not run one by one.
     - dip_depth_ready_error and dip_depth_overshoot rows (seven dips, 0.5 to 1.02 V, 2 to
       100 us) at every corner, both temperature ends and both loads
   * - S3
     - Power-on defaults: an empty timer reads as expired; the first decision may be "rail
       good"; en may rise with the rail inside the hysteresis.
     - Serious
     - The timer capacitor is filled while run is low, so a rail that comes up with the
       supervisor tripped fills it. With en low the comparator's output is pulled high and
       its second stage held low, so en rises with Rh in place and the release level
       applies. Ramps of 1 us and rails stalling inside the hysteresis were not run.
     - tied_ready_error row (en tied to the rail during a 10 us ramp); ready_error row
   * - S4
     - At ss, -20 C the core may lose regulation above the trip while ready is high.
     - Serious
     - Checked: on the slow ramp Vref stays within 0.09 % at slow_cold, -20 C and 0.29 % at
       105 C while ready is high (scratch, schematic). All resistors of the cell are rhigh of
       one width.
     - rail_ready_error and supervisor_vref_at_trip at every corner at -20 and 105 C
   * - S5
     - The timer's delay was not specified; its spread and leakage could make ready late,
       early or never.
     - Serious
     - The timer runs on a copy of the core current (about 6 nA at tt) into 1.9 pF. ready
       rises 125 to 234 us after en (start-up runs of the CI run of commit c181b03 that
       finished). The timer's mismatch was not run.
     - ready_time and ready_error rows at every corner, both temperature ends, both loads
   * - S6
     - ready stays high while a trim code change moves Vref by up to 6.4 %.
     - Medium
     - Not fixed here. The trim search will wait after each trial and gate its own start
       with ready; a static code does not change in use.
     - none yet; the trim search
   * - S7
     - Power-down leakage of the new blocks against the 100 nA row.
     - Medium
     - As M1. The power-down bench holds isink and isource at mid-rail; the pins at vdd and
       at 0 were not run.
     - powerdown_current and powerdown_ien_high rows
   * - S8
     - ready ignores the core: a start-up that failed to release would still raise it.
     - Medium
     - Not gated. Every start-up, tied, dip and dip-depth record first checks the Rb drop
       and Vref against the code's value and prints no figure for a dead or false core.
     - the state check of the settle and dips commands
   * - S9
     - Runt run-low pulses of 0.1 to 3 us reset the core only partly.
     - Medium
     - Checked at tt only: en low for 0.3, 1 and 3 us each gave a full restart with no
       overshoot, and ready was high again before the next pulse (scratch run, schematic of
       the new blocks; item T3). Other corners were not run.
     - scratch run only; not in CI
   * - S10
     - Current output: no stability plan; compliance at ss, -20 C; the ien edge's kick.
     - Low to medium
     - Tian-probe loop bench, phase margin 85 to 121 degrees; compliance at most 0.73 %;
       kick at most 9.6 mV, settling back in 32 to 54 us (block benches, schematic).
     - iout_phase_margin, iout_*_compliance rows at -20 and 105 C; block_iout_kick bench
   * - S11
     - Gaps in the document: resistor materials, the timer's current and delay.
     - Low
     - The architecture changes now give them.
     - this document

A second reviewer, with the same three documents after the changes above, found T1 to T9.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Item
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - T1
     - Below its trip the supervisor's comparator starves, so on a slow fall to 0.5 to
       0.75 V and a fast return the core may be re-enabled in the K2 case.
     - Serious
     - Not changed. Slow falls over 50 us to 0.75, 0.5 and 0.85 V with 1 us returns gave no
       overshoot (at most 0.001 %) at slow_cold, 105 C and fast_hot, -20 and 105 C, and Vref
       within 0.43 % while ready was high (scratch, schematic of the new blocks); the run at
       slow_cold, -20 C stopped on a time step in the schematic core.
     - scratch runs only; not in CI
   * - T2
     - The droop detector is relative: a legal step of 1.32 to 1.14 V in 1 us at -20 C
       fires it and restarts the core.
     - Serious
     - Not fixed; stated in the datasheet. The line-step row's 100 mV step does not fire it
       (0.11 to 0.14 % at the corners). Letting it drop ready alone would need a change of
       the drawn block.
     - line_step row
   * - T3
     - A run-low pulse of 0.2 to 2 us may reset the core only partly.
     - Serious
     - Checked: en low for 0.3, 1 and 3 us each gave a full restart, Vref back to 597.84 mV
       with no overshoot and ready high again within 350 us (scratch, tt, schematic of the
       new blocks). Other corners were not run.
     - scratch run only; not in CI
   * - T4
     - The trip window is fully used at 3 sigma, from 30 samples.
     - Medium
     - Not changed. Every one of 30 samples holds the window at -20 and 105 C: trip 0.934 to
       1.010 V, release at most 1.086 V (schematic); the extracted block gave 0.939 to 0.988 V
       at tt (sigma 14.6 mV, helper's run).
     - supervisor_trip_mismatch, supervisor_release_mismatch rows
   * - T5
     - Hysteresis of two Rh bars is about 31 mV at -20 C, at its limit.
     - Medium
     - Rh is three bars again: about 46 mV static at -20 C, and 52 to 77 mV on the block's
       slow ramp (extracted).
     - supervisor_hysteresis and block_supervisor_hysteresis rows
   * - T6
     - Thick-oxide devices in the current output against a specification that names sg13_lv
       devices.
     - Serious
     - Removed: the current output uses lv devices only (architecture changes).
     - kokarev_blocks.toml LVS of the block; powerdown rows
   * - T7
     - No total of the power-down current with every block in place.
     - Medium
     - The power-down bench runs the whole reference with every block, ien low and high.
     - powerdown_current and powerdown_ien_high rows
   * - T8
     - The timer: leakage at ff and 105 C, its mismatch, its slow edge without a Schmitt
       trigger.
     - Medium
     - The timer's copy was narrowed for margin after a restart from a partly charged core;
       leakage is covered at fast_hot, 105 C by the ready rows. Mismatch was not run and no
       Schmitt trigger was added.
     - ready_time, ready_error rows
   * - T9
     - The supervisor's current grows with the rail.
     - Minor
     - About 0.13 uA at tt; the plan's 0.2 uA budget holds at the typical corner only.
     - supply_current rows (whole reference)

Review of the supervisor's second stage
---------------------------------------

The CI run of commit c181b03 found the supervisor releasing run, and ready rising, on a
rail too low for its comparator (design notes). The second stage was redesigned (architecture
changes, "The supervisor reads a rail too low for its comparator as a low rail"), and a
fresh reviewer, given only the specification, the plan and the changed architecture
document, broke the changed design on paper with concrete cases (U1 to U10). It ran no
simulation. Figures named "scratch" come from signoff sims of this session on the
supervisor's schematic, the other blocks extracted.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Item
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - U1
     - Just above h's threshold the second stage's PMOS may not outrun sixteen bias copies
       while the comparator reads a low rail, so run rises on a rail parked at 0.8 to 0.9 V;
       at ff, -20 C and 1.32 V the copies may not outrun the fixed pull-up.
     - Serious
     - Checked by run, not changed: the block bench ramps from 0 V over 1 ms, then down to
       0.8 V and back at 0.1 V/ms, so the rail crosses 0.8 to 0.9 V over 2 ms each way. At
       the three corners, -20 and 105 C, run stays low until 1.047 to 1.059 V on the way up
       from 0 V and until the release (1.031 to 1.041 V) on the way back (extracted block,
       signoff sim runs at commit 634bff6), and the release at fast_hot, -20 C shows that
       the copies outrun the pull-up there.
     - block_supervisor_powerup, supervisor_powerup_mismatch, supervisor_release rows
   * - U2
     - The droop detector restarts the core on a legal rail step, such as 1.32 to 1.15 V in
       1 us at -20 C.
     - Serious
     - Known as T2 and not changed: the datasheet states that a step of more than about
       0.2 V within a few microseconds restarts the core. Gating the detector with a level
       was not built.
     - none; listed in the datasheet
   * - U3
     - A rail falling at 30 to 70 mV/us escapes the droop detector, and the comparator's
       decision time lets Vref leave 1 % with ready high.
     - Medium
     - Not run. The rail bench falls at 1.2 to 1.9 mV/us and the dip benches with 1 us edges;
       falls between those were not simulated.
     - none
   * - U4
     - The trip window leaves little room for mismatch at 3 sigma.
     - Medium
     - Checked by the mismatch rows, which hold every one of 30 samples to the window at
       -20 and 105 C.
     - supervisor_trip_mismatch, supervisor_release_mismatch rows
   * - U5
     - At ss and -20 C the core may stop regulating on a rail just above the trip.
     - Medium
     - Not run as a parked rail; the rail bench's Vref error while ready is high covers a
       ramp through the trip at every corner at -20 and 105 C.
     - rail_ready_error row
   * - U6
     - en rising with the rail between trip and release starts from h high and na high, so
       run may pulse before the comparator decides, which shorts Rh and releases at the
       trip level.
     - Medium
     - Not fixed. A pulse of run below the trip is undone within microseconds and resets
       the timer, so ready cannot rise; inside the hysteresis band the release can fall to
       the trip level, which is still inside the trip window. bad's capacitor to vdd slows
       the pull-down at en's edge.
     - none
   * - U7
     - ready's delay may pass 250 us at slow passives and 1.32 V, and its margin over the
       start-up is not shown at the worst crossing.
     - Medium
     - The timer's copy is 12 % wider than in the first version: 134.7 to 230.9 us from en
       in the start-up runs at the three corners, -20 and 105 C (scratch); ready_error at
       most 0.011 % there. Other crossings were not run.
     - ready_time, ready_error rows
   * - U8
     - With en low, bad, h, lowrail and the timer's node sit high over off NMOS at ff and
       105 C.
     - Medium
     - Confirmed once on the way (214 nA from a droop device on h) and fixed; the supervisor
       alone draws 19 nA at ff, 1.32 V and 105 C with en low (scratch).
     - powerdown_current, powerdown_ien_high rows
   * - U9
     - The fixed pull-up's current flows through the pull-down whenever the rail is good.
     - Minor
     - Accepted: 33 to 96 nA at the corners (DC sweep of the device, scratch); the whole
       reference draws 2.92 uA at tt with ien low (supply bench, scratch), against the 6 uA
       of the supply row.
     - supply_current row
   * - U10
     - The documents give no rail below which run and ready are valid, no range for h and
       the bias, and no cost of a trip.
     - Minor
     - The datasheet's supervisor section gives the release on a ramp from 0 V and the cost
       of a trip; the others are not stated.
     - this document and the datasheet

Rejection with the pins at the rail's level
-------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Item
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R1
     - Trim pins tied to the rail, fast_hot: 36 dB at 100 Hz, tree gate current.
     - Serious
     - Switches w=0.3u l=0.25u: 47.4 dB (design notes).
     - psrr_tied rows
