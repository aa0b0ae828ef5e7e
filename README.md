# Kokarev

Kokarev is a 0.6 V current-summing bandgap reference for a power-management chip on IHP
SG13G2. It runs from a 1.14 to 1.32 V rail, draws about 3 µA, drives 0.1 to 5 pF and holds
60 ppm/C from -20 to 105 C after a 4-bit trim. Three equal PMOS mirror branches carry a PTAT
current through a 1:24 diode pair and a CTAT current through two Rs resistors, and a third
copy of their sum into the tapped Rout string sets Vref. An NMOS-input folded-cascode
amplifier, whose pair runs in weak inversion at long L and whose tail and cascode biases are
copies of the core current, forces the two diode nodes equal.

Every block is a hand-written SPICE subcircuit with sg13_lv devices, the kit's rppd, npn13G2
and cap_cmim, and every block is drawn by a short Magic script under layout/. A top-level
script places the five blocks and wires them into one macro, `kokarev`, with a LEF abstract
for the integrator (views/kokarev.lef). Every bench of the whole reference simulates the
extracted blocks, and the macro is extracted and trimmed as a whole as well.

If you integrate Kokarev, start with the datasheet, [doc/datasheet.rst](doc/datasheet.rst):
ports, operating conditions, characteristics over the corners, trim, start-up, noise, the
model and how to simulate the IP at the top level.

A Python model (kokarev/model.py) predicts Vref against temperature and trim code from the
figures of block benches that the model bench runs on the same netlist at each corner, and
CI holds it within 2 mV of the transistors.

## Block diagram

```
 vdd ──┬───────────┬────────────┬─────────────┬──────────────┐
      MPa         MPb          MPo         MPbias[1..4]    start-up ◄── en
       │ va        │ vb         │ vtop        │               │ senses vb - vq2
  Q1 ──┤ Rsa   Rb ─┤ Rsb     tapped Rout     │               │ pulls gp low
  (9)  │      vq2  │        string ─► tap    │               │
       │    Q2(216)│        select ◄─ trim[3:0]              │
  gp (all mirror gates) ── Cc ── vdd │ vref   bias network ──► vbn vcn vcp vbp
  amp_out ◄── amp(+ vb, − va)        Cload         │
  amp_out and gp are joined in kokarev; kokarev_open keeps them apart for the loop bench

 en ──► supervisor ──► run (enables the core, bias, start-up and current output)
        Brokaw cell on the rail, droop detector, ready timer ──► ready
 vref ──► current output (ien) ──► isink, isource
```

## Ports of `kokarev`

| Port | Direction | Description |
|---|---|---|
| vdd | supply | 1.14 to 1.32 V |
| vss | ground | substrate and ground |
| en | input | enable, active high, vdd-level CMOS |
| trim3 trim2 trim1 trim0 | input | static trim code, straight binary, vdd-level CMOS |
| vref | output | 600 mV after trim, 0.1 to 5 pF, no DC load; output resistance about 1.35 MOhm at code 7 |
| ien | input | enables the current outputs, gated with en inside the cell, vdd-level CMOS |
| ready | output | high while Vref is within 1 % of its final value; low with en low, during start-up and while the supervisor holds the core off, vdd-level CMOS |
| isink | output | 500 nA into the pin, compliance 0.3 V to vdd |
| isource | output | 500 nA out of the pin, compliance 0 to vdd - 0.35 V |

Vref at code N is about (0.94 + 0.008 N) times its untrimmed value, so each step is 0.8 %
and the range is ±6 %. With en low, gp is held at vdd, the amplifier and bias network are
off and Vref falls to ground through Rout.

## Cells

