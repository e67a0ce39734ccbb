# berquadcal

berquadcal is a 5 GHz quadrature LC oscillator for the half-rate clock recovery of a 10 Gb/s
optical receiver, built as hard IP on IHP SG13G2. Two npn13G2 LC cores are locked in
quadrature by two degenerated coupling pairs. At start-up a 5-bit successive-approximation
loop trims the capacitance of tank I until a quadrature detector reads zero, then it powers the
detector and comparator down and holds the code. The headline figure is the quadrature error
that is left once the detector is off.

The core (both LC cores, both coupling pairs and both trim banks) is drawn in KLayout and
signed off on its own, and the whole-circuit benches simulate its extraction. The bias,
detector, comparator and inductors are schematics with their devices' junction areas. A
Verilog-A model of the amplitude and phase equations takes its parameters from block benches at
each corner, gives the phase-noise estimate, and runs against the calibration logic in a
self-checking bench. The logic goes through the PDK's stock OpenROAD flow on sg13g2_stdcell.
The datasheet (`doc/datasheet.rst`) is what an integrator reads first.

## Block diagram

```
 iref ──► bias (always on) ─┬─ vtail_core ───────────┐
                            ├─ vtail_cpl ──────────┐ │
                            ├─ vbase (diode npn13G2 on a replica tail)
                            └─ idet (50 uA) ┐      │ │
  en ─────────────────────────────────────┐ │  ┌───▼─▼──────── qcore (drawn) ─────────────┐
                                          └─┼─►│ tail switches                             │
 L_I (1.5 nH, Q 10) ═══ ip/in ◄─────────────┼──┤ lc_core I ◄── coupling_gm Q→I (crossed)   │
 L_Q (1.5 nH, Q 10) ═══ qp/qn ◄─────────────┼──┤ lc_core Q ◄── coupling_gm I→Q (straight)  │
                                            │  │ trim_bank on I (code)  reference bank on Q│
                                            │  └───────────────────────────────────────────┘
              ip,in,qp,qn ──► quad_detector ──► detp,detn ──► comparator ──► cmp
                                    ▲ pd, chop                    ▲ pd, clk, hold
 clk, rst_n, en ──► sar_cal (SystemVerilog) ──► code[4:0], cal_done, pd, hs, chop, hold
```

| Block | File | Contents |
|---|---|---|
| tank_inductor | `cells/tank_inductor.sp` | lumped center-tapped 1.5 nH, Q of 10 at 5 GHz (the PDK has no inductor model) |
| lc_core | `cells/lc_core.sp` | npn13G2 pair (Nx = 4), capacitive base feedback, rppd base bias, fixed cap_cmim, sg13_lv tail with a source-side enable switch |
| coupling_gm | `cells/coupling_gm.sp` | npn13G2 pair from a cap_cmim tap, 900 ohm with 150 fF between the emitters (48 degree lead), split 0.65 mA tails |
| trim_bank | `cells/trim_bank.sp` | offset-binary bank of identical switched cap_cmim sub-units, off nodes parked at 0.7 vdd, a fixed and a switched half step |
| bias | `cells/bias.sp` | always-on degenerated mirror from iref, tail lines, vbase from a diode npn13G2 on a replica tail, and a 50 uA current for the detector |
| quad_detector | `cells/quad_detector.sp` | two folded sg13_lv Gilbert cells with swapped ports, each linear port chopped by steering its tail between a straight and a crossed pair, cascoded outputs whose resistance the common-mode sense resistors set, common-mode feedback, RC filter, bias lines that stay on in power-down |
| comparator | `cells/comparator.sp` | sampling capacitors and input reset switches (hold), StrongARM that evaluates for about 1.5 ns after each falling clock edge, SR latch, power-down |
| qcore | `cells/qcore.sp`, `layout/qcore.py` | both cores, both coupling pairs, both banks, drawn common-centroid |
| berquadcal | `cells/berquadcal.sp` | top level with inductors, bias, detector and comparator |
| sar_cal | `rtl/sar_cal.sv` | enable synchroniser that en and rst_n clear at once, midscale wake-up, five bit trials over both chop states, a check trial at the final code, power-down and hold |
| qvco | `model/qvco.va` | Verilog-A model of both tanks' amplitudes and the lead of I over Q, each tank, core and link with its own figures (OpenVAF, `make model`) |

