Design benches
==============

These benches run outside the sign-off, as make targets, on the schematic with estimated wire
loads. Each result names the command that made it. They were run once on the first cut and are
not repeated by CI.

Trim bank
---------

``make trim-codes CORNER=...`` holds both tank nodes at vdd, sets each code with the half steps
off, and reads the capacitance from tank node p to AC ground at 5 GHz. The n side is the same.
Every group is a whole number of one sub-unit, so the steps are equal to within the difference
between the LSB sub-units' and the MSB's driver loading (about 4%), and the midscale step
(01111 to 10000) is positive at every corner.

.. list-table:: Capacitance per tank node (fF)
   :header-rows: 1

   * - Code
     - tt
     - slow_cold
     - fast_hot
   * - 00000
     - 56.32
     - 57.59
     - 54.11
   * - 00001
     - 59.10
     - 60.72
     - 56.54
   * - 00010
     - 62.11
     - 64.09
     - 59.18
   * - 00011
     - 64.89
     - 67.22
     - 61.61
   * - 00100
     - 67.90
     - 70.57
     - 64.25
   * - 00101
     - 70.67
     - 73.71
     - 66.68
   * - 00110
     - 73.68
     - 77.07
     - 69.32
   * - 00111
     - 76.46
     - 80.21
     - 71.75
   * - 01000
     - 79.40
     - 83.48
     - 74.36
   * - 01001
     - 82.18
     - 86.61
     - 76.79
   * - 01010
     - 85.19
     - 89.98
     - 79.43
   * - 01011
     - 87.97
     - 93.11
     - 81.86
   * - 01100
     - 90.98
     - 96.46
     - 84.50
   * - 01101
     - 93.75
     - 99.60
     - 86.93
   * - 01110
     - 96.76
     - 102.96
     - 89.57
   * - 01111
     - 99.54
     - 106.10
     - 92.00
   * - 10000
     - 102.36
     - 109.21
     - 94.52
   * - 10001
     - 105.14
     - 112.35
     - 96.96
   * - 10010
     - 108.15
     - 115.71
     - 99.59
   * - 10011
     - 110.93
     - 118.85
     - 102.03
   * - 10100
     - 113.93
     - 122.20
     - 104.67
   * - 10101
     - 116.71
     - 125.33
     - 107.10
   * - 10110
     - 119.72
     - 128.70
     - 109.74
   * - 10111
     - 122.50
     - 131.83
     - 112.17
   * - 11000
     - 125.44
     - 135.10
     - 114.77
   * - 11001
     - 128.22
     - 138.24
     - 117.20
   * - 11010
     - 131.23
     - 141.60
     - 119.84
   * - 11011
     - 134.01
     - 144.74
     - 122.27
   * - 11100
     - 137.01
     - 148.09
     - 124.92
   * - 11101
     - 139.79
     - 151.22
     - 127.35
   * - 11110
     - 142.80
     - 154.59
     - 129.99
   * - 11111
     - 145.58
     - 157.72
     - 132.42

.. list-table:: Bank summary
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - Mean step (fF)
     - 2.88
     - 3.23
     - 2.53
   * - Midscale step (fF)
     - 2.82
     - 3.12
     - 2.52
   * - Half step (fF)
     - 1.34
     - 1.51
     - 1.17
   * - Q of the bank at 11111
     - 9.2
     - 7.6
     - 9.5

With the tank at about 1.33 pF per node (``make tank-ac``: 665 fF differential at tt), one step is
0.22% and the reach of +/-15.5 steps is about +/-3.3% at every corner.

Coupling pair
-------------

``make coupling-ac CORNER=...`` drives the pair's inputs differentially at 5 GHz with its
collectors held at vdd, and reads half the differential collector current per volt.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - abs(Gmc) (mS)
     - 1.92
     - 2.04
     - 1.76
   * - Lead at 5 GHz (deg)
     - 48.5
     - 46.5
     - 49.0

Rotation
--------

``make seeds CORNER=tt`` and ``CORNER=slow_cold`` start the core bench from seeds 1 to 10.
Every start ran with I leading Q (10 of 10 at both corners), with the lead within 0.03 degrees
of 89.42 and start-up between 4.6 and 4.9 ns at tt and between 5.5 and 5.6 ns at slow_cold.

``make wrong-rotation CORNER=...`` forces Q to lead I with 1 mA at 5 GHz for 5 ns after enable
and then releases it. The oscillator returned to I leading Q 12 ns after enable at tt, 15 ns at
slow_cold and 4 ns at fast_hot, against the 16 ns at which the midscale window opens at the
earliest. Only midscale was run. The case is also the ``wrong_rotation`` row of the sign-off.

Core at the corners
-------------------

