berquadcal datasheet
====================

berquadcal is a 5 GHz quadrature LC oscillator for the half-rate clock recovery of a 10 Gb/s
optical receiver, built as hard IP on IHP SG13G2. Two npn13G2 LC cores are held in quadrature by
two degenerated coupling pairs. At start-up a 5-bit successive-approximation search trims the
capacitance of tank I until a quadrature detector reads zero, then it powers the detector and
comparator down and holds the code. The headline figure is the quadrature error left once the
detector is off: at most 3 degrees with a 2% capacitor asymmetry and fixed-seed mismatch.

The drawn core (both LC cores, both coupling pairs and both trim banks) is qcore. The bias,
detector, comparator and the two 1.5 nH inductors are schematics, and the calibration logic is
synthesisable SystemVerilog.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.2 V, 1.14 to 1.26 V
   * - iref
     - input
     - 50 uA reference current, sunk into the bias (the bench feeds it through 1 kohm)
   * - clk
     - input
     - 125 MHz calibration clock, CMOS levels
   * - rst_n
     - input
     - reset of the logic, asynchronous, active low
   * - en
     - input
     - enable, asynchronous (synchronised inside), active high
   * - ip, in, qp, qn
     - output
     - differential I and Q at the tanks, each to be loaded by one CML buffer input (an sg13_lv
       pair of 8/0.13 um devices with a 1 mA tail in the benches)
   * - code[4:0]
     - output
     - trim code, offset binary, 10000 at midscale
   * - cal_done
     - output
     - high once the code is held

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - Supply
     - 1.14 to 1.26 V
   * - Junction temperature
     - -20 to 105 C
   * - Process
     - SG13G2 tt, ss and ff MOS with typical, worst and best resistors, MIM capacitors and HBTs
   * - Reference current
     - 50 uA
   * - Calibration clock
     - 125 MHz
   * - Tank asymmetry that the trim removes
     - about +/-2.5% of the tank capacitance (2.59% reach at worst on the drawn core)

Power-up and calibration
------------------------

The bias is always on. Release reset with en low, then raise en. The tails switch on at once, so
both tanks reach 90% of their amplitude within about 6 ns. The logic counts clock edges from the
first one that sees en:

.. code-block:: text

   edge        1   2   3   4   5   6   7   8   9  10  11  12  13  14  15  16
   en       _/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
   detector  off  off |on .....................................................| off
   chop     _____________|‾‾‾|___|‾‾‾|___|‾‾‾|___|‾‾‾|___|‾‾‾|___|‾‾‾|_____________
   code      10000 ..............| b4 ...| b3 ...| b2 ...| b1 ...| b0 ...| held
   half step off ... on .......................................| off ...........
   cal_done ____________________________________________________________/‾‾‾‾‾‾‾
             sync     wake   trial 4 trial 3 trial 2 trial 1 trial 0 check

Edges 1 and 2 synchronise en. Edge 3, about 16 ns after en, powers the detector and comparator up
and switches the half step on. Each bit from the MSB down is then tried over two clock cycles,
which are the two chop states of the detector. In the first the code settles and the comparator's
sampling capacitors follow the detector output. In the second the detector's linear port is
swapped, so the comparator sees twice the signal with the detector's own offset gone, and it
decides on the falling clock edge. The logic keeps the bit at the next rising edge when tank I
still needs capacitance. After bit 0 a check trial runs at the final code with the half step
off, and the edge that ends it (edge 16, about 121 ns after en) raises cal_done and powers the
detector and comparator down. The state then freezes until en falls, and the oscillator runs on
with the code held.