| Bench | Files | What it runs |
|---|---|---|
| core, detector, offset, cal | `benches/*.sp`, `scripts/core_post.py`, `scripts/cal_post.py` | the transistor benches of the sign-off |
| model | `scripts/model_bench.py`, `benches/model/` | each tank's AC admittance, the drawn core driven one tank at a time, the model, and the transistor core with the asymmetry |
| phase_noise | the same | the same block benches and `.noise` of the biased circuit, for the Leeson estimate |
| logic | `scripts/logic_bench.py`, `benches/logic.sp`, `rtl/sar_cal_vl.sv` | sar_cal in Verilator through d_cosim against the model and a chopped detector with correlated double sampling, 200 draws of asymmetry, offset and noise |
| reset | `scripts/reset_test.py`, `benches/reset_tb.sv` | Icarus, every register unknown at the start, reset at power-up and mid-run, short drops of en, on the RTL and the synthesised netlist |
| flow | `flow/` | the stock OpenROAD flow at 125 MHz, then OpenSTA at the slow and fast libraries with a 5% derate |

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.2 V (1.14 to 1.26 V) |
| iref | input | 50 uA reference current, sunk into the bias |
| clk | input | 125 MHz calibration clock, CMOS levels |
| en | input | enable, asynchronous, active high |
| rst_n | input | reset of the logic, asynchronous, active low |
| ip, in, qp, qn | output | differential I and Q, each loaded by a buffer input |
| code[4:0] | output | trim code, offset binary (10000 is midscale) |
| cal_done | output | high once the code is held |

## Results

`signoff run signoff/berquadcal.toml` on 90c2ed2 ends SIGNOFF OPEN: 34 of its 35 row checks and
all three faults pass, and the one that fails, `detector_wakeup` (0.116 degrees against 0.1 at
slow_cold), stands in `signoff/pending`. Every row of the specification is met. `signoff run
signoff/qcore.toml` on 9fa62de, with the same layout, ends SIGNOFF PASS (zero DRC errors, LVS
match, trim reach, bank DNL). qcore is simulated from its extracted layout (Magic's C-only extraction,
parallel sub-units merged), the bias, detector, comparator and inductors as schematics. The
corners are tt, slow_cold (ss, 1.14 V, -20 C) and fast_hot (ff, 1.26 V, 105 C), with three
fixed-seed mismatch samples where the row asks for them and 30 for the detector's offset. The
datasheet has every row with its least, typical and greatest figure and its source. The main
ones:

| Row | Limit | Result (worst) | Source |
|---|---|---|---|
| Frequency | 4.5 to 5.5 GHz | 4.714 to 5.134 GHz | transistors, extracted core |
| Start-up to 90% of amplitude | at most 10 ns | 6.31 ns | transistors |
| Swing of the weaker phase | at least 0.6 Vpp | 0.812 Vpp | transistors, extracted core |
| Quadrature error after calibration, +2% on I, every corner and sample | at most 3.0 deg | 0.56 deg | transistors, logic co-simulated |
| The same, -2% on I, tt with mismatch | at most 3.0 deg | 0.60 deg | transistors, logic co-simulated |
| Untrimmed error at midscale, +2% on I | printed | 6.62 to 11.08 deg | transistors |
| cal_done after enable | at most 150 ns | 120.65 ns | transistors, logic co-simulated |
| Supply power after calibration, tt | at most 12 mW | 8.00 mW | transistors |
| Phase noise at 1 MHz | at most -100 dBc/Hz | -106.8 dBc/Hz (slow_cold) | model, Leeson estimate from .noise |
| Phase noise at 1 MHz, tt (stretch) | at most -104 dBc/Hz | -107.3 dBc/Hz | model |
| Model against transistors, untrimmed error at +2% | within 25% | 5.9% (fast_hot) | model, transistors |
| Logic bench failures | 0 | 0 of 200 runs | logic, model |
| Unknown outputs after reset | 0 | 0 | logic |
| Setup and hold slack, routed, slow and fast, 5% derate | at least 0 | 1.330 and 0.151 ns | logic |
| Routing violations | 0 | 0 | logic |
| Amplitude imbalance after calibration (stretch) | at most 2% | 3.75% (slow_cold, sample 2), missed | transistors |

The project's rows for the offset-cancelled search, from the same run:

| Row | Limit | Result (worst) | Source |
|---|---|---|---|
| `detector_offset`, 30 samples at tt and slow_cold | within +/-0.8 deg | -0.50 to +0.70 deg | transistors, schematic |
| `detector_residue`, every corner | at most 3% of the step | 0.21% | transistors, schematic |
| `detector_wakeup`, every corner | at most 0.1 deg | 0.116 deg (slow_cold), missed | transistors, schematic |
| `detector_gain_crossings`, ff at 1.14 V and 105 C | at least 1.0 V/rad | 1.070 V/rad | transistors, schematic |
| `powerdown_shift`, every corner, +2% on I | within +/-0.1 deg | -0.029 to +0.001 deg | transistors, logic co-simulated |
| `quad_error_turn_neg`, slow_cold, -1.5% on I, no mismatch | at most 3.0 deg | 0.16 deg | transistors, logic co-simulated |
| `quad_error_turn_pos`, slow_cold, +1% on I, no mismatch | at most 3.0 deg | 0.05 deg | transistors, logic co-simulated |
| `logic_error`, 3 sigma about zero over 156 draws | at most 1.5 deg | 1.21 deg | logic, model |
| `logic_error_stretch` | at most 1.0 deg | 1.21 deg, missed | logic, model |
| `standby_power`, tt, en low (printed) | none | 1.26 mW | transistors |
| `bank_dnl` (qcore), tank I's codes, every corner | at most 0.4 LSB | 0.31 LSB | extracted qcore |