``python3 design/ngrun.py --corner ... benches/core.sp`` and ``scripts/core_post.py``:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - Frequency (GHz)
     - 4.962
     - 4.736
     - 5.214
   * - Swing, weaker phase (Vpp)
     - 1.24
     - 0.98
     - 1.53
   * - Start-up to 90% (ns)
     - 4.7
     - 5.6
     - 4.1
   * - Core tail at 90% (ns)
     - 3.0
     - 3.8
     - 2.6
   * - Lowest tail Vds above vdss (mV)
     - 129
     - 53
     - 221
   * - Lowest coupling tail Vds above vdss (mV)
     - 130
     - 61
     - 214
   * - Largest switch drop (mV)
     - 11.6
     - 10.4
     - 14.9

The tails settle in 2.6 to 3.8 ns, slower than the 1.5 ns that the plan hoped for, because
their own channel charge pulls the tail lines down when the switches close. Start-up still
meets its 10 ns with margin.

Comparator
----------

``make comparator-bench CORNER=...`` feeds the inputs through 5 kohm into 0.5 pF at 0.6 V common
mode. It resolved +0.5 mV and -0.5 mV at every corner, switched its output 0.63 ns (tt),
0.98 ns (slow_cold) and 0.48 ns (fast_hot) after the falling clock edge, and drew 0.14 to
0.24 uA when powered down. Offset under mismatch was not run.

Detector
--------

``make detector-bench CORNER=...`` drives both tanks at 5 GHz through 100 ohm, steps the phase
from 85 to 95 degrees, and loads the outputs with a comparator-like pair.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - Gain at 1 Vpp (V/rad)
     - 2.01
     - 1.97
     - 1.88
   * - Gain at 0.6 Vpp (V/rad)
     - 1.45
     - 1.51
     - 1.16
   * - Output common mode (V)
     - 0.69
     - 0.66
     - 0.73
   * - Settling after a phase step (ns)
     - 3.1
     - 3.1
     - 3.2
   * - Current on (mA)
     - 0.91
     - 0.88
     - 0.93
   * - Input capacitance on / off (fF per node)
     - 30.3 / 29.5
     - 30.1 / 28.4
     - 30.2 / 30.6

At the crossing slow_hot_low the weak-swing gain falls to 0.59 V/rad, below the 1 V/rad
target. Wake-up from power-down takes about 43 ns to settle fully (within 15% by 15 ns), and
settling after a phase step takes 3.1 to 3.6 ns instead of about 2 ns. Offset under mismatch
was not run.

Second cut
----------

The results above are the first cut's. The runs below were made on the schematic of the second
cut, outside CI, before qcore was drawn. Since qcore is drawn, ``make wrong-rotation`` and
``make seeds`` run the core bench on its extraction (``design/ngrun.py --extracted``), whose
inner nets the bench probes by their flat names. At tt the forced start gave way 7 ns after
enable, as in the sign-off. The sign-off figures with the extracted core are in the
README.

``make offsets`` (detector with comparator, 30 seeds each) gave a total offset of 0.14 degrees
mean and 1.93 sigma at tt (worst -4.09) and 1.12 mean and 1.75 sigma at slow_cold (worst 3.61).
The comparator alone gave 0.17 and 0.06 degrees sigma.

``make detector-cin`` gave about 38 fF per input node with the detector on. It was run before
the last resize of the cross-coupled pair's tails, which touched only output-side devices, and
was not repeated after it. Powering it down
moved each node by -1.7 to +2.4 fF at tt and slow_cold and by up to 4.0 fF at fast_hot, and the
differential change per tank was at most 0.9 fF at tt and slow_cold and 1.5 fF at fast_hot. I
and Q moved together within 0.21 fF. The detector drew 0.07 uA 40 to 50 ns after power-down, and
the comparator resolved +/-0.5 mV at every corner and crossing with 0.95 to 1.45 ns of delay.

The trim park level was chosen on a trim bank alone, its tanks driven at vdd +/-0.25 V and d0
switched off at 2 ns, at slow_cold and fast_hot. With pmos of 0.15/1 um from 0.7 vdd the off
node settled within about 5 ns and peaked at 0.94 and 1.03 V, and the all-off bank read 45 and
44 fF with a Q near 4. The pmos of 0.15/0.5 um from vdd/2 needed over 20 ns at slow_cold, and
the first cut's pull-ups from vdd let the node reach 1.39 V at fast_hot.

The core bench with the forced wrong rotation (``--param force=1``) gave way at 12 ns at
slow_hot_low and 10 ns at fast_wcs_passives with the new bias, against 19 and 17 ns in the
first cut.

Core at the crossings
---------------------

After the bias rework (vbase from a diode npn13G2 on a replica tail) the unforced core bench was
run once, outside CI, on qcore's extraction at the five crossings that the specification's ranges
allow, with tt, slow_cold and fast_hot beside them for reference. The crossings are the corners
of ``design/ngrun.py``:

.. list-table::
   :header-rows: 1

   * - Crossing
     - MOS
     - vdd (V)
     - Temperature (C)
     - res and cap
     - hbt
   * - slow_hot_low
     - ss
     - 1.14
     - 105
     - wcs
     - wcs
   * - fast_hot_low
     - ff
     - 1.14
     - 105
     - bcs
     - bcs
   * - fast_cold_high
     - ff
     - 1.26
     - -20
     - bcs
     - bcs
   * - slow_bcs_passives
     - ss
     - 1.14
     - -20
     - bcs
     - wcs
   * - fast_wcs_passives
     - ff
     - 1.26
     - 105
     - wcs
     - bcs

Each core run is::

    python3 design/ngrun.py --extracted --corner NAME benches/core.sp DIR
    python3 scripts/core_post.py --dir DIR

with the code at 10000, the half step off and the detector down. qcore is its extraction
(``make extract``), and the bias and inductors are schematics. The bench prints the lowest tail
Vds but not the tail's saturation voltage, so we read that from the operating point of the bias
with one schematic core (``python3 design/ngrun.py --corner NAME --cells
bias,lc_core,tank_inductor design/core_headroom.sp DIR``). The tail margin below is the lowest
tail Vds of the transient less that saturation voltage.

Bias as it was
~~~~~~~~~~~~~~

The bias of the rework had a 1/12.7 core tail reference and a 4.6 um margin resistor (about
0.2 V). Extracted core:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
     - slow_hot_low
     - fast_hot_low
     - fast_cold_high
     - slow_bcs_passives
     - fast_wcs_passives
   * - Frequency (GHz)
     - 4.979
     - 4.777
     - 5.204
     - 4.765
     - 5.206
     - 5.220
     - 5.195
     - 4.784
   * - Swing, weaker phase (Vpp)
     - 1.008
     - 0.814
     - 1.205
     - 0.830
     - 1.120
     - 1.179
     - 0.909
     - 1.089
   * - Start-up to 90% (ns)
     - 5.23
     - 6.39
     - 4.61
     - 6.81
     - 4.96
     - 4.22
     - 5.96
     - 4.79
   * - Forward Vbc, largest (V)
     - 0.373
     - 0.328
     - 0.371
     - 0.281
     - **0.416**
     - **0.440**
     - 0.357
     - 0.354
   * - Lowest tail Vds (mV)
     - 260
     - 208
     - 297
     - 270
     - 269
     - 253
     - 196
     - 333
   * - Tail saturation voltage (mV, schematic)
     - 172
     - 149
     - 210
     - 202
     - 209
     - 157
     - 149
     - 210
   * - Tail margin (mV)
     - 88
     - 59
     - 86
     - 68
     - 60
     - 96
     - 47
     - 122
   * - Tail current at the operating point (mA, schematic)
     - 1.62
     - 1.41
     - 1.84
     - 1.56
     - 1.75
     - 1.72
     - 1.40
     - 1.87
   * - vbase below vdd (mV)
     - 111
     - 58
     - 212
     - 100
     - 122
     - 143
     - 70
     - 174

Frequency, swing and start-up held at every crossing. The forward Vbc missed the project's
0.4 V row (``vbc_forward``) at fast_hot_low and fast_cold_high. Every tail stayed in saturation,
and the smallest tail margin was 47 mV at slow_bcs_passives, close to the 40 mV that the DC
reading had predicted.

Over all eight runs the Vbc peak follows vbase - vdd + 0.46 to 0.49 times the weaker phase's
differential swing. At ff the tail runs 1.72 to 1.87 mA against 1.40 to 1.56 mA at ss, because
it sits at a lower Vds than its reference diode, whose Vgs is largest at ss, and the 0.3 um
channel makes that gap cost current. So ff swings 1.12 to 1.21 Vpp, while vbase stood 0.26 to
0.29 V above the core's Vbe there, with the feed delivering its full 340 uA or so into the margin
resistor. At the slow cold corners the feed
is in triode and vbase is held 60 to 70 mV under vdd by the feed, not by the resistor.

Attempts
~~~~~~~~

Each attempt was the core bench on the extraction with a copy of ``cells/bias.sp`` in place of
the cell, at the four corners that bound the trade (tail margin as above):

.. list-table::
   :header-rows: 1

   * - Change
     - Vbc at fast_cold_high (V)
     - Vbc at fast_hot_low (V)
     - Tail margin at fast_hot_low (mV)
     - Tail margin at slow_bcs_passives (mV)
     - Swing at slow_cold (Vpp)
   * - none
     - 0.440
     - 0.416
     - 60
     - 47
     - 0.814
   * - margin resistor 3.9 um
     - 0.412
     - 0.392
     - 41
     - 36
     - 0.810
   * - margin resistor 3.6 um
     - 0.399
     - 0.381
     - 32
     - 30
     - 0.807
   * - margin resistor 3.3 um
     - 0.386
     - 0.369
     - 22
     - 24
     - 0.805
   * - tail reference 1/11.8, resistor 4.2 um
     - 0.391
     - 0.372
     - 63
     - 52
     - 0.750
   * - tail reference 1/11.8, resistor 3.9 um
     - 0.379
     - 0.361
     - 55
     - 47
     - 0.748