Any low level of en, however short, clears the logic at once: cal_done falls, the code returns to
midscale, and the search starts again two edges after en returns. Lowering en also stops the
tails. With en low the circuit draws 1.26 mW at tt (the bias and the detector's bias lines),
which is the standby figure.

.. image:: cal_transient.png

The plot is the calibration at tt with +2% on tank I, from the cal bench of the sign-off run of
90c2ed2 (transistors with the extracted qcore, logic co-simulated), drawn by ``make plots``. The
code ends on 5 and the error held after cal_done is 0.293 degrees.

Performance
-----------

Every row of the specification and every project row, with its least, typical and greatest
figure over the corners and mismatch samples it runs at, and where the figure comes from, from
``signoff run signoff/berquadcal.toml`` on 90c2ed2, which ended SIGNOFF OPEN with one project row
on the pending list (``detector_wakeup``, 0.116 degrees at slow_cold against 0.1). Every binding
row is met. The amplitude imbalance after calibration is a stretch row and is missed (3.75% at
slow_cold, sample 2, against 2%), and so is the logic bench's stretch row (1.21 degrees at 3 sigma against
1.0). The
corners are tt, slow_cold (ss, 1.14 V, -20 C, worst passives and HBTs) and fast_hot (ff, 1.26 V,
105 C, best passives and HBTs). Typical is the tt figure without mismatch, or the median of the
tt samples where the row runs only with mismatch. "Transistors" means the circuit simulated in
ngspice with qcore from its extracted layout (Magic's C-only extraction, parallel sub-units
merged) and the other blocks as schematics. "Model" means the Verilog-A model of the amplitude
and phase equations with its parameters from block benches at the same corner.

.. include:: datasheet_rows.rst

.. image:: corners.png

Model and phase noise
---------------------

The model (``model/qvco.va``) carries the two amplitudes and the lead of I over Q as its states.
Each tank has its own capacitance and loss, each core its first-harmonic conductance and its
relaxation parameter mu_o at the coupled amplitude, and each link its coupling Gmc exp(j phi_c)
with its compression mu_c. The ``model`` bench measures them at the corner: each tank's AC
admittance on the whole circuit with the cores off, and the drawn core driven one tank at a time
at seven amplitudes, which gives the core's conductance and the link from that tank. It then runs
the model and the transistor core at midscale with +2% on tank I, and ``agreement_pct`` compares
the two untrimmed errors.

.. list-table:: Model parameters and agreement (model bench, sign-off run of 90c2ed2)
   :header-rows: 1
   :name: model-parameters

   * - Corner
     - G_L I / Q (mS)
     - mu_o I / Q
     - Gmc Q to I / I to Q (mS)
     - phi_c Q to I / I to Q (deg)
     - mu_c Q to I / I to Q
     - Model error (deg)
     - Transistor error (deg)
     - Agreement (%)
   * - tt
     - 2.702 / 2.663
     - 0.309 / 0.282
     - 1.372 / 1.463
     - 39.2 / 39.9
     - 0.306 / 0.280
     - -9.39
     - -9.84
     - 4.6
   * - slow_cold
     - 2.897 / 2.854
     - 0.353 / 0.331
     - 1.454 / 1.541
     - 38.4 / 39.2
     - 0.276 / 0.252
     - -9.36
     - -9.51
     - 1.6
   * - fast_hot
     - 2.529 / 2.494
     - 0.318 / 0.299
     - 1.297 / 1.387
     - 39.6 / 40.2
     - 0.296 / 0.271
     - -9.65
     - -10.26
     - 5.9

.. image:: asymmetry_sweep.png

``make asymmetry-sweep`` runs the same bench from -3% to +3% at tt and slow_cold. On f7ce0f8 the model stayed within 0.41 degrees of the transistors at
every point, and within 4% wherever the error is over 1.8 degrees. The two points at -0.5% miss
25% (137.6% at tt, 56.4% at slow_cold) only because both errors are under 0.12 degrees there,
0.08 and 0.06 degrees apart. The transistor curve crosses zero near -0.48%, not at 0, because
midscale leaves half a step more on tank I and the drawn layout adds about a degree of its own.
The sweep ran before the pair benches gained their 0.1 V drive point (7cac1e6), which moved the
model's error at tt and +2% from -9.77 to -9.63 degrees, and it has not been run again since.

The phase noise is a Leeson estimate. ``.noise`` of the whole circuit, biased at midscale with
both cores on and the detector down, gives the white noise current across tank I, which holds the
tank loss, the core and coupling devices, the poly resistors (checked against 4kTR in the same
bench) and the buffer loads. The single tank's Leeson form is halved for the two locked tanks and
raised by the AM-to-PM term 1 + (mu_c/mu_o)^2 tan^2(psi) of the reference paper's noise spectrum
(Section V, its equation 23), with tan(psi) the quadrature part of the coupling over the loss.

.. image:: phase_noise.png

