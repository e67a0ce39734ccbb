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
     - about +/-2.5% of the tank capacitance (2.62% reach at worst on the drawn core)

Power-up and calibration
------------------------

The bias is always on. Release reset with en low, then raise en. The tails switch on at once, so
both tanks reach 90% of their amplitude within about 6 ns. The logic counts clock edges from the
first one that sees en:

.. code-block:: text

   edge        1   2   3   4   5   6   7   8   9  10  11  12  13  14  15
   clk       _|‾|_|‾|_|‾|_|‾|_|‾|_|‾|_|‾|_|‾|_|‾|_|‾|_|‾|_|‾|_|‾|_|‾|_|‾|_ ...
   en       _/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
   detector  off  off |on ................................................| off
   code      10000 ......................| b4 ....| b3 ....| b2 ....| b1 | b0 held
   cal_done _____________________________________________________________/‾‾‾‾‾
             sync     settle    trial 4   trial 3   trial 2   trial 1   trial 0

Edges 1 and 2 synchronise en. Edge 3, about 16 ns after en, powers the detector and comparator up
and switches the half step on, and the detector then settles at midscale for two cycles. Each
bit from the MSB down is tried for two cycles: the comparator decides on the falling clock edge,
and the logic keeps the bit at the next rising edge when tank I still needs capacitance. The edge
that decides bit 0 (edge 15, about 112 ns after en) raises cal_done, powers the detector and
comparator down and removes the half step. The state then freezes until en falls, and the
oscillator runs on with the code held. Lowering en returns the logic to midscale and stops the
tails.

.. image:: cal_transient.png

The plot is the calibration at tt with +2% on tank I, from the cal bench of the sign-off run of
7cac1e6 (transistors with the extracted qcore, logic co-simulated), drawn by ``make plots``. The
code ends on 7 and the error held after cal_done is 0.375 degrees.

Performance
-----------

Every row of the specification and every project row, with its least, typical and greatest
figure over the corners and mismatch samples it runs at, and where the figure comes from, from
``signoff run signoff/berquadcal.toml`` on 7cac1e6, which ended SIGNOFF PASS. Every binding row
is met. The amplitude imbalance after calibration is a stretch row and is missed (3.79% at
fast_hot, sample 2, against 2%). The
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

.. list-table:: Model parameters and agreement (model bench, sign-off run of 7cac1e6)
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
     - 2.766 / 2.728
     - 0.313 / 0.292
     - 1.404 / 1.466
     - 39.7 / 40.2
     - 0.291 / 0.275
     - -9.63
     - -9.88
     - 2.6
   * - slow_cold
     - 2.965 / 2.921
     - 0.355 / 0.341
     - 1.486 / 1.543
     - 38.8 / 39.4
     - 0.261 / 0.246
     - -9.68
     - -9.64
     - 0.5
   * - fast_hot
     - 2.595 / 2.562
     - 0.321 / 0.303
     - 1.328 / 1.393
     - 40.0 / 40.5
     - 0.281 / 0.263
     - -9.86
     - -10.23
     - 3.6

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

At 1 MHz the estimate is -107.05 dBc/Hz at tt, -106.53 at slow_cold and -107.33 at fast_hot
(sign-off run of 7cac1e6), and -106.2 at the worst crossing. The planted fault of the bias (the
core's mirror copy at a third of its width) moves it to -96.5 to -89.3 dBc/Hz, which the sign-off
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
     - 1.140
     - 3.5
     - -106.2
   * - fast_hot_low (ff, 1.14 V, 105 C)
     - 5.198
     - 1.039
     - 0.868
     - 16.0
     - -107.3
   * - fast_cold_high (ff, 1.26 V, -20 C)
     - 5.210
     - 1.094
     - 1.965
     - 9.4
     - -107.7
   * - slow_bcs_passives (ss, best passives, 1.14 V, -20 C)
     - 5.185
     - 0.834
     - 4.354
     - 1.5
     - -106.6
   * - fast_wcs_passives (ff, worst passives, 1.26 V, 105 C)
     - 4.777
     - 1.010
     - 0.883
     - 1.2
     - -108.5

Frequency, swing and detector gain come from the core and detector benches on the circuit of
9cae384 and eda923c, the agreement and phase noise from ``design/model_crossings.py`` on f75a15c,
before the model measured its pairs in place. The detector gain misses 1 V/rad at both fast hot
crossings, which is an open item.

Mismatch and offset
-------------------

The calibration rows run three fixed-seed mismatch samples at each corner. The detector and
comparator offset, read at 30 fixed seeds with ``make offsets`` (schematic), is 1.78 degrees
sigma at tt and 1.81 at slow_cold, about four times the 0.5 degrees (3 sigma) that the error
budget sets for it. The switching pairs give 2.42 degrees of it. The three samples after
calibration stay under 3 degrees, but other draws have less margin. The README has the full
budget.

Area
----

.. list-table::
   :header-rows: 1

   * - Part
     - Area (um2)
     - Source
   * - qcore (both cores, both coupling pairs, both banks)
     - 42,836 (187.3 x 228.7 um)
     - drawn, ``signoff run signoff/qcore.toml`` on d2d0e88 (``qcore.area_um2``)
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

sar_cal is synthesisable SystemVerilog (``rtl/sar_cal.sv``). In the sign-off run of 7cac1e6:

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - Logic bench: sar_cal in Verilator against the model, a detector and comparator model with
       offsets of 1.78 degrees sigma, 45 asymmetries with nulls from below code 0 to above 31
     - 0 failures; every final code within 0.49 steps of the model's null; cal_done at most
       115.2 ns after en
   * - Reset test in Icarus, every register unknown at the start, reset at power-up and during
       the bit trials, on the RTL and on the synthesised netlist
     - 0 unknown outputs on both (a planted copy with a register left out of reset gives 4 and 1)
   * - Stock OpenROAD flow on sg13g2_stdcell at 125 MHz, OpenSTA on the routed design with its
       extracted parasitics, one library corner at a time, 5% derate
     - setup slack 1.252 ns (slow) and 1.551 ns (fast), hold slack 0.252 ns (slow) and 0.151 ns
       (fast), 0 routing violations
   * - Planted logic fault (an inverted decision)
     - caught by the logic bench

The worst setup path runs from cmp, which the comparator sets on the falling edge, into the code
register. The SDC treats en as asynchronous and times rst_n's recovery and removal.

Open items
----------

Five figures of the detector stand open in the project's pending list, each with its best
figure and three recorded attempts: its offset (above), its gain at the fast hot crossings
(0.868 V/rad), its wake-up time (26.8 ns), its settling near latch at the slow cold corners (38%
of a step left) and the change of its input capacitance at power-down (up to 1.02 fF per node).
None is a row of the sign-off, which passes, but an integrator should know them. The amplitude
imbalance after calibration is a stretch row and is missed at fast_hot (3.79% against 2%).