Shortening the margin resistor alone cannot serve both ends. It brings Vbc under 0.4 V only at
3.6 um and below, where the tail margin at fast_hot_low and slow_bcs_passives falls to about
30 mV and less. A smaller core tail lowers the ff swing, and with it the Vbc peak, and leaves the
tails more margin, at the cost of 7 to 9% of swing at every corner. We took the last row.

What was changed
~~~~~~~~~~~~~~~~

In ``cells/bias.sp`` the core tail reference ``XMtc`` went from 12.6 to 13.6 um (1/12.7 to 1/11.8
of the tail), its switch copy ``XMtcs`` from 8.2 to 8.8 um in step, and the margin resistor
``XRm`` from 4.6 to 3.9 um. Nothing in qcore changed. Extracted core with the new bias, same
commands:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
     - slow_hot_low
     - fast_hot_low
     - fast_cold_high
     - slow_bcs_passives
     - fast_wcs_passives
   * - Frequency (GHz)
     - 4.970
     - 4.768
     - 5.196
     - 4.757
     - 5.198
     - 5.210
     - 5.185
     - 4.777
   * - Swing, weaker phase (Vpp)
     - 0.931
     - 0.748
     - 1.119
     - 0.758
     - 1.039
     - 1.094
     - 0.834
     - 1.010
   * - Start-up to 90% (ns)
     - 5.29
     - 6.40
     - 4.80
     - 7.24
     - 5.16
     - 4.22
     - 5.97
     - 4.79
   * - Forward Vbc, largest (V)
     - 0.319
     - 0.288
     - 0.308
     - 0.236
     - 0.361
     - 0.379
     - 0.312
     - 0.291
   * - Lowest tail Vds (mV)
     - 250
     - 205
     - 282
     - 264
     - 260
     - 239
     - 192
     - 314
   * - Tail saturation voltage (mV, schematic)
     - 168
     - 145
     - 206
     - 197
     - 204
     - 153
     - 145
     - 206
   * - Tail margin (mV)
     - 82
     - 61
     - 76
     - 67
     - 55
     - 87
     - 47
     - 109
   * - Tail current at the operating point (mA, schematic)
     - 1.46
     - 1.27
     - 1.66
     - 1.41
     - 1.59
     - 1.54
     - 1.26
     - 1.69
   * - Lowest coupling tail Vds (mV)
     - 324
     - 229
     - 450
     - 334
     - 340
     - 336
     - 226
     - 454
   * - vbase below vdd (mV)
     - 127
     - 66
     - 232
     - 113
     - 137
     - 162
     - 79
     - 199
   * - Off trim nodes, lowest to highest (V)
     - 0.70 to 0.97
     - 0.68 to 0.90
     - 0.72 to 1.03
     - 0.68 to 0.90
     - 0.64 to 0.94
     - 0.72 to 1.03
     - 0.67 to 0.91
     - 0.72 to 1.03

The oscillator started with I leading Q at every crossing. With the wrong rotation forced
(``--param force=1``) it gave way 8 ns after enable at slow_hot_low, 6 ns at slow_bcs_passives
and 7 ns at fast_wcs_passives.

The sign-off core bench (``signoff sim signoff/berquadcal.toml core --corner NAME``) held every
row at tt, slow_cold and fast_hot: 4.768 to 5.196 GHz, 0.748 Vpp at the least (slow_cold),
start-up 6.40 ns at the most, Vbc 0.319 V at the most (tt), and the wrong rotation gone by 4 to
7 ns, 8 ns hot at the low supply. One calibration at slow_cold (``signoff sim
signoff/berquadcal.toml cal --corner slow_cold --at asym=0.02 --samples 0``) ended on code 17 as
before, with 0.637 degrees of quadrature error (1.063 before), whole-circuit start-up of 6.16 ns,
6.42 mW and cal_done at 112.65 ns. Its weaker swing still falls by 2.50% across the detector's
power-down (2.55% before), which stays pending as ``swing_powerdown``.

The two crossings that missed can be reached from fast_hot. ``signoff sim
signoff/berquadcal.toml core --corner fast_hot --at temp=-20`` and ``--at vdd=1.14`` gave the
figures of fast_cold_high and fast_hot_low above to the last digit.