The project's earlier rows (forward Vbc at the corners and two crossings, start-up in the whole
circuit, the swing across the detector's power-down, the forced wrong rotation, the detector gain
hot at low supply and the rppd noise check) are met as well. The three planted faults (the
inductor without its mutual coupling, the bias's core copy at the unit width and an inverted
decision in the logic) fail their rows, and qcore's planted layout faults fail LVS and `bank_dnl`.

Every figure after calibration is read in the held state, from 4 ns after cal_done to the end of
the record, and the cal post script fails a run unless the detector stays down, the half step
stays off, no code line moves, and the swing, phase and supply current agree in both halves of
that window. The power counts the IP's own supply and its reference current, not the bench's
buffer loads or the co-simulated logic.

The same script reads the lead once more in the check trial, the last two-cycle trial at the final
code with the half step off and the detector still on. Its last 10 ns before the power-down give
the check lead, and `powerdown_shift_deg` is the held lead minus it, so it shows what the
power-down alone does to the phase. A record without a check trial of at least 15 ns fails the
run. `standby_mw` is the supply power from the start of the record until en rises, with the logic
in reset, counted as the power after calibration is.

## Layout

![qcore layout](doc/qcore_layout.png)

qcore is drawn by `layout/qcore.py` from the kit's PCells (`make layout`, picture by
`make layout-png`). The npn row holds the eight devices of both cores and both coupling pairs in
mirrored order about the centre line, the tails and switches are mirrored below them, and the two
banks share their rows, I and Q holding the same group in every row. The bank's tank columns run
in pairs, ip ip qp qp qn qn in in | qn qn ip ip in in qp qp, so each tank node has one neighbour
of each node of the other tank and the coupling between the tanks cancels differentially, and
every group spreads over all four pairs of its bank. The rows hold, from the bottom, d1, the
mixed row of d0 and the half units, two rows of d2, eight of d4 and four of d3. The switched
nodes of d1 and d2 are strapped along their own rows, and those of d4 and d3 run to buses at the
array edges and in the 14 um centre gap, at 2 um pitch with a vss track between any two of them
and between their joins above the array. Each group then carries about the same wiring per unit,
and no off node couples to another group's. Dummy caps fill the top and bottom rows of the bank. Each pair drops to the tank tracks on
one TopMetal2 strap of the same length. The four tank tracks run on Metal4 in the order ip, in,
qp, qn, 2 um wide and equally long, with equal crossings. The centroid is not complete: the two
half-step units sit one column apart and the dummies are rows only.