| File | Cell | Contents |
|---|---|---|
| cells/kokarev_core.spice | kokarev_core | PMOS mirrors, bias copies, Cc from gp to vdd, amplifier and diode array |
| cells/kokarev_amp.spice | kokarev_amp | NMOS-input folded cascode with enable-gated tail |
| cells/kokarev_npn_array.spice | kokarev_npn_array | 5x5 sites of 3x3 npn13G2, Q1 at the centre site, in a ring of dummies 3 devices wide, 21x21 in all: 207 dummies on qa to balance Q2's substrate leakage and 9 on vss (written by scripts/write_regular_cells.py) |
| cells/kokarev_resistors.spice | kokarev_resistors | Rb, Rsa and Rsb as 8, 46 and 46 rppd unit bars, listed as drawn |
| cells/kokarev_trim.spice | kokarev_trim | tapped Rout string and NMOS tap-select tree (written by scripts/write_regular_cells.py) |
| cells/kokarev_bias.spice | kokarev_bias | cascode and source biases from core copies |
| cells/kokarev_startup.spice | kokarev_startup | enable inverter, Rb-drop comparator with own bias, limited gp pull-down |
| cells/kokarev_supervisor.spice | kokarev_supervisor | supply supervisor (a Brokaw cell on the rail, its comparator and a fast droop detector) that gives run, and the ready timer |
| cells/kokarev_iout.spice | kokarev_iout_open, kokarev_iout | current output: vref forced across Rz (rppd and rhigh), cascoded mirrors to isink and isource |
| cells/kokarev.spice | kokarev_open, kokarev | the whole reference, with the loop open and closed, and its operating-point guess |
| cells/kokarev_wires.spice | kokarev_wires | the wire loads between the blocks, for the benches of the whole reference |
| cells/kokarev_wires_drawn.spice | kokarev_wires | the same cell with no loads, for the drawn macro, whose extraction carries the real wiring |

## Layout

![Drawn macro](doc/kokarev_layout.png)

The macro is 290.4 x 474.7 um in its abstract (views/kokarev.lef). The supervisor and the
current output took it beyond the 60,000 um2 that the plan budgets for the reference alone;
the macro_area row of signoff/kokarev_macro.toml reports the figure. The core (152.3 x 204.5
um) takes the right, with its 21 x 21 npn13G2 array below the amplifier and Cc. The other
blocks stand in a column on the left, from the bottom: the trim ladder with its 4 pF filter,
the bias network, the start-up, the resistors, the supervisor and the current output, the
last two above the core's height, so that their runs into the channel never meet the core's.
Between the column and the core runs a channel about 25 um wide, in which every net has its
own Metal4 column, and every run into the channel is Metal2 under a vss plane of Metal3,
which shields the runs from the columns that cross them. The digital and output columns keep
to the block side, and the vss column separates them from vref, gp, va and vb. The pins are
on the bottom edge, on Metal4. The picture is made by layout/plot_layout.py.

| Block | Script | Size (um) | Contents |
|---|---|---|---|
| kokarev_core | layout/kokarev_core.tcl | 152.3 x 204.5 | mirrors MPa, MPb, MPo interdigitated over two rows, the amplifier, Cc, the npn13G2 array |
| kokarev_resistors | layout/kokarev_resistors.tcl | 106.1 x 74.6 | 100 rppd unit bars (w=0.5u l=100.68u), Rsa and Rsb in ABBA groups with Rb's 8 units among them, two dummies at each end |
| kokarev_trim | layout/kokarev_trim.tcl | 102.2 x 53.6 | 25 base bars of the resistor units' length and 15 step bars, each group between dummies, the select tree, the bit inverters, the filter cap_cmim |
| kokarev_bias | layout/kokarev_bias.tcl | 85.9 x 21.5 | replicas in the amplifier's finger sizes, mirrors between dummies |
| kokarev_startup | layout/kokarev_startup.tcl | 101.9 x 18.3 | interdigitated sense pair and load pair between dummies, the limited pull-down |
| kokarev_supervisor | layout/kokarev_supervisor.tcl | 108.4 x 147.2 | 4 x 16 npn13G2 with Qa in the middle of Qb, 73 rhigh bars with Ra and Rb interleaved, the comparator pair and loads between dummies, the second stage with its headroom detector and fixed pull-up, the droop detector, the logic, four cap_cmim |
| kokarev_iout | layout/kokarev_iout.tcl | 105.7 x 140.4 | Rz as 87 rppd bars and rhigh bars between dummies, the Miller capacitor over them, the amplifier and the cascoded mirrors in seven rows |

## Results

The supervisor, ready and the current output came after the run below. The CI run on the
landing of commit 44a8d81, which holds them, passed (`.ci/run` on a clean clone, 104
minutes); its figures are not copied into this table. After it, the rail's rejection was
found to fall to 36 dB at 100 Hz at fast_hot once the trim pins and en sit at the rail's
level, through the gate current of the tap-select tree: the tree's switches are now
smaller, and the psrr_tied bench holds the rejection with every pin tied to the rail or to
ground (datasheet, section Rejection; design notes). The new blocks' figures, from block benches and
from signoff sims at the three corners, are in the datasheet's sections on them; the table
below predates them.