Trim bank, coupling pair and tank at the crossings
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make trim-codes``, ``make coupling-ac`` and ``make tank-ac`` (schematic) were run at each
crossing, and the reach bench of ``signoff/qcore.toml`` on qcore's extraction
(``benches/reach.sp`` with an include of ``cells/qcore.sp`` added, so that ``design/ngrun.py
--extracted --cells tank_inductor,lc_core,coupling_gm,trim_bank`` swaps in the extraction):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_hot_low
     - fast_hot_low
     - fast_cold_high
     - slow_bcs_passives
     - fast_wcs_passives
   * - Smallest step of the bank (fF)
     - 3.84
     - 4.23
     - 3.38
     - 3.35
     - 3.34
     - 4.26
   * - Mean step (fF)
     - 3.92
     - 4.31
     - 3.46
     - 3.43
     - 3.47
     - 4.35
   * - Midscale step (fF)
     - 3.83
     - 4.22
     - 3.43
     - 3.39
     - 3.34
     - 4.32
   * - Half step (fF)
     - 1.89
     - 2.08
     - 1.66
     - 1.65
     - 1.68
     - 2.10
   * - Q of the bank at 11111
     - 7.9
     - 5.4
     - 7.3
     - 10.2
     - 7.8
     - 6.8
   * - Reach, extracted qcore (%)
     - 3.45
     - 3.62
     - 2.95
     - 3.09
     - 2.99
     - 3.82
   * - abs(Gmc) (mS)
     - 1.92
     - 1.80
     - 1.72
     - 1.93
     - 1.73
     - 2.07
   * - Coupling lead at 5 GHz (deg)
     - 48.5
     - 40.3
     - 47.3
     - 54.7
     - 47.8
     - 47.4
   * - Tank resonance, cores off (GHz, schematic)
     - 5.365
     - 5.132
     - 5.632
     - 5.634
     - 5.622
     - 5.142
   * - Tank Q, cores off (schematic)
     - 8.0
     - 7.7
     - 8.0
     - 8.1
     - 8.1
     - 7.7
   * - Tank resonance, cores off (GHz, extracted)
     - 5.069
     - 4.870
     - 5.297
     - 5.297
     - 5.289
     - 4.877
   * - Tank Q, cores off (extracted)
     - 7.7
     - 7.4
     - 7.7
     - 7.8
     - 7.8
     - 7.5

The tank Q is the peak differential resistance over the reactance of the 1.5 nH that
``design/tank_ac.sp`` assumes. The tank figures were read with the bias as it was and again
with the new bias (``make tank-ac``), and moved by under 0.1 fF. The coupling pair's figures
did not move, because its reference branch was not changed.

Every code step is positive at every crossing, and the reach of 2.95% at fast_hot_low is the
smallest, above the specification's 2.5%. Two figures are lower than the first cut showed at its
corners. The coupling lead is 40.3 degrees at slow_hot_low (46.5 at the least in the first cut),
still above the 33 to 37 degrees at which a forced wrong rotation stayed stable, and the forced
case there gave way at 8 ns. The bank's Q at full code is 5.4 at slow_hot_low (7.6 at the least
in the first cut), which only lowers the tank Q near code 11111. Neither has a row, and neither
can be mended in the bias.

Not run at the crossings: the calibration, mismatch, the detector with the new bias (its branch
is unchanged), and the trim codes on the extraction.

Detector power-down
-------------------

``make detector-load CORNER=C`` runs the core with the detector held on and then powered down
(``design/detector_load.sp``, schematic) and prints the weaker swing in each state. The whole
calibration is the final judge, since the taps take tens of ns to discharge after power-down
and a short deck can read the state before they have. With the switch channels lifted to vdd
and the sinks cut at their gate line, the cal bench (``signoff sim signoff/berquadcal.toml cal
--corner C --at asym=A``, extracted qcore) gave these swing changes across the power-down:

.. list-table::
   :header-rows: 1

   * - Run
     - Before the rework
     - After
   * - slow_cold, +2% on I
     - 2.55% (sign-off of cf0509d)
     - 0.21%
   * - tt, +2% on I
     - not run
     - 1.08%
   * - tt, -2% on I, three samples
     - not run
     - 0.92 to 1.19%

The sign-off run of a777ba6 gives 0.66 to 1.69% over every corner and sample (worst fast_hot).
A transient probe on tank I at slow_cold and 0.9 Vpp read 184 uS of loading with the detector on
and 251 uS after power-down before the rework, and 21 uS less than on after it. ``make
offset-groups`` confines the mismatch to one device group at a time (10 seeds, tt, detector
alone) and gave, in degrees at 1 sigma: switches 2.42, loads 0.50, cross-pair tails 0.21, taps
0.17, tails 0.15, cross pair 0.14, sinks 0.13, linear pair 0.10, with about 0.08 as the floor of
the method.

Model and phase noise at the crossings
--------------------------------------

``python3 design/model_crossings.py --bench model`` and ``--bench phase_noise`` run the sign-off's
model and phase-noise benches (``scripts/model_bench.py``) at the five crossings, with the
extracted qcore and the leaf schematics, on f75a15c. The model's parameters come
from its own block benches at each crossing, and the transistor figure from the core bench at
midscale with +2% on tank I.