`signoff run signoff/qcore.toml` on 9fa62de gives zero DRC errors, an LVS match and a C-only
extraction. Its planted faults (the trim sub-unit cell without its Via1, and the d4 and d3 buses
back at 0.6 um pitch without their vss tracks) fail LVS and `bank_dnl`. qcore is 187.3 x 232.2 um,
43,491 um2 (signoff's `qcore.area_um2`), with 2,606 fF of extracted wiring capacitance. The
extraction that the whole-circuit benches run is Magic's netlist with the drawn array's parallel
sub-units merged back into devices with m (`make extract`, `scripts/merge_parallel.py`), which
keeps every wiring capacitor and moved the cal figures at slow_cold by under 0.002 degrees and
0.002%. MOS sub-units drawn with source and drain either way round merge too, with the mean of
their junction areas and perimeters, so the merged device carries the same junctions in all.
Note that the kit draws its length and width mismatch once for each instance, not scaled by m,
so in the mismatch samples a merged tail or switch takes one length draw for all its sub-units.
That overstates the length mismatch of the merged coupling and core tails by the square root
of their sub-unit count (threshold and mobility mismatch do scale with m).

In that commit's extraction (`make extract`) the coupling between the tanks is 13 to 16 fF for each pair of nodes, and
C(ip,qp) + C(in,qn) - C(ip,qn) - C(in,qp) is -1.0 fF (it was +46.9 fF with I I Q Q | Q Q I I
columns). The four tank nodes carry 122.0 to 124.2 fF of wiring each. On the core bench at
midscale (extracted, untrimmed, run with the bias of f4900d0 before its last change) the lead is
88.0 degrees at tt and the swings of I and Q are 0.6% apart, against 99.3 degrees and 14% with
the earlier columns. Those figures predate the redrawn buses, and the core bench was not run at
midscale again for them.

The reach bench steps tank I through every code, and its largest differential nonlinearity is
0.30, 0.31 and 0.31 LSB at tt, slow_cold and fast_hot (row `bank_dnl`, 0.4 LSB at most), with
trim_reach 2.98%, 3.26% and 2.59% (the same qcore sign-off on 9fa62de, extracted). Before the
buses were redrawn the switched-node buses of neighbouring groups coupled by up to 19.7 fF in bank
I and 33.1 fF in bank Q, and the largest DNL was 1.95, 1.87 and 2.00 LSB, with the step from code
7 to code 8 the widest. Now the largest coupling between two groups of bank I is 0.40 fF
(`python3 design/bank_coupling.py build/extracted/qcore_merged.spice`). Bank Q's one gap between
a d4 and a d3 strap has no vss track (5.4 fF), since a track there pulled on bank I's plates and
took the reach at fast_hot under 2.5%, and the reference bank never switches either group.

## Design notes

### Calibration schedule

Each bit is tried over two clock cycles, which are the two chop states of the detector. In
phase A (chop and hold low) the code settles, and the comparator's series capacitors follow the
detector output while its inputs are tied to the reference. In phase B (both high) the linear
port is swapped and the inputs float, so the comparator sees twice the signal with the
detector's offset gone. The comparator fires at every falling edge, and the register uses only
the decision taken inside phase B. After bit 0 a check trial runs at the final code with the half
step off, so that the cal bench can read the lead there with the detector still on. With en at
1.5 ns and rising clock edges at 2 + 8k ns, as in the cal bench, the schedule is:

| Rising edge (ns) | pd | half_en | chop, hold | What happens |
|---|---|---|---|---|
| 2, 10 | 1 | 0 | 0 | synchroniser |
| 18 | 0 | 1 | 0 | detector wakes at midscale |
| 26, 34 | 0 | 1 | 0, then 1 | bit 4, phase A and phase B (decision at 38 ns) |
| 42 to 90 | 0 | 1 | 0, then 1 | bits 3 to 0, 16 ns each (decisions at 54, 70, 86 and 102 ns) |
| 106, 114 | 0 | 0 | 0, then 1 | check trial at the final code |
| 122 | 1 | 0 | 0 | cal_done rises and the state freezes |

Any low level of en or rst_n clears the enable synchroniser at once, and the synchroniser's
output clears the sequencer, so cal_done falls at once and a short drop of en between two edges
restarts the search once en is back. Because rst_n reaches only the synchroniser, both inputs are
asynchronous. The bridged outputs of the logic bench follow these edges by 0.19 ns, and cal_done
comes 120.7 ns after en (`python3 scripts/logic_bench.py` on 95caf8c, model). The flow times the
synchroniser's clear of the sequencer as recovery and removal checks.

The logic bench runs the register against the model and a detector that is chopped and sampled
as above. Its card, at the top of `scripts/logic_bench.py`, holds the detector's settling time
constant at tt and slow_cold (the draws take them in turn), the share of the previous phase step
left at the decision, the error of the first decision after wake-up, the residual offset, the
offset that the chopping cancels and the comparator's noise, each from the transistor run that
its comment names (the noise is an estimate from kT/C). Each of 200 draws has its own asymmetry
(the null runs from -4.4 to 35.2 codes), offsets and noise. The final code must be the code
nearest the null shifted by the draw's residual offset. A draw may end on the neighbour code
only when the null lies within the guard of the trial that decided that boundary, which is what
the card's residue, wake-up error and noise (4 sigma) can move that decision by. With the card of
c5d365a all 200 draws pass, 6 of them on the neighbour code within their guard, and over the
156 draws whose null lies inside the code range the quadrature error after calibration is
0.07 degrees on average, 1.21 degrees at 3 sigma about zero and 0.91 at worst
(`python3 scripts/logic_bench.py` on c5d365a, model). That meets the project row `logic_error`
(1.5 degrees) and misses its stretch row at 1.0 degree. Most of it is the rounding to a step of
about 1 degree, which alone gives 0.29 degrees at 1 sigma, and the rest the 0.28 degrees of
residual offset. A copy that truncates (half_en never on) fails 45 of the 200 draws with the
earlier card, and the planted inverted decision fails all 200. The bench takes about 35
CPU-seconds on this machine.

### Offset budget

The quadrature-error budget of the plan allows 2.55 degrees in all, of which 0.5 degrees for the
offset after the detector's switches and 0.3 for the linear port and comparator, both at
3 sigma. The detector chops its linear port, and each trial of the search takes the difference
of the two chop states on the comparator's sampling capacitors, so the detector's own offset
cancels. What is left is the comparator's offset and the mismatch between the two Gilbert cells,
each of which alone reads about 33 degrees from quadrature until the port swap cancels it.
`make offsets` runs `benches/offset.sp`, which searches the lead at which the decision flips at
the search's own instants, at 30 fixed seeds each at tt and slow_cold (schematic, c349173):

| Corner | Total mean / sigma / worst (deg) | Front end sigma (deg) | Comparator sigma (deg) | Total 3 sigma (deg) |
|---|---|---|---|---|
| tt | 0.01 / 0.245 / -0.50 | 0.23 | 0.09 | 0.73 |
| slow_cold | 0.01 / 0.281 / 0.70 | 0.24 | 0.11 | 0.84 |

Every sample is within the +/-0.8 degrees of the row `detector_offset`, which the sign-off runs
at 30 samples at tt and slow_cold. Before the chop the offset was 1.8 degrees at 1 sigma, mostly
from the switching pairs' duty cycle. The 3 sigma total is still above the 0.8 degrees of the
plan's two offset terms together. The group runs, the input capacitance and the comparator are
in `doc/design_benches.rst`.

### Calibration over asymmetry and mismatch

`make asymmetry-cal` runs the whole-circuit calibration with no mismatch from -2.5% to +2.5% on
tank I in 0.25% steps at tt and slow_cold, and judges each point against half a step plus
0.2 degrees (0.69 degrees at slow_cold, 0.70 at tt). On 93dc272 (redrawn bank, extracted qcore,
logic co-simulated) 38 of the 42 points end inside it (`doc/asymmetry_cal.csv`, plot in the
datasheet). The four misses stay in the table as listed misses, all with the lead below 90
degrees:

| Corner | Asymmetry | Error after calibration (deg) | Bound (deg) | Final code |
|---|---|---|---|---|
| slow_cold | +1.75% | -1.09 | 0.69 | 8 |
| slow_cold | -2.5% | -0.81 | 0.69 | 26 |
| tt | +2.5% | -0.81 | 0.70 | 4 |
| tt | -2.25% | -0.76 | 0.70 | 25 |

On c5d365a, before the bank's buses were redrawn, 33 points ended inside and the nine misses
reached 1.85 degrees, from steps that the switched-node buses of neighbouring groups made uneven
(the layout section above). With even steps the search itself is what is left. The errors lean
negative (mean -0.11 degrees at tt and -0.30 at slow_cold over the sweep), and at slow_cold and
+1.75% the bit-3 trial read 90.7 degrees at code 8, 12 ns after the code had jumped down from 16,
where the static lead at that code is 89.40 degrees. The tanks had not settled from the jump, so
the search kept bit 3 and could not reach code 7 (89.90 degrees). At slow_cold and -2.5% the bit-1
decision went against a lead 0.18 degrees from quadrature, inside the detector's residual offset.
The item stands in `signoff/pending` as `asymmetry_cal`. The two slow_cold points where the search
turned closest to the null in the sweep on c5d365a, -1.5% and +1%, are the project rows
`quad_error_turn_neg` and `quad_error_turn_pos` (0.16 and 0.05 degrees in this sweep).

`make cal-mc` on 93dc272 ran the whole circuit (extracted qcore, logic co-simulated) with +2% on
tank I at 20 mismatch seeds that no sign-off row draws (200001 to 200020). The error after
calibration is the lead of I over Q less 90 degrees (`doc/cal_mc.csv`):

| Corner | Mean (deg) | 3 sigma about the mean (deg) | Worst (deg) | Above 1.0 deg | Above 3.0 deg | No mismatch (deg) |
|---|---|---|---|---|---|---|
| tt | -0.24 | 1.66 | -1.65 | 2 of 20 | 0 of 20 | +0.29 |
| slow_cold | -0.62 | 1.56 | -1.67 | 4 of 20 | 0 of 20 | -0.15 |

Every run held a steady state after cal_done at 120.65 ns. The redrawn bank cut the 3 sigma at
slow_cold from 2.17 degrees (072a263) to 1.56 but left tt at 1.66, and the mean moved further
below zero. Seven of the eight parts above 0.9 degrees end on code 8, below the null, as the
slow_cold +1.75% point did, where the trials were read one by one. We take the same unsettled
bit-3 trial as their cause; the mismatch runs were not read trial by trial. The spread is about twice what the detector's offset gives on
its own (3 sigma 0.73 and 0.84 degrees). The same code-8 parts give the largest power-down
shifts, -0.134 degrees at slow_cold and -0.122 at tt, past the 0.1 degrees that `powerdown_shift`
holds without mismatch, since the check trial too reads the tanks while they still settle from
the last step. That stands in `signoff/pending` as `powerdown_shift_mismatch`. The 42 runs took
7,113 CPU-seconds and the asymmetry sweep 7,226, three runs of each at once, side by side.

The power-down shift stays within -0.055 and +0.022 degrees over the asymmetry sweep. It grows with the
last step of the code, because the check trial's window opens 6 ns after the final code is set
and the bank's off nodes are still settling then (about 0.01 degrees per ns at slow_cold), so the
figure holds some of the bank's settling as well as the power-down.

### Crossings

The shortest bench of each block was run once outside CI at the crossings that the
specification's ranges allow (`python3 design/ngrun.py --corner NAME ...`, on the schematic).
The detector bench (`benches/detector.sp`, chopped detector of c349173) gave:

| Crossing | Gain (V/rad) | CM phase margin (deg) | Residue (%) | Wake-up (deg) |
|---|---|---|---|---|
| slow_hot_low (ss, 1.14 V, 105 C) | 1.089 | 102.3 | 0.12 | 0.030 |
| fast_hot_low (ff, 1.14 V, 105 C) | 1.093 | 94.2 | 0.03 | 0.063 |
| slow_bcs_passives (ss, bcs res and cap, 1.14 V, -20 C) | 1.473 | 92.9 | 0.15 | 0.040 |
| fast_wcs_passives (ff, wcs res and cap, 1.26 V, 105 C) | 1.472 | 82.3 | 0.20 | 0.366 |
| fast_cold_high (ff, 1.26 V, -20 C) | 2.022 | 73.2 | 0.15 | 0.030 |

The gain holds 1 V/rad with at least 9% to spare, and a phase step leaves under 0.2% at the first
decision after it. The first decision after power-up misses its 0.1 degrees at fast_wcs_passives,
as it does at slow_cold (0.116), and stands in `signoff/pending`. The slow hot crossing is the
project row `detector_gain_hot` and the fast hot one at the low supply `detector_gain_crossings`.
The comparator decided +/-0.5 mV at tt, slow_cold and fast_hot; the crossings were not run for it.

The core bench ran unforced on the extracted qcore at the crossings (`python3 design/ngrun.py
--extracted --corner NAME benches/core.sp DIR`, bias as committed in 9cae384):

| Crossing | Frequency (GHz) | Weaker swing (Vpp) | Start-up (ns) | Forward Vbc (V) | Tail margin (mV) |
|---|---|---|---|---|---|
| slow_hot_low | 4.757 | 0.758 | 7.24 | 0.236 | 67 |
| fast_hot_low | 5.198 | 1.039 | 5.16 | 0.361 | 55 |
| fast_cold_high | 5.210 | 1.094 | 4.22 | 0.379 | 87 |
| slow_bcs_passives | 5.185 | 0.834 | 5.97 | 0.312 | 47 |
| fast_wcs_passives | 4.777 | 1.010 | 4.79 | 0.291 | 109 |

The tail margin is the lowest tail Vds of the transient less the tail's saturation voltage at
the operating point (`design/core_headroom.sp`, schematic). Before the bias change the forward
Vbc reached 0.440 V at fast_cold_high and 0.416 V at fast_hot_low, so the core tail reference
and the vbase margin came down, and those two crossings are now the project rows
`vbc_forward_cold_high` and `vbc_forward_hot_low` (fast_hot at -20 C, and at 1.14 V). The
forced wrong rotation gave way at 6 to 8 ns at the crossings. The trim codes stayed monotonic
(smallest step 3.34 fF), the reach on the extraction was at least 2.95% (fast_hot_low) and the
tank Q 7.4 to 7.8 extracted. Two figures fell below the first cut's records without failing a
row: the coupling pair's lead is 40.3 degrees at slow_hot_low (46.5 was the first cut's lowest,
and 33 to 37 degrees let a wrong rotation hold) and the bank's Q at full code is 5.4 there. The
runs and their commands are in `doc/design_benches.rst`.