The landing CI of commit d5525db ran out of its two hours. The benches of the whole reference
now take ngspice's KLU solver except the loop, noise and trim decks, a held drift point that
stops runs again alone, and `make check` runs the four configurations side by side. The CI
run of commit 0db4321 (`.ci/run`, clean clone, empty HOME) took 84 minutes on 8 cores and
passed every row, the three other configurations and three of the four planted faults; the
loop deck, then on KLU, stopped on the fourth (cc_on_vb), and is back on Sparse 1.3 as in
every earlier CI run. The CI run of commit 7345459 with that change passed every
configuration, every fault, the rule check and the tests in 86 minutes (design notes, CI time),
and that of commit 87f0b26, with the same decks, in 43 minutes; the datasheet's drift, output
drive and model figures come from the latter.

The table below comes from spec/table.md of each configuration in the CI run on a clean
clone with an empty HOME (`.ci/run`, that is `make check`, at commit 2e2b237), with a
Netlist column added that says what each row simulated. All four configurations ended
SIGNOFF PASS, the three planted circuit faults and the two layout faults were caught, the
rule check found no violation in the whole macro, and 226 tests passed with none skipped,
in 45 minutes on 8 cores. Every bench of signoff/kokarev.toml simulates every block's
extraction, the core's with selft=0 added to its npn13G2 as in the schematic (`make
extract`), with the estimated wire loads of cells/kokarev_wires.spice between the blocks;
the macro's row simulates the extraction of the whole macro, wiring included. The loop
bench's margins come from ngspice's transient operating point and read 2 to 4 degrees high
(design notes). The two stretch rows that are missed gate nothing, and signoff/pending
lists them with what else is open.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Netlist | Status |
|---|---|---|---|---|---|---|---|---|
| Trimmed reference at the typical corner | at least 594, at most 606 | 597.78 | mV | tt | 597.78 | 597.78 | every block extracted (the core with selft=0 on its npn13G2), estimated wire loads between them | met |
| Trimmed reference at 27 C, each corner's process and supply | at least 594, at most 606 | 597.78 | mV | tt temp=27 | 597.78 | 601.41 | every block extracted (the core with selft=0 on its npn13G2), estimated wire loads between them | met |
| Box-method drift from -20 to 105 C with the corner's own 27 C trim code | at most 60 | 16.985 | ppm/C | slow_cold temp=27 | 8.8051 | 16.985 | every block extracted (the core with selft=0 on its npn13G2), estimated wire loads between them | met |
| Amplifier input offset before trim, sigma of a fixed-seed mismatch run | at most 2 | 0.75427 | mV | tt, sigma of 30 samples | 0.75427 | 0.75427 | every block extracted (the core with selft=0 on its npn13G2), estimated wire loads between them | met |
| Rejection of the rail at 100 Hz | at least 40 | 49.481 | dB | fast_hot | 49.481 | 57.155 | every block extracted (the core with selft=0 on its npn13G2), estimated wire loads between them | met |
| Core loop phase margin with Vref loaded by 0.1 pF and by 5 pF | at least 55 | 75.348 | deg | slow_cold cload=5p | 75.348 | 81.393 | every block extracted (the core with selft=0 on its npn13G2), estimated wire loads between them | met |
| Vref within 1% of its final value after enable, following a 10 us supply ramp | at most 200 | 108.7 | us | slow_cold cload=5p temp=105 | 35.905 | 108.7 | every block extracted (the core with selft=0 on its npn13G2), estimated wire loads between them | met |
| Supply current, enabled | at most 6 | 2.725 | uA | tt | 2.725 | 2.725 | every block extracted (the core with selft=0 on its npn13G2), estimated wire loads between them | met |
| Largest gap between the model and the transistors on trimmed Vref, -20 to 105 C | at most 2 | 0.2741 | mV | fast_hot temp=27 | 0.0244 | 0.2741 | every block extracted (the core with selft=0 on its npn13G2), estimated wire loads between them, against the model built from block benches of the same netlist | met |
| Box-method drift in every sample of the mismatch run, each with its own trim code | at most 40 | 51.416 | ppm/C | tt temp=27 sample 17 | 6.7403 | 51.416 | every block extracted (the core with selft=0 on its npn13G2), estimated wire loads between them | missed (stretch) |
| Output spot noise at 1 kHz, from .noise | at most 1 | 1.415 | uV/rtHz | fast_hot | 1.3299 | 1.415 | every block extracted (the core with selft=0 on its npn13G2), estimated wire loads between them | missed (stretch) |
| Drawn core area, reported only | no limit | 31157 | um2 | the bounding box of kokarev_core | 31157 | 31157 | drawn core (GDS) | measured (stretch) |
| Shift of code 0 from the middle of the ladder | at least -6.5, at most -5.5 | -6.0382 | % | tt temp=27 | -6.0382 | -6.0329 | every block extracted (the core with selft=0 on its npn13G2), estimated wire loads between them | met |
| Shift of code 15 from the middle of the ladder | at least 5.5, at most 6.5 | 6.0328 | % | tt temp=27 | 6.0272 | 6.0328 | every block extracted (the core with selft=0 on its npn13G2), estimated wire loads between them | met |
| Smallest signed step between neighbouring codes; a swapped bit makes it negative | at least 0.6 | 0.791 | % | slow_cold temp=27 | 0.791 | 0.7921 | every block extracted (the core with selft=0 on its npn13G2), estimated wire loads between them | met |
| Largest step between neighbouring codes | at most 1 | 0.8273 | % | fast_hot temp=27 | 0.8219 | 0.8273 | every block extracted (the core with selft=0 on its npn13G2), estimated wire loads between them | met |
| Box-method drift in every sample of the mismatch run, each with its own trim code | at most 60 | 51.416 | ppm/C | tt temp=27 sample 17 | 6.7403 | 51.416 | every block extracted (the core with selft=0 on its npn13G2), estimated wire loads between them | met |
| Core loop phase margin with fast MOS and passives at -20 C, at both supply ends and both loads | at least 55 | 72.501 | deg | fast_hot cload=0.1p temp=-20 vdd=1.32 | 72.501 | 73.498 | every block extracted (the core with selft=0 on its npn13G2), estimated wire loads between them | met |
| Core loop phase margin at the typical corner and -20 C, both loads | at least 55 | 74.415 | deg | tt cload=0.1p temp=-20 | 74.415 | 74.525 | every block extracted (the core with selft=0 on its npn13G2), estimated wire loads between them | met |
| Peak of Vref after enable over its settled value, less one, after a 10 us supply ramp | at most 5 | 0 | % | tt cload=0.1p temp=-20 | 0 | 0 | every block extracted (the core with selft=0 on its npn13G2), estimated wire loads between them | met |
| Peak of Vref over its settled value, less one, with en tied to the supply during a 10 us ramp | at most 5 | 0 | % | tt cload=0.1p temp=-20 | 0 | 0 | every block extracted (the core with selft=0 on its npn13G2), estimated wire loads between them | met |
| Vref within 1 % of its final value after the start of a 10 us supply ramp, en tied to the supply | at most 200 | 114.68 | us | slow_cold cload=5p temp=105 | 68.159 | 114.68 | every block extracted (the core with selft=0 on its npn13G2), estimated wire loads between them | met |
| Peak of Vref over its settled value, less one, after the rail dips to 0.2 V for 20 us | at most 5 | 0 | % | tt cload=0.1p temp=-20 | 0 | 0 | every block extracted (the core with selft=0 on its npn13G2), estimated wire loads between them | met |
| Vref within 1 % of its final value after the rail dips to 0.2 V for 20 us | at most 200 | 99.506 | us | slow_cold cload=5p temp=105 | 71.024 | 99.506 | every block extracted (the core with selft=0 on its npn13G2), estimated wire loads between them | met |
| Lowest rejection of the rail from 1 Hz to 1 MHz | at least 30 | 35.28 | dB | fast_hot cload=0.1p | 35.28 | 42.705 | every block extracted (the core with selft=0 on its npn13G2), estimated wire loads between them | met |
| Largest excursion of Vref during a 100 mV supply dip with 1 us edges | at most 2 | 0.13979 | % | fast_hot | 0.11269 | 0.13979 | every block extracted (the core with selft=0 on its npn13G2), estimated wire loads between them | met |
| Supply current with the enable low | at most 100 | 66.385 | nA | fast_hot | 0.37872 | 66.385 | every block extracted (the core with selft=0 on its npn13G2), estimated wire loads between them | met |
| dVbe of the npn13G2 array at 105 C with 200 nA of PTAT current a side, reported only | no limit | 107.37 | mV | tt | 107.36 | 107.39 | schematic of the array alone (block bench) | measured (stretch) |
| Shift of Vref under a cap_cmim that samples it at 1 MHz and is reset to ground between samples, reported only | no limit | -1.7159 | % | tt cload=5p csample=10f | -14.403 | -1.3693 | every block extracted (the core with selft=0 on its npn13G2), estimated wire loads between them | measured (stretch) |
| DC output resistance at vref, from the shift under a 5 nA load, reported only | no limit | 1.3606 | MOhm | tt cload=5p | 1.2268 | 1.5113 | every block extracted (the core with selft=0 on its npn13G2), estimated wire loads between them | measured (stretch) |
| Average load current on vref that shifts it by 1 %, reported only | no limit | 4.3938 | nA | tt cload=5p | 3.9711 | 4.8531 | every block extracted (the core with selft=0 on its npn13G2), estimated wire loads between them | measured (stretch) |
| Immediate step of vref when 60 fC are drawn from it in 1 ns, reported only | no limit | 358.75 | mV | tt cload=0.1p | 11.855 | 364.57 | every block extracted (the core with selft=0 on its npn13G2), estimated wire loads between them | measured (stretch) |
| Time for vref to return within 0.1 % after 60 fC are drawn from it in 1 ns, reported only | no limit | 19.103 | us | tt cload=0.1p | 16.273 | 33.361 | every block extracted (the core with selft=0 on its npn13G2), estimated wire loads between them | measured (stretch) |
| Overshoot of the amplifier's output current after a 1 nA step into gp, the closed loop's step, reported only | no limit | 0.00075 | % | tt cload=0.1p | 0.00055 | 0.008 | every block extracted (the core with selft=0 on its npn13G2), estimated wire loads between them | measured (stretch) |
| Amplifier input offset before trim, sigma of a fixed-seed mismatch run on the extracted core | at most 2 | 0.75215 | mV | tt, sigma of 30 samples | 0.75215 | 0.75215 | Magic's extraction of the core, other blocks as schematics (signoff/kokarev_core.toml) | met |
| Drain-source voltage of a folding source, read on its replica in the bias block | at least 150, at most 370 | 315.32 | mV | fast_hot | 243.98 | 315.32 | the extracted block alone (signoff/kokarev_blocks.toml) | met |
| Rb drop (vb - vq2) at which the start-up pull-down lets go, on a slow ramp at -20 C | at least 10, at most 60 | 32.823 | mV | fast_hot temp=-20 | 32.823 | 37.069 | the extracted block alone (signoff/kokarev_blocks.toml) | met |
| Smallest signed step of the trim ladder alone between neighbouring codes; a swapped bit makes it negative | at least 0.6 | 0.80294 | % | fast_hot | 0.80294 | 0.80552 | the extracted block alone (signoff/kokarev_blocks.toml) | met |
| Rsa over Rsb, less one, on the extracted resistors | at least -0.5, at most 0.5 | 1.248e-09 | % | slow_cold | -3.619e-10 | 1.248e-09 | the extracted block alone (signoff/kokarev_blocks.toml) | met |
| Trimmed reference of the extracted macro at the typical corner | at least 594, at most 606 | 597.78 | mV | tt | 597.78 | 597.78 | Magic's extraction of the whole macro, selft=0 on its npn13G2 (signoff/kokarev_macro.toml) | met |
| Trim code of the extracted macro at the typical corner, reported only | no limit | 7 | code | tt | 7 | 7 | Magic's extraction of the whole macro, selft=0 on its npn13G2 (signoff/kokarev_macro.toml) | measured (stretch) |
| Area of the macro's bounding box, reported only | no limit | 59179 | um2 | the bounding box of kokarev | 59179 | 59179 | drawn macro (GDS) | measured (stretch) |

## Sign-off and commands

The project needs `signoff`, the sign-off command installed on the build machine. Its last
line is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything
that failed is listed in signoff/pending, the one list of what is not met yet. The project
has four configurations:

| Configuration | Kind | What it signs off |
|---|---|---|
| signoff/kokarev.toml | models | every row of the specification and the project's own rows (supervisor, ready, dips, current output), at the typical, slow and fast corners, on the whole reference with the reference's blocks extracted and the supervisor and current output as schematics |
| signoff/kokarev_core.toml | analog | the drawn core: DRC, LVS, extraction and the offset row on the extracted core |
| signoff/kokarev_blocks.toml | analog | the resistors, trim ladder, bias network, start-up, supervisor and current output: DRC, LVS, extraction and rows on each extracted block alone (the supervisor's trip window, the current output's gate current, compliance and drift) |
| signoff/kokarev_macro.toml | analog | the whole macro: DRC, LVS, extraction, the LEF abstract against the layout, the trimmed Vref of the extracted macro at tt and its area |

| Command | What it does |
|---|---|
| `make demo` | runs the whole reference at the typical corner and prints Vref, the trim code, the settling time and the supply current |
| `make check` | runs what CI runs: draws every block and the macro, `signoff run` on each configuration in signoff/ (the whole reference's with `-j 12`, the other three beside it with `-j 2` each, their reports printed after it), the own layout rule check, then the tests |
| `make test` | runs the tests alone |
| `make plots` | redraws the datasheet's plots in doc/ from the run that `make check` leaves in build/signoff/kokarev; scripts/plot_modes.py draws the supervisor's and current output's plots from block runs (datasheet captions) |

`make layout` draws every block into build/layout with Magic (one script each under
layout/, sharing layout/common.tcl), and `make extract` extracts the core and writes the copy
with selft=0 on each npn13G2 that the benches of the whole reference simulate (design notes,
"Self-heating of the extracted array"); signoff extracts the other blocks itself. `make
macro` reads the blocks' pins (scripts/read_pins.py), draws the macro with
layout/kokarev.tcl into build/layout/kokarev.gds and writes its LEF abstract, `make views`
copies that abstract to views/kokarev.lef, and `make extract-macro` extracts the macro with
selft=0 on its npn13G2. `make rules` checks LU.b and the wide-metal spacing on the whole
macro with scripts/check_layout_rules.py, the project's own measurement of those two rules
of the kit, and `make wires` puts the wiring between the blocks that the macro's extraction
shows beside the schematic's wire loads (scripts/wire_loads.py). `make picture` redraws the
pictures of the core and the macro. `make crossings` runs each block's bench at the
crossings of the specification's ranges (outside CI, results in build/crossings), and `make
range` runs the loop bench over every MOS corner with both extremes of the passives, at both
temperature ends and 27 C, three supplies and both loads (outside CI, results in
build/range). `make cells` rewrites the two generated netlists from their script. CI
(.ci/run) installs what it uses, runs `make check` and prints signoff/pending.

## Simulating Kokarev at the top level

To simulate the drawn macro, run `make extract-macro` and include
build/extracted/kokarev_cool.spice, Magic's flat extraction of `kokarev` with selft=0 on
its npn13G2 (the trim bench of signoff/kokarev_macro.toml does this). To simulate the
schematic, include cells/kokarev.spice, cells/kokarev_wires.spice and the leaf cells (or
the extracted core in place of cells/kokarev_core.spice, kokarev_amp and kokarev_npn_array)
and instantiate `kokarev`.
The cell carries a .nodeset for each of its nodes, which ngspice applies to every instance.
Use these options:

```
.option reltol=1e-4 gmin=1e-15 method=gear
optran 1 0 0 0.5u 300u 10u      (in .spiceinit or the control block)
```

gmin must be low, because gp and the amplifier output are gigaohm nodes. A direct Newton
solve is not reliable with the kit's models: from a cold start it meets NaN in the start-up
logic, and from a guess it can stop on a state that is no solution (design notes). The
transient op ramps the supplies over 10 us and lets the reference start and settle for
300 us; its last step's matrix makes the npn13G2 array's impedance read low in an ac or noise
analysis, so loop margins read 2 to 4 degrees high (design notes). Check the operating point that you get: the Rb drop (vb - vq2) is 70
to 110 mV in the working state, and Vref must not move in a short transient from it. Give
each later analysis in the same run its own `reset`, so that it solves again.

With Magic's extraction of the core, each npn13G2 has self-heating on, because extraction
drops the schematic's selft=0 (the benches add it back, `make extract`). From a guess, or even from a dead supply, the first Newton step then
meets NaN in their thermal nodes and the transient op can run for minutes (at tt, 80 C,
one point took several minutes in a run outside CI; design notes). Where that happens, start from a power-up instead: ramp the supply and en
from zero and run the transient with `uic`, leaving out the .nodeset lines of
cells/kokarev.spice. The drift, offset and tap benches do this (kokarev/common.py: a 50 us
ramp, `tran 0.5u 200u uic`, Vref read over the last 20 us), and every point of the drift
bench at tt, in the nominal run and 30 mismatch samples, finished in under 10 s.

## Documents

- doc/datasheet.rst: the datasheet, a user guide for the integrator, with the characteristics
  over the corners, the trim, start-up, noise and rejection plots, the model and how to
  simulate the IP at the top level.
- doc/architecture_changes.rst: where the design departs from its plan, and why.
- doc/design_review.rst: the review findings, with their fixes and the tests that cover them.
- doc/design_notes.rst: the failures met during design, with their causes and fixes.