.. list-table::
   :header-rows: 1

   * - Crossing
     - mu_o
     - mu_c
     - Gmc/G_L
     - phi_c (deg)
     - Model error (deg)
     - Transistor error (deg)
     - Agreement (%)
     - Phase noise at 1 MHz (dBc/Hz)
   * - slow_hot_low
     - 0.321
     - 0.231
     - 0.478
     - 34.0
     - -9.74
     - -10.09
     - 3.5
     - -106.2
   * - fast_hot_low
     - 0.271
     - 0.284
     - 0.502
     - 36.2
     - -8.91
     - -10.61
     - 16.0
     - -107.3
   * - fast_cold_high
     - 0.307
     - 0.376
     - 0.526
     - 38.9
     - -9.21
     - -10.17
     - 9.4
     - -107.7
   * - slow_bcs_passives
     - 0.428
     - 0.347
     - 0.510
     - 36.4
     - -10.46
     - -10.31
     - 1.5
     - -106.6
   * - fast_wcs_passives
     - 0.383
     - 0.342
     - 0.506
     - 36.7
     - -9.87
     - -9.75
     - 1.2
     - -108.5

Every crossing stays inside the model's 25% and the -100 dBc/Hz of the phase-noise row. The
phase-noise bench's mu_o and mu_c come from its own runs with no asymmetry, so they differ a
little from the model bench's at +2%. The worst phase noise, -106.2 dBc/Hz, is at slow_hot_low,
0.7 dB above slow_cold.

Calibration over asymmetry and mismatch
---------------------------------------

Two sweeps run the sign-off's cal bench (``signoff sim signoff/berquadcal.toml cal``, extracted
qcore, logic co-simulated) outside CI, ``JOBS`` runs at once (2 by default), and stop with a
non-zero status when any run fails. A run fails when signoff voids it or when the cal post script
stops, and the figures that the script printed before it stopped still go into the table with
the reason beside them.