At 1 MHz the estimate is -107.30 dBc/Hz at tt, -106.83 at slow_cold and -107.64 at fast_hot
(sign-off run of 90c2ed2), and -106.2 at the worst crossing (``design/model_crossings.py`` on
f75a15c, before the detector was chopped). The planted fault of the bias (the
core's mirror copy at a third of its width) moves it to -99.2 to -91.2 dBc/Hz, which the sign-off
catches.

The estimate leaves out what ngspice cannot give without a periodic noise analysis. The core's
devices are taken at their balanced operating point, where the base noise sees the pair's full
gain, so the noise factor of 11 to 19 is likely an overestimate of the switched pair's. Left out
altogether are flicker noise and its upconversion, the tail noise that the switching pair mixes
down from twice the carrier, the coupling phase in the AM-to-PM term (the paper's analysis has
none), and the noise of the powered-down detector's bias lines. Below about 1 MHz the real
spectrum will rise faster than the 20 dB per decade shown.

Crossings
---------

Each block's shortest bench was run once outside CI at the crossings of the specification's
ranges. The full tables and their commands are in the design benches document and the README.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Frequency (GHz)
     - Weaker swing (Vpp)
     - Detector gain (V/rad)
     - Agreement (%)
     - Phase noise at 1 MHz (dBc/Hz)
   * - slow_hot_low (ss, 1.14 V, 105 C)
     - 4.757
     - 0.758
     - 1.089
     - 3.5
     - -106.2
   * - fast_hot_low (ff, 1.14 V, 105 C)
     - 5.198
     - 1.039
     - 1.093
     - 16.0
     - -107.3
   * - fast_cold_high (ff, 1.26 V, -20 C)
     - 5.210
     - 1.094
     - 2.022
     - 9.4
     - -107.7
   * - slow_bcs_passives (ss, best passives, 1.14 V, -20 C)
     - 5.185
     - 0.834
     - 1.473
     - 1.5
     - -106.6
   * - fast_wcs_passives (ff, worst passives, 1.26 V, 105 C)
     - 4.777
     - 1.010
     - 1.472
     - 1.2
     - -108.5

Frequency and swing come from the core bench on the circuit of 9cae384, the detector gain from
the chopped detector's bench on c349173 (one chop state, 0.6 Vpp per tank, schematic), and the
agreement and phase noise from ``design/model_crossings.py`` on f75a15c, before the model
measured its pairs in place and before the detector was chopped. The core, model and phase-noise
benches were not run again at the crossings with the chopped detector.

Mismatch and offset
-------------------

The detector chops its linear port and the search takes the difference of the two chop states,
so the detector's own offset cancels and what is left is the comparator's and the mismatch
between the two Gilbert cells. ``make offsets`` reads the offset of detector and comparator
together at the search's own instants over 30 fixed seeds (schematic, c349173):

.. list-table::
   :header-rows: 1

   * - Corner
     - Mean (deg)
     - Sigma (deg)
     - 3 sigma about the mean (deg)
     - Worst (deg)
   * - tt
     - 0.01
     - 0.245
     - 0.73
     - -0.50
   * - slow_cold
     - 0.01
     - 0.281
     - 0.84
     - 0.70

Before the chop it was 1.8 degrees at 1 sigma. The sign-off holds every one of its own 30 samples
at tt and slow_cold within +/-0.8 degrees (row ``detector_offset``).

The whole calibration was run over 20 mismatch seeds that no sign-off row draws (200001 to
200020), with +2% on tank I, on the extracted qcore with the logic co-simulated (``make cal-mc`` on
93dc272, ``doc/cal_mc.csv``). The error is the lead of I over Q less 90 degrees after cal_done:

.. list-table::
   :header-rows: 1

   * - Corner
     - Mean (deg)
     - 3 sigma about the mean (deg)
     - Worst (deg)
     - Above 1.0 deg
     - Above 3.0 deg
   * - tt
     - -0.24
     - 1.66
     - -1.65
     - 2 of 20
     - 0 of 20
   * - slow_cold
     - -0.62
     - 1.56
     - -1.67
     - 4 of 20
     - 0 of 20

Every part stays inside the 3.0-degree limit, but the spread is about twice what the offset
above gives, and the worst parts all end on code 8 with the lead below 90 degrees. The same parts
move by up to -0.134 degrees at power-down (slow_cold), more than the 0.1 degrees held without
mismatch.

Over asymmetry, with no mismatch, the calibration was run from -2.5% to +2.5% on tank I in 0.25%
steps (``make asymmetry-cal`` on 93dc272, extracted qcore, logic co-simulated,
``doc/asymmetry_cal.csv``). The plot gives the error after calibration beside the untrimmed one:

.. image:: asymmetry_cal.png

38 of the 42 points end within half a step plus 0.2 degrees of quadrature (0.69 degrees at
slow_cold, 0.70 at tt). The four others end 0.76 to 1.09 degrees below it, the worst at
slow_cold and +1.75%. Both figures are open items, described below.

Area
----

.. list-table::
   :header-rows: 1

   * - Part
     - Area (um2)
     - Source
   * - qcore (both cores, both coupling pairs, both banks)
     - 43,491 (187.3 x 232.2 um)
     - drawn, ``signoff run signoff/qcore.toml`` on 9fa62de (``qcore.area_um2``)
   * - sar_cal
     - 1,727 of standard cells in a 3,919 um2 core
     - routed by the ``flow`` bench on sg13g2_stdcell
   * - bias
     - about 10,000
     - estimate: 6,400 um2 of device area in the schematic (mostly the decoupling cap_cmim)
       and half as much again for routing
   * - quad_detector
     - about 8,000
     - estimate: 5,400 um2 of device area in the schematic and half as much again
   * - comparator
     - about 400
     - estimate
   * - two inductors
     - about 125,000
     - estimate: a 1.5 nH centre-tapped spiral with a Q of 10 at 5 GHz needs about 200 um
       across, 250 x 250 um each with its keep-out (the PDK has no inductor cell)
   * - total
     - about 190,000
     - estimate

Logic
-----

sar_cal is synthesisable SystemVerilog (``rtl/sar_cal.sv``). In the sign-off run of 90c2ed2:

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - Logic bench: sar_cal in Verilator against the model and a chopped detector sampled as on
       silicon (settling, residue, wake-up error, residual offset and noise from the transistor
       runs, comparator firing on the falling edge), 200 draws with nulls from below code 0 to
       above 31
     - 0 failures; 3 sigma about zero of the error after calibration 1.21 degrees over the 156
       draws whose null lies inside the code range, 0.91 at worst; cal_done 120.7 ns after en
   * - Reset test in Icarus, every register unknown at the start, reset at power-up and during
       the bit trials, short drops of en mid-search and after cal_done, on the RTL and on the
       synthesised netlist
     - 0 unknown outputs on both (a planted copy with a register left out of reset gives 40 on both)
   * - Stock OpenROAD flow on sg13g2_stdcell at 125 MHz, OpenSTA on the routed design with its
       extracted parasitics, one library corner at a time, 5% derate, recovery and removal of
       the synchroniser's clear included
     - setup slack 1.330 ns, hold slack 0.151 ns, recovery 6.710 ns and removal 0.157 ns at worst,
       0 routing violations
   * - Planted logic fault (an inverted decision)
     - caught by the logic bench

The worst setup path runs from cmp, which the comparator sets on the falling edge, into the code
register. en and rst_n are asynchronous: either clears the enable synchroniser at once, and the
synchroniser's output clears the sequencer, released on a clock edge.

Open items
----------

The project's pending list holds five items. The first decision after power-up reads 0.116
degrees from its settled value at slow_cold, against the project row's 0.1 degrees, because the
detector's common-mode loop is still settling 16 ns after wake-up. The detector's input
capacitance still changes at power-down, by up to 1.61 fF per node and 0.42 fF per tank, against
the rule that it must not change. The search's bit-3 trial reads the tanks 12 ns after the code
has jumped by 8 steps, before they have settled, so at some asymmetries and parts the search keeps
a bit that it should drop and ends up to about 1.7 degrees below quadrature (four of 42 points of
the asymmetry sweep past their bound, and the code-8 parts of the mismatch runs). Those parts
also move by up to 0.134 degrees at power-down. Finally, the whole sign-off costs more CPU time
than its budget of ten first-cut calibration runs. Every binding row still holds with margin, but
an integrator should expect up to about 2 degrees on unlucky parts. The amplitude imbalance after
calibration (2.82% against 2%) and the logic bench's error at 3 sigma (1.21 against 1.0 degrees) are stretch rows and are missed.