## Use

Two commands run the main job and the tests on a fresh machine:

```
make typical     # one calibration at tt with +2% on tank I, printing its figures
make test        # the measurement, netlist and logic tests (pytest)
```

`make typical` builds the Python environment, the logic and the model, draws and extracts qcore,
then runs one calibration at tt with +2% on tank I (`--samples 0`, no mismatch). It takes about
200 CPU-seconds, three to four minutes of one core, and prints one line of figures from the cal
post script, then signoff's verdict on each row that the run bears on. Those lines say "met on
the schematic" because the bias, detector, comparator and inductors are schematics, even though
qcore is its extraction, and the run ends with "Not a sign-off", since only `signoff run` signs
off. The figures, with what the same run printed in the sign-off of 90c2ed2:

| Figure | Meaning | tt, +2% |
|---|---|---|
| `kick_density_pa` | noise current of the start-up kick across each tank at 5 GHz (pA/rtHz), from .noise before the transient | 6.68575 |
| `tank_i_90_ns` | enable to tank I holding 90% of its amplitude (ns) | 5.284 |
| `tank_q_90_ns` | the same for tank Q (ns) | 4.920 |
| `window_open_ns` | enable to the detector's wake-up, pd falling (ns) | 16.659 |
| `startup_ns` | the later of the two start-up times (ns) | 5.284 |
| `untrimmed_error_deg` | distance of the lead from 90 degrees at midscale, half step on, 8 to 16 ns after pd falls | 9.260 |
| `untrimmed_lead_deg` | that lead, signed (deg) | 80.740 |
| `held_swing_drift_pct` | change of the weaker swing between the two halves of the held window (%) | 0.003 |
| `held_phase_drift_deg` | change of the lead between the two halves (deg) | 0.0006 |
| `held_current_drift_pct` | change of the supply current between the two halves (%) | 0.069 |
| `swing_change_pct` | change of the weaker swing from the 6 ns before cal_done to the held state (%) | 0.520 |
| `quad_error_deg` | the headline: distance of the held lead from 90 degrees, detector down | 0.293 |
| `lead_deg` | held lead of I over Q (deg) | 90.293 |
| `rotation` | 1 while I leads Q | 1 |
| `code_final` | held code, 16 at midscale | 5 |
| `cal_done_ns` | enable to cal_done (ns) | 120.649 |
| `power_mw` | supply power held after calibration, the IP's supply and its reference current (mW) | 8.044 |
| `amp_imbalance_pct` | difference of the I and Q swings held (%) | 0.934 |
| `freq_ghz` | held frequency (GHz) | 4.9166 |
| `standby_mw` | supply power with en low, before enable (mW) | 1.2576 |
| `check_lead_deg` | lead over the last 10 ns of the check trial, final code, half step off, detector on (deg) | 90.294 |
| `powerdown_shift_deg` | held lead minus that check lead, what the power-down alone moves (deg) | -0.001 |