``make asymmetry-cal`` runs the calibration without mismatch at 21 asymmetries from -2.5% to
+2.5% in steps of 0.25%, at tt and slow_cold, each point in its own folder under
``build/design/asymmetry_cal/``. The bench's ``asym`` adds a cap_cmim across tank I (across
tank Q when it is negative) sized to ``|asym|`` of ``ctank``, the 666 fF differential tank
capacitance at midscale. A search with no offset ends within half a step of the null, so each
point is judged against half a step plus 0.2 degrees. Half a step in degrees is half the slope of
the untrimmed lead against asymmetry (a straight-line fit over the corner's points) times one
step of the bank in percent of ``ctank``. That step is the LSB on the extraction at tt, 1.67 fF
across the tank (README, Layout), so 0.251%. The script also prints the step that the final
codes give against asymmetry, as a check on that figure. Every point outside its bound is printed
as a miss, and the table goes to ``doc/asymmetry_cal.csv`` and the plot to
``doc/asymmetry_cal.png``.

``make cal-mc`` runs the calibration with +2% on tank I at 20 mismatch seeds at tt and
slow_cold, in one ``signoff sim ... --samples 20 --seed 20``. signoff draws sample k of
``--seed S`` as seed 10000 S + k, and the sign-off's own rows draw with S = 0 (seeds 1 to 3), so
seeds 200001 to 200020 are never among them. signoff adds one run of each corner without
mismatch, for the rows that have no samples, and the table keeps it as the reference. For each
corner the script prints the mean of the error after calibration (the lead minus 90 degrees,
signed), three standard deviations of that error about its mean, the largest error in magnitude,
and how many seeds end above 1.0 and above 3.0 degrees. The table goes to ``doc/cal_mc.csv``.

Both sweeps ran in full on 93dc272 (the redrawn bank, the chopped detector, the sampling
comparator and the logic with its check trial), ``make asymmetry-cal JOBS=3`` and
``design/cal_mc.py --jobs 3`` side by side.

.. image:: asymmetry_cal.png

The untrimmed lead falls by 4.01 degrees per percent at tt and 3.92 at slow_cold, which makes half
a step 0.50 and 0.49 degrees and the bounds 0.70 and 0.69 degrees. 38 of the 42 points end inside
their bound, and every run passes the held-state and check-trial checks. The four misses are
listed in ``doc/asymmetry_cal.csv``: slow_cold at +1.75% (1.09 degrees, code 8) and -2.5% (0.81,
code 26), tt at +2.5% (0.81, code 4) and -2.25% (0.76, code 25), all with the lead below 90
degrees. The error after calibration averages -0.11 degrees at tt and -0.30 at slow_cold over the
sweep. The slow_cold misses were read trial by trial (failure notes, "Search decided on
unsettled or near-null leads at slow_cold"). At +1.75% the bit-3 trial read the tanks 12 ns after
an 8-step jump of the code, 1.3 degrees from their static lead, and at -2.5% a decision went
against a lead 0.18 degrees from quadrature, within the detector's residual offset. The tt misses
were not read trial by trial. The power-down shift stayed within -0.055 and +0.022 degrees at
every point, and cal_done at 120.65 ns. The sweep took 7,226 CPU-seconds.

On c5d365a, before the bank's buses were redrawn, the same sweep (``python3
design/asymmetry_cal.py --corners slow_cold,tt --jobs 5``) ended 33 of 42 points inside their
bound, and the nine misses reached 1.85 degrees at slow_cold and +1.75%, where the step from code 7
to code 8 was about three steps wide (failure notes, "Trim bank steps uneven on the drawn core").
Read trial by trial, three of its 210 decisions went against the lead, each with the tanks 0.06 to
0.16 degrees from quadrature.

``design/cal_mc.py --jobs 3`` on 93dc272 (extracted qcore, logic co-simulated, +2% on tank I)
gave:

.. list-table::
   :header-rows: 1

   * - Corner
     - Mean (deg)
     - 3 sigma about the mean (deg)
     - Worst (deg)
     - Above 1.0 deg
     - Above 3.0 deg
     - No mismatch (deg)
   * - tt
     - -0.243
     - 1.655
     - -1.650 (seed 200017, code 8)
     - 2 of 20
     - 0 of 20
     - +0.293
   * - slow_cold
     - -0.616
     - 1.563
     - -1.665 (seed 200006, code 8)
     - 4 of 20
     - 0 of 20
     - -0.146

All 42 runs passed the held-state and check-trial checks, and cal_done came at 120.65 ns in each.
The final codes spread from 2 to 10, with the untrimmed error between 6.17 and 11.94 degrees.
Seven of the eight parts above 0.9 degrees end on code 8, all below the null. The spread is about
twice the offset's (3 sigma 0.73 and 0.84 degrees in ``make offsets``). The power-down shift
stayed within -0.134 and +0.068 degrees, and the four parts past 0.1 degrees (-0.134, -0.107 and
-0.106 at slow_cold, -0.122 at tt) end on code 8 or 6. They are listed in ``signoff/pending`` as
``powerdown_shift_mismatch``. The 42 runs took 7,113 CPU-seconds.

The same sweep on 072a263, before the bank's buses were redrawn (``make cal-mc JOBS=6``), gave a
mean of +0.04 and -0.30 degrees, 3 sigma of 1.64 and 2.17 degrees and a worst of -1.43 and -1.74
degrees at tt and slow_cold, with five of the six parts above 0.9 degrees on code 8 as well.

Chopped detector
----------------

The detector now chops its linear port: each Gilbert cell steers its 200 uA tail to a straight or
a crossed linear pair, and the comparator's sampling capacitors take the difference of the two
chop states, so the detector's own offset cancels. The figures below are from c349173 on the
schematic (bias, detector and comparator), unless a row says otherwise.

Sign-off bench at the corners and crossings
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``benches/detector.sp`` wakes the detector from power-down on the search's schedule with chop,
hold and pd driven as the logic does, holds the lead at 89 degrees for 212 ns, steps it to
91 degrees at a trial's first edge and runs 204 ns more. The corners ran with ``signoff sim
signoff/berquadcal.toml detector --corner C`` (fast_hot_low as ``--corner fast_hot --at
vdd=1.14``), the other crossings with ``python3 design/ngrun.py --corner NAME
benches/detector.sp DIR``.

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain (V/rad)
     - At the StrongARM (mV/deg)
     - CM phase margin (deg)
     - Residue (%)
     - Wake-up (deg)
     - Supply, on (mA)
   * - tt
     - 1.640
     - 40.7
     - 88.2
     - 0.19
     - 0.048
     - 1.17
   * - slow_cold
     - 1.610
     - 39.8
     - 101.0
     - 0.15
     - **0.116**
     - 1.02
   * - fast_hot
     - 1.356
     - 33.4
     - 86.6
     - 0.07
     - 0.073
     - 1.31
   * - slow_hot_low
     - 1.089
     - 27.6
     - 102.3
     - 0.12
     - 0.030
     - 1.05
   * - fast_hot_low
     - 1.093
     - 26.9
     - 94.2
     - 0.03
     - 0.063
     - 1.21
   * - fast_cold_high
     - 2.022
     - 49.5
     - 73.2
     - 0.15
     - 0.030
     - 1.30
   * - slow_bcs_passives
     - 1.473
     - 35.5
     - 92.9
     - 0.15
     - 0.040
     - 1.02
   * - fast_wcs_passives
     - 1.472
     - 37.8
     - 82.3
     - 0.20
     - **0.366**
     - 1.32

The gain is read in chop state 0 at the end of phase A, 8 ns after the chop edge. Every residue
is an overshoot of under 0.2%, and every figure of the first decision comes 20 ns after pd falls.
The wake-up misses 0.1 degrees at slow_cold and fast_wcs_passives, where the common-mode loop is
still settling (pending, ``doc/failures.rst``). The supply current counts the detector and the
comparator. With the steps of 10 ps halved to 5 ps at tt, the gain moved by 0.8%, the residue by
0.005 points and the wake-up by 0.003 degrees. A run at 10 ps took 110 CPU-seconds at tt.

With the comparator inputs tied (the load of phase A) and chop held low, a 10-degree phase step
reaches 63% in 1.93 ns at tt, 2.33 ns at slow_cold and 1.51 ns at fast_hot (a design copy of the
bench with chop held low, not committed). Each firing of the StrongARM kicks the detector's
differential output by 9 to 18 mV for about 1.5 ns, and about 1 mV of it is left when the next
sample is taken. After the decision in phase B the floating StrongARM inputs carry about 56 mV
until hold falls (tt, a copy of ``benches/offset.sp`` with its waveforms written out).

Offset
~~~~~~

``make offsets`` runs ``benches/offset.sp`` at 30 fixed seeds at tt and at slow_cold. Each run
wakes the detector, searches the lead over four trials with steps of 0.8, 0.4 and 0.2 degrees
and a last half step of 0.1, and reads the StrongARM input before each firing, so a straight line
through the trials gives the front end's own zero and the rest is the comparator's. The
resolution is 0.1 degrees.

.. list-table:: Offset in degrees (make offsets, c349173)
   :header-rows: 1

   * - Corner
     - Total mean / sigma / 3 sigma / worst
     - Front end sigma / worst
     - Comparator sigma / worst
   * - tt
     - 0.013 / 0.245 / 0.734 / -0.500
     - 0.228 / 0.539
     - 0.091 / -0.162
   * - slow_cold
     - 0.013 / 0.281 / 0.844 / 0.700
     - 0.236 / 0.503
     - 0.105 / -0.322

Every sample is within +/-0.8 degrees. The 60 runs took 1,051 CPU-seconds beside three other
workers' runs, and one run alone 18.9 CPU-seconds. At 5 ps steps the front end's zero of seed 3
moved by under 0.01 degrees. The first trial after wake-up lies 0.13 degrees (tt, sigma, worst
-0.58) and 0.14 degrees (slow_cold, worst -0.28) off the line through the other three trials,
which is the wake-up error with mismatch.

With mismatch confined to one group at a time (``design/det_offsets.py --group G --seeds 4`` at
tt, before the switching drive's resistors were widened to 4 x 2 um) the groups gave, in degrees
at 1 sigma: tails 0.19, taps 0.18, switch pairs 0.16, linear pairs 0.10, sinks 0.09 and the
StrongARM 0.13 of its own, with about 0.05 as the floor of four seeds. Each cell alone reads its
zero about 33 degrees from quadrature, and only the port swap cancels it, which is why mismatch
that unbalances the two cells appears at all.

Input capacitance
~~~~~~~~~~~~~~~~~

``make detector-cin`` reads each input's capacitance at 5 GHz with the detector on in chop state
0, on in chop state 1, and powered down, from c349173's detector (run before the comparator's
delay line was gated by pd, which the inputs do not see).

.. list-table:: Change of input capacitance (fF)
   :header-rows: 1

   * - Corner, swing
     - Power-down, worst node
     - Power-down, tank I / tank Q
     - Chop state 1, any node
   * - tt, 0.6 Vpp
     - 0.85
     - 0.20 / 0.20
     - 0.000
   * - tt, 1.2 Vpp
     - 1.28
     - 0.26 / 0.38
     - 0.000
   * - slow_cold, 0.6 Vpp
     - 1.22
     - 0.27 / 0.28
     - 0.000
   * - slow_cold, 1.2 Vpp
     - 1.61
     - 0.25 / 0.42
     - 0.000
   * - fast_hot, 0.6 Vpp
     - 0.27
     - 0.00 / -0.01
     - 0.000
   * - fast_hot, 1.2 Vpp
     - 0.72
     - 0.07 / 0.12
     - 0.000

The tanks' loading falls by 16 to 21 uS at power-down. The per-node change comes from the on
state, where ip and qn read about 1 fF below in and qp, while the powered-down nodes are equal.
The switch stand-ins of the earlier design added about 2.9 fF in power-down and were removed.

Comparator and supply
~~~~~~~~~~~~~~~~~~~~~

``make comparator-bench CORNER=...`` samples 0 and then a step of -0.5 mV and +0.5 mV at the
comparator's inputs while hold is high. It decided both at every corner, its StrongARM resolved
in 575 ps (tt), 635 ps (slow_cold) and 975 ps (fast_hot) after the falling clock edge, and it drew
13, 12 and 15 uA powered down, most of it in its reference divider. ``make detector-bench
CORNER=tt`` gave 1.68 V/rad at 0.6 Vpp and 1.61 at 1.0 Vpp (read before the end of settling),
1.16 mA with the detector on and 149 uA powered down for the detector and the comparator, and
moved the bias block's pgate by 0.14 mV and its core tail line by 0.01 mV across the power-down
edges.

Whole circuit
~~~~~~~~~~~~~

A copy of ``benches/cal.sp`` with chop and hold driven from a PWL source in the second cycle of
each of the present logic's two-cycle trials (not committed) ran once at tt with +2% on tank I,
on the extracted qcore (``python3 design/ngrun.py --extracted --corner tt --param asym=0.02``,
then ``scripts/cal_post.py``). It ended on code 7 with 0.369 degrees of quadrature error, cal_done
at 112.6 ns, 0.37% of swing change across the power-down, 8.04 mW and 4.918 GHz, in
212 CPU-seconds. The logic's own chop and hold and the new schedule were not run.
