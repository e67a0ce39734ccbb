Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who had only the
specification and the plan. They worked concrete cases by hand and reported only faults with a
failing case. A second reading of the plan and the specification added three more cases (rows
12 to 14). A review of the first cut, with its netlists read, its benches rerun and its
crossings simulated, added rows 15 to 25. A review of the calibrated circuit over fresh mismatch
seeds and over asymmetry added rows 26 to 32, and the sweeps that it asked for added rows 33 to 36. The table keeps each finding, the fix that the design carries, and the run that
covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 9 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The emitter capacitance of a degenerated coupling pair leads by 5 to 30 degrees, which
       with an inverting Q to I link favours Q leading I, so the SAR runs to a rail.
     - serious
     - The lead is designed (900 ohm with 150 fF across it, 48 degrees at 5 GHz at tt) and the
       inversion sits in the I to Q link. A 33 to 37 degree lead still left the wrong rotation
       stable once forced, so the lead was set past that.
     - ``rotation`` printed by the core and cal benches; row ``wrong_rotation`` of the core bench
       at every corner; ``make seeds`` at tt and slow_cold
   * - 2
     - Equations (11) and (12) of the reference paper have no coupling phase, so the model
       misses the transistors by more than 25%.
     - serious
     - The model carries each link's coupling as Gmc exp(-j phi_c), with |Gmc| and phi_c from
       the drawn core driven one tank at a time at the corner (about 40 degrees at tt).
     - row ``model_agreement``: 0.5 to 3.6% over the corners (sign-off run of 7cac1e6), 1.2 to
       16% at the crossings (``design/model_crossings.py`` on f75a15c); ``make asymmetry-sweep``
   * - 3
     - Nothing starts the oscillator in the cal bench, so the start is left to round-off.
     - serious
     - Both benches inject an independent seeded trrandom current across each tank, sized
       from .noise of the tank before enable. The cal bench fails a run whose tanks reach 90%
       after the midscale window opens.
     - cal bench (``tank_i_90_ns``, ``tank_q_90_ns``, ``window_open_ns``); startup row
   * - 4
     - Tails gated through the bias take 4 to 48 ns to recharge their gates.
     - serious
     - The bias stays on, and each tail has a source-side switch. The tails' own channel charge
       still pulled their gate line down by half at first, so each tail line is fed from a
       150 uA diode with 3 to 5 pF and no series filter.
     - core bench ``tail_*_settle_ns`` and ``startup_ns`` at every corner
   * - 5
     - The bias stack does not fit under 1.14 V at -20 C.
     - serious
     - Nx = 4, vbase one resistor drop (about 60 mV) below vdd, coupling inputs from a
       capacitive tap with their bases near vdd.
     - core bench ``tail_margin_mv``, ``cpl_margin_mv``, ``switch_drop_max_mv`` and
       ``cpl_emitter_min_v`` at every corner
   * - 6
     - An off unit leaves Cu Cp/(Cu + Cp) in the tank, so the bank falls short of 2% and the
       midscale step can reverse.
     - serious
     - Every group is a whole number of identical sub-units, so every step is equal by
       construction, and the bank is sized by its effective step.
     - ``make trim-codes`` at every corner
   * - 7
     - The coupling current cannot meet both Gmc/GL = 0.45 and mu_c/mu_o = 0.5.
     - moderate
     - Ic = 1.3 mA from a capacitive tap.
     - ``make coupling-ac``; the model bench prints Gmc/G_L of 0.51 to 0.53 and mu_c of 0.25
       to 0.29 against mu_o of 0.29 to 0.35 (7cac1e6)
   * - 8
     - The search truncates, so the residue is up to one step.
     - moderate
     - A switched half step on tank Q is on while the detector runs (see row 13).
     - logic bench (45 asymmetries, every final code within 0.49 steps of the model's null);
       cal rows
   * - 9
     - More detector gain does not reduce the switching-pair offset.
     - moderate
     - Switching devices of 1.6 um2 or more, offset budgeted in degrees, input capacitance kept
       at power-down.
     - quad_error_pos with mismatch samples; ``make detector-bench``
   * - 10
     - One calibration run takes 10 to 16 minutes, so faults aimed at sampled rows do not fit.
     - moderate
     - One cap_cmim and one switch per group (with m), faults aimed at single short runs.
     - CI wall time in the README
   * - 11
     - Wide tails act as a tail capacitor, lowering mu_o and slowing the phase settling.
     - moderate
     - The tail drain capacitance is counted at the emitter node and mu_o is taken from the
       drawn core at each corner.
     - model bench's mu_o: 0.34 and 0.35 at slow_cold, the largest of the three corners
       (7cac1e6)
   * - 12
     - A 30 degree lead does not rule out the wrong rotation, and no bench forces it.
     - serious
     - Same fix as row 1. The core bench can force Q leading I with 1 mA at 5 GHz for 5 ns
       after enable, and the oscillator must lead with I again before the midscale window.
     - row ``wrong_rotation`` (at tt: back by 12 ns after enable, window no earlier than 16 ns)
   * - 13
     - Half units on tank I shift the search and the reach the wrong way.
     - serious
     - The switched half step sits on tank Q with an always-off twin on tank I. The reference
       bank is tied to 01111 plus a fixed half step, so the null sits at 15.5 steps and the reach
       is +/-15.5 steps.
     - ``make trim-codes``; cal rows at +2% and -2%
   * - 14
     - The core bench measures the frequency without the detector's permanent load.
     - moderate
     - The core bench runs the whole analog top level with the detector and comparator
       powered down.
     - frequency row
   * - 15
     - A calibration run took 460 CPU-seconds at slow_cold and 31 CPU-minutes beside seven others on a slower machine, over the bench's time-out, so CI failed there.
     - serious
     - The kick holds each draw for 100 ps (each draw was a breakpoint that restarted the step every 10 ps) and stops after start-up, trapezoidal steps of at most 4.5 ps, abstol 1 nA, the record ends once the held state is read, and the drawn array's parallel sub-units (either way round) are merged back into devices with m in the netlist that the benches run.
     - CPU ratios in the README; ``cal`` bench ``minutes``
   * - 16
     - Detector power-down shares charge with the reference node that sets every tail, so the swing falls by 10 to 20% after cal_done and is still recovering when the figures are read.
     - serious
     - The bias sources 50 uA into the detector's own diode, and the detector parks its nodes from its own references. The cal post script fails a run whose held state still moves.
     - rows ``swing_powerdown`` and the ``held_*_drift`` checks of every cal run. The swing still fell by 2.5% until the switch channels were lifted to vdd in power-down (``doc/failures.rst``).
   * - 17
     - The cal bench starts from the logic's pre-reset state (pd and the code at 0 V), so the bias settles for 40 ns after enable.
     - serious
     - pd and code bit 4 leave the co-simulated image inverted and pass through XSPICE inverters, which drive 1 at the operating point, so the run starts in the reset state. Enable follows reset at once.
     - row ``cal_startup`` at every corner
   * - 18
     - cal_post never checks the state that defines the headline, so a logic that left the detector on or kept toggling a code bit would pass.
     - serious
     - The post script fails a run unless pd is high, hs is low and no code line crosses vdd/2 from 0.5 ns after cal_done to the end.
     - ``tests/test_cal_post.py`` on synthetic records both ways; every cal run
   * - 19
     - vbase sits one resistor drop under vdd, so the core base-collector junctions reach about 0.6 V forward at fast_hot.
     - serious
     - vbase is a diode npn13G2 on a replica tail with its margin resistor, and the core tail comes from a 1/11.8 reference (1.46 mA at tt).
     - rows ``vbc_forward`` at every corner, ``vbc_forward_cold_high`` and ``vbc_forward_hot_low`` at the fast crossings
   * - 20
     - Offsets after the detector's switches are missing from the error budget.
     - serious
     - Loads, cross-coupled pair and comparator were resized, and ``make offsets`` runs the detector with the comparator at 30 seeds. It still reads about four times the budget, most of it from the switch pairs' duty error (``make offset-groups``).
     - ``make offsets``, ``make offset-groups``; listed as unmet (``detector_offset``)
   * - 21
     - The forced wrong rotation gives way at 19 and 17 ns at the hot crossings, after the 16 ns window.
     - serious
     - The new vbase moves the core's operating point, and the forced start now gives way at 7 to 12 ns.
     - rows ``wrong_rotation`` and ``wrong_rotation_hot``
   * - 22
     - The detector gain at ss, 1.14 V, 105 C is 0.59 V/rad.
     - serious
     - Larger taps and switches, longer sinks and a degenerated cross-coupled load raise it to 1.15 V/rad there. The fast hot crossings still give 0.87 to 0.88 V/rad.
     - row ``detector_gain_hot``; listed as unmet at the crossings (``detector_gain_crossings``)
   * - 23
     - Off trim units swing their switch nodes up to 1.47 V at fast_hot.
     - moderate
     - Off nodes are parked at 0.7 vdd through pmos that stay on at ss and -20 C, and settle within about 5 ns of switch-off.
     - ``trim_node_max_v`` and ``trim_node_min_v`` printed by the core bench at every corner
   * - 24
     - The detector's input capacitance was shown only at small signal.
     - moderate
     - ``make detector-cin`` measures the fundamental of each input current at 0.6 and 1.2 Vpp, on and off. In power-down the switch channels now rise to vdd, and it changes by up to 2.6 fF per node (tt and slow_cold, 0.9 Vpp), with I and Q within 0.24 fF of each other.
     - ``make detector-cin``; listed as unmet (``detector_input_cap``)
   * - 25
     - The core bench drives d3 to d0 and hs from ideal sources.
     - moderate
     - Every code line and hs is fed through 50 ohm, as d4 is.
     - core bench
   * - 26
     - The detector and comparator offset is 1.80 degrees at 1 sigma (tt) and 1.81 with a 1.08
       degree mean (slow_cold) over 30 seeds, mostly the switching pairs' duty cycle. Calibrations
       at 16 seeds that the sign-off never draws spread by 0.72 to 1.19 degrees rms, and the
       three samples of ``quad_error_pos`` cannot show the parts above 3 degrees.
     - serious
     - The detector chops its linear port (a straight and a crossed pair on one tail, steered by
       chop), and each trial takes the difference of the two chop states on the comparator's
       38 fF sampling capacitors, so the detector's own offset cancels. ``make offsets`` gives
       0.245 and 0.281 degrees at 1 sigma at tt and slow_cold, every sample within 0.70 degrees.
     - row ``detector_offset`` (30 samples at tt and slow_cold); ``make offsets``; ``make
       cal-mc`` (20 seeds that the sign-off never draws, at tt and slow_cold)
   * - 27
     - At slow_cold the search decides on a detector that still holds the previous code: with
       no mismatch, +1.3% on tank I ended on code 7 at 2.86 degrees. The cross-coupled load
       left the output conductance near zero there, with its tails in triode.
     - serious
     - The negative conductance is gone. nmos cascodes separate the switch pairs from the
       outputs and the 68 kohm sense resistors set the output resistance, so a phase step leaves
       under 0.2% at the decision that the logic uses at every corner and crossing. +1.3% at
       slow_cold now ends on code 8 at 0.05 degrees.
     - row ``detector_residue`` at every corner; rows ``quad_error_turn_neg`` and
       ``quad_error_turn_pos`` (slow_cold, no mismatch, nulls just past a turn of the search);
       ``make asymmetry-cal``
   * - 28
     - The detector benches read the residue and the wake-up at instants that the search does not
       use, and the logic bench modelled the detector as two poles, fired the comparator on the
       rising edge and passed a code within a whole step of the null, so a truncating search
       passed.
     - serious
     - The detector bench drives chop, hold and pd as the logic does and reads the decisions
       that the logic uses, against values settled after 200 ns. The logic bench samples a
       chopped detector with its settling, residue, wake-up, offset and noise from the
       transistor runs, fires the comparator on the falling edge in phase B, runs 200 draws and
       judges the final code against the nearest code to the offset-shifted null.
     - rows ``detector_residue``, ``detector_wakeup`` (listed as unmet at slow_cold), ``logic_bench``
       and ``logic_error``; a truncating copy fails the logic bench (``tests/test_logic_bench.py``)
   * - 29
     - The gain hangs on the near-latch load: 1.0045 V/rad at fast_hot, 3.5 at slow_cold and 0.868
       at ff, 1.14 V, 105 C.
     - serious
     - With a positive output conductance the gain is 1.36 V/rad at fast_hot, 1.61 at slow_cold
       and 1.09 at ff, 1.14 V, 105 C, the lowest of the crossings.
     - rows ``detector_gain``, ``detector_gain_hot`` and ``detector_gain_crossings``; the five
       crossings in the design benches document
   * - 30
     - The detector's power-down moves the held phase by an amount that no run shows, since the
       last compare runs with the half step on.
     - moderate
     - The logic runs a check trial at the final code with the half step off and the detector on,
       and the cal post script reads the lead there against the held lead. The input capacitance
       still changes by up to 1.61 fF per node at power-down (``make detector-cin``).
     - row ``powerdown_shift`` at every corner; ``detector_input_cap`` listed in the pending list
   * - 31
     - A short drop in en stops and restarts the tanks but not the search, which then holds
       decisions taken during the restart.
     - serious
     - Any low level of en or rst_n clears the enable synchroniser at once, and its output clears
       the sequencer, so cal_done falls and the search restarts once en is back.
     - reset test (Icarus, RTL and synthesised netlist) with short drops of en mid-search and after
       cal_done; the flow's recovery and removal checks
   * - 32
     - ``.ci/run`` stops at ``pip install`` where python3 is the distribution's own (PEP 668).
     - serious
     - The Python packages go into a virtual environment under build/ (``make deps``), and CI
       installs the venv module from Debian where it is missing.
     - ``.ci/run`` with only the system PATH and an empty HOME
   * - 33
     - Over 20 fresh seeds the calibrated error spread to 3 sigma of 1.64 and 2.17 degrees at tt
       and slow_cold, twice the offset's share, and 9 of 42 points of the asymmetry sweep missed
       half a step plus 0.2 degrees, up to 1.85 degrees: the drawn bank's steps were uneven
       (largest DNL 1.9 to 2.0 LSB), since the switched-node buses of neighbouring groups coupled
       by up to 20 fF in bank I and 33 fF in bank Q.
     - serious
     - The bank's buses are redrawn: d1 and d2 strapped along their rows, vss tracks between the
       d4 and d3 buses and joins, and about the same wiring per unit in every group. The largest
       DNL is 0.31 LSB, and 38 of 42 sweep points end inside the bound.
     - row ``bank_dnl`` of the qcore sign-off and its planted fault ``layout_bus_shields``;
       ``make asymmetry-cal`` and ``make cal-mc``
   * - 34
     - With even steps, the search still ends up to 1.09 degrees from quadrature at slow_cold and
       +1.75%, and the code-8 parts of the mismatch runs up to 1.67 degrees: the bit-3 trial reads
       the tanks 12 ns after an 8-step jump of the code, 1.3 degrees from their static lead.
     - moderate
     - None in this design. The limit of 3.0 degrees holds on every part run; a longer settle
       after the large steps or a faster-settling bank would move cal_done or the bank.
     - ``asymmetry_cal`` in the pending list; ``make asymmetry-cal`` and ``make cal-mc``
   * - 35
     - Parts that end after a large last step move by up to -0.134 degrees at power-down in the
       mismatch runs, past the 0.1 degrees that ``powerdown_shift`` holds without mismatch.
     - moderate
     - None in this design; it follows row 34, since the check trial reads the tanks while they
       still settle from the last step.
     - ``powerdown_shift_mismatch`` in the pending list; ``make cal-mc``
   * - 36
     - The whole sign-off took 12.1 first-cut cal runs of CPU against a budget of 10.
     - moderate
     - The model's drive benches run at 2 ps steps and the detector bench at 20 ps, each checked
       against the finer steps; the sign-off now takes 10.8 runs.
     - ``signoff_cost`` in the pending list; the README's simulation-time section