A newcomer should expect the search to end on code 5 at tt with +2% on tank I, the error after
calibration well under a degree and the three drift figures near zero. A run that stops
with "cal_post:" and a reason has failed one of the checks of the held state or the check trial,
and prints no figure after that point.

The project needs `signoff`, the sign-off command installed on these machines, besides ngspice
with XSPICE, Icarus Verilog, Verilator, OpenVAF, Yosys, OpenROAD with OpenROAD-flow-scripts
(`$FLOW_HOME`, platform ihp-sg13g2), KLayout with its Python module, Magic, Netgen, GNU make and
Python 3 with its venv module. `make deps` makes a virtual environment under build/ and installs
numpy, scipy and pytest there (matplotlib too for the plots), because a distribution's own python3
refuses pip, and the Makefile puts that environment first on PATH. `make signoff` runs `signoff run signoff/berquadcal.toml`, and
`signoff run signoff/qcore.toml` signs off the drawn core. Only a run whose last line is SIGNOFF
PASS is signed off. Until the whole specification is built the whole-circuit run ends SIGNOFF
OPEN, and every row, cell or fault that is not met or not built stands in `signoff/pending`
with its reason. CI (`.ci/run`) installs the venv module and Verilator from Debian where they are missing, makes
the virtual environment, stops with a message naming any other tool that is missing, builds the logic, the
model, the layout and its extraction, runs `make test` and both sign-offs, and prints
`signoff/pending`.

