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
