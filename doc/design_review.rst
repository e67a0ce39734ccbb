Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who had only the
specification and the plan. They worked concrete cases by hand and reported only faults with a
failing case. A second reading of the plan and the specification added three more cases (rows
12 to 14). The table keeps each finding, the fix that the design carries, and the run that
covers it. "Not built yet" means that the part which would cover it is on the pending list.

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
     - The model is to carry the coupling as Gmc exp(-j phi_c), with phi_c from the coupling
       pair's AC bench.
     - not built yet (model); ``make coupling-ac`` gives |Gmc| and phi_c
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
     - ``make coupling-ac``; mu_c and mu_o not built yet (model)
   * - 8
     - The search truncates, so the residue is up to one step.
     - moderate
     - A switched half step on tank Q is on while the detector runs (see row 13).
     - logic testbench with nulls at quarter steps; cal rows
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
     - The tail drain capacitance is counted at the emitter node and mu_o is to be taken from
       the core block bench at slow_cold.
     - not built yet (model's mu_o)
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