Design benches outside the sign-off are make targets with `CORNER=tt|slow_cold|fast_hot`:
`trim-codes`, `coupling-ac`, `tank-ac`, `comparator-bench`, `detector-bench`, `detector-cin`,
`detector-load`, `offsets`, `offset-groups`, `wrong-rotation` and `seeds`, and without a corner
`asymmetry-sweep`, `asymmetry-cal`, `cal-mc`, `flow`, `reset-test`, `logic-bench` and `plots`. `make model-card` writes the
logic bench's model card from the model bench at tt, and `make datasheet-table RUN=commit` the
datasheet's table from a whole sign-off run. `design/model_crossings.py` runs the model and
phase-noise benches at the crossings. They run in `build/design/` on the schematic, except
`wrong-rotation` and `seeds`, which run the core bench on qcore's extraction. The design
benches and their results are in `doc/design_benches.rst`, the design review's findings in
`doc/design_review.rst` and the failures met on the way in `doc/failures.rst`.

## Simulation time

Machines differ by more than twice, so the cost is budgeted as CPU time against the first cut's
calibration run on the same machine: the cal bench of 53864be at slow_cold with +2% on tank I
(`signoff sim signoff/berquadcal.toml cal --corner slow_cold --at asym=0.02 --samples 0` in a
clone of 53864be, one thread). The budget for a whole sign-off is ten such runs. The reference
and the whole sign-off ran side by side on one 8-core machine, and the figures are user CPU time
from `/usr/bin/time`:

| Run | CPU time | First-cut runs |
|---|---|---|
| First cut's cal bench, slow_cold, +2% on tank I (53864be) | 481.1 s | 1.00 |
| Whole `signoff run signoff/berquadcal.toml` (90c2ed2) | 5,210 s (42 s system, 13 min 56 s wall) | 10.8 |
| The same on 072a263, before the two cheaper benches below, beside its own reference run (546.8 s) | 6,600 s | 12.1 |

The whole sign-off is still over its budget, and it stands in `signoff/pending` as
`signoff_cost`. The reference itself read 464 to 547 s in three runs on the same machine that day,
so the ratio is good to about 10%. By the wall time of its runs on 90c2ed2, the 17 cal runs (five
without mismatch and twelve mismatch samples that the locked rows draw) take 58% of it, the 60
offset samples 15%, the core bench 7%, the detector bench 6%, the model and phase-noise benches 8%
together and the three fault reruns most of the rest. The logic bench, the reset test and the flow
take under 2% together. Single runs on the same machine, each beside other simulations: a cal run
170 to 220 s, a detector run 67 s, the model bench 95 s and the phase-noise bench 59 s a corner,
an offset sample 16.8 s and a core run 66 s.

Three cheaper settings were tried, each on a design copy against the bench as it stood:

| Change | Saving | Figures against the finer steps | Taken |
|---|---|---|---|
| Model's drive benches at 2 ps steps, not 1 ps | 36% of the model and phase-noise benches | card values within 0.1% at tt, agreement 2.93% against 2.87%, phase noise within 0.01 dB | yes |
| Detector bench at 20 ps steps, not 10 ps | 53% of the detector bench | gain 1.4 to 2.2% lower at slow_cold and fast_hot (on the safe side of its minimum), wake-up within 0.006 degrees | yes |
| Offset bench at 20 ps steps, not 12.5 ps | 20% of the offset rows | the same five offsets at slow_cold, but at tt all five moved by -0.2 degrees | no |

The cal bench's step is set by its accuracy (below), and it has no setting left that saves as much
as the gap of about 400 CPU-seconds without moving its figures.

The cal bench takes trapezoidal steps of at most 4.5 ps with reltol 1e-3, abstol 1e-9 and vntol
1e-5, holds each kick draw for 100 ps, stops the kick at 12 ns once the tanks have started, and
ends at 138 ns, the least that leaves 10 ns of held state after cal_done at about 121 ns. A run
at tt on 072a263 with ngspice's `rusage` took 31,261 time points, 22 rejected, 3.2 Newton
iterations a point and 1,586 equations, and spent 81% of its time loading devices, of which 297
are PSP transistors (154 in the extracted qcore, 100 in the detector, 52 in the comparator). The
first cut spent its time on 129,551 time points, most of them forced by the kick's breakpoints
every 10 ps. The cheaper settings were checked on a777ba6's circuit (extracted qcore) at
slow_cold with +2% on tank I. The same cal bench with the first cut's settings (gear, reltol
1e-4, 2 ps steps, a kick draw every 10 ps for the whole record) gave 0.041 degrees after
calibration and 4.7416 GHz, and the bench as it stands gave 0.049 degrees and 4.7384 GHz, so
0.008 degrees and 0.067% apart against the allowed 0.05 degrees and 0.1%. Both ended on code 7.
At 5 ps steps the frequency was 0.101% apart, which is why the step is 4.5 ps.

Each bench's `minutes` keeps at least 2.5 times its slowest run in the sign-off of 072a263, the
slower of the two (cal 311 s of wall time against 20 minutes). `make asymmetry-sweep` (26 model
bench runs), `make asymmetry-cal` and `make cal-mc` (42 cal runs each, 7,100 to 9,300
CPU-seconds) are outside CI.

The whole `.ci/run`, in a fresh clone of 65d4345 with CI=true, an empty HOME and only the
system PATH (so python3 is the distribution's own, which refuses pip), passed in 17 minutes 23
seconds on the same 8-core machine, alone, and used 5,861 CPU-seconds of user time and 70 of
system time, build, tests and both sign-offs included (b16e9f9 took 6,414 and 74 in 19 minutes
12 seconds the same way). berquadcal ended SIGNOFF OPEN with only pending items failing, and
qcore SIGNOFF PASS. On a 2-core machine at half this speed that is an estimated 99 to 108 minutes
if both cores stay busy, and somewhat more with the last long runs alone, which is inside the
120-minute limit with little room and far over the 30 minutes that CI aims at.
