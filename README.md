# berquadcal

berquadcal is a 5 GHz quadrature LC oscillator for the half-rate clock recovery of a 10 Gb/s
optical receiver, built as hard IP on IHP SG13G2. Two npn13G2 LC cores are locked in
quadrature by two degenerated coupling pairs. At start-up a 5-bit successive-approximation
loop trims the capacitance of tank I until a quadrature detector reads zero, then it powers the
detector and comparator down and holds the code. The headline figure is the quadrature error
that is left once the detector is off.

This first cut is a complete transistor-level circuit that calibrates in ngspice, with the
logic co-simulated. Nothing is drawn yet, so every figure below comes from the schematic with
estimated wire loads.

## Block diagram

```
 iref ──► bias (always on) ─┬─ vtail_core ───────────┐
                            ├─ vtail_cpl ──────────┐ │
                            ├─ vbase (about 60 mV below vdd)
                            └─ vdet ────────┐      │ │
  en ─────────────────────────────────────┐ │  ┌───▼─▼──────── qcore ─────────────────────┐
                                          └─┼─►│ tail switches                             │
 L_I (1.5 nH, Q 10) ═══ ip/in ◄─────────────┼──┤ lc_core I ◄── coupling_gm Q→I (crossed)   │
 L_Q (1.5 nH, Q 10) ═══ qp/qn ◄─────────────┼──┤ lc_core Q ◄── coupling_gm I→Q (straight)  │
                                            │  │ trim_bank on I (code)  reference bank on Q│
                                            │  └───────────────────────────────────────────┘
              ip,in,qp,qn ──► quad_detector ──► detp,detn ──► comparator ──► cmp
                                    ▲ pd                          ▲ pd, clk
 clk, rst_n, en ──► sar_cal (SystemVerilog) ──► code[4:0], cal_done, pd, hs
```

| Block | File | Contents |
|---|---|---|
| tank_inductor | `cells/tank_inductor.sp` | lumped center-tapped 1.5 nH, Q of 10 at 5 GHz (the PDK has no inductor model) |
| lc_core | `cells/lc_core.sp` | npn13G2 pair (Nx = 4), capacitive base feedback, rppd base bias, fixed cap_cmim, 2.2 mA sg13_lv tail with a source-side enable switch |
| coupling_gm | `cells/coupling_gm.sp` | npn13G2 pair from a cap_cmim tap, 900 ohm with 150 fF between the emitters (48 degree lead), split 0.65 mA tails |
| trim_bank | `cells/trim_bank.sp` | offset-binary bank of identical switched cap_cmim sub-units, a fixed and a switched half step |
| bias | `cells/bias.sp` | always-on degenerated mirror from iref, tail lines, vbase and vdet |
| quad_detector | `cells/quad_detector.sp` | two folded sg13_lv Gilbert cells with swapped ports, RC filter, power-down with constant input capacitance |
| comparator | `cells/comparator.sp` | StrongARM with SR latch, fires on the falling clock edge, power-down |
| qcore | `cells/qcore.sp` | both cores, both coupling pairs, both banks |
| berquadcal | `cells/berquadcal.sp` | top level with inductors, bias, detector and comparator |
| sar_cal | `rtl/sar_cal.sv` | enable synchroniser, midscale settle, five two-cycle bit trials, power-down and hold |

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

Every figure below comes from the schematic, with estimated wire loads and the PDK's devices,
from the whole sign-off run `signoff run signoff/berquadcal.toml` of this first cut (SIGNOFF
OPEN). The worst value over the corners tt, slow_cold (ss, 1.14 V, -20 C) and fast_hot (ff,
1.26 V, 105 C) and over three fixed-seed mismatch samples is given where the row asks for them.
Nothing is extracted from a layout yet, and nothing comes from the model.

| Row | Limit | Result | Worst at | Status |
|---|---|---|---|---|
| Frequency | 4.5 to 5.5 GHz | 4.736 to 5.214 GHz | slow_cold, fast_hot | met on the schematic |
| Start-up to 90% of amplitude | at most 10 ns | 5.59 ns | slow_cold | met |
| Swing of the weaker phase | at least 0.6 Vpp | 0.98 Vpp | slow_cold | met on the schematic |
| Quadrature error after calibration, +2% on I, typical | at most 3.0 deg | 0.003 deg | tt | met |
| The same at every corner | at most 3.0 deg | 0.76 deg | slow_cold | met |
| The same with mismatch | at most 3.0 deg | 1.67 deg | slow_cold, sample 3 | met |
| Quadrature error after calibration, -2% on I, with mismatch | at most 3.0 deg | 1.60 deg | tt, sample 3 | met |
| Untrimmed error at midscale, +2% on I | printed | 9.0 to 12.9 deg | | stretch |
| cal_done after enable | at most 150 ns | 117.2 ns | every run | met |
| Supply power after calibration | at most 12 mW | 8.29 mW | tt, sample 2 | met |
| Amplitude imbalance after calibration | at most 2% | 6.8% | slow_cold, sample 3 | stretch, missed |
| Wrong rotation given way (own row) | at most 16 ns | 15 ns | slow_cold | met |
| Phase noise at 1 MHz | at most -100 dBc/Hz | | | not built yet |
| Model against transistors | within 25% | | | not built yet |
| Logic bench, reset test, flow | | | | not built yet |

Without mismatch the calibration ends on code 6 at tt and fast_hot and 7 at slow_cold (24 to
27 at -2%), and the error before it is 10.1 to 13.2 degrees. After calibration the IP draws
8.33 mW at tt (6.2 mW at slow_cold, 10.5 mW at fast_hot, where no limit applies). The power
counts the IP's own supply and its reference current, not the bench's buffer loads or the
co-simulated logic. It is the time-weighted mean of the supply current. The sign-off run first
printed a plain mean of the samples, which ngspice packs around edges and which read 0.3 to 1.1%
low (8.26 mW at worst), and the power figures here were recomputed from that same run's records
with the corrected scripts/cal_post.py. The design benches and their results are in `doc/design_benches.rst`, the
design review's findings in `doc/design_review.rst` and the failures met on the way in
`doc/failures.rst`.

## Use

Two commands run the main job and the tests on a fresh machine:

```
make typical     # the calibration at the typical corner with +2% on tank I, printing its figures
make test        # the measurement and logic tests (pytest)
```

The project needs `signoff`, the sign-off command installed on these machines, besides ngspice
with XSPICE, Icarus Verilog, GNU make and Python 3 with numpy and pytest. `make signoff` runs
`signoff run signoff/berquadcal.toml`, which simulates the benches at the three corners and with
fixed-seed mismatch and judges every row of the specification. Only a run whose last line is
SIGNOFF PASS is signed off. Until the whole specification is built the run ends SIGNOFF OPEN,
and every row, cell or fault that is not met or not built stands in `signoff/pending` with its
reason. CI (`.ci/run`) installs the Python packages, builds the logic, runs `make test` and the
whole sign-off, and prints `signoff/pending`.

Design benches outside the sign-off are make targets with `CORNER=tt|slow_cold|fast_hot`:
`trim-codes`, `coupling-ac`, `tank-ac`, `comparator-bench`, `detector-bench`, `wrong-rotation`
and `seeds` (the core bench from ten seeds, counting rotations). They run in `build/design/`.

## Simulation time

One calibration run simulates 155 ns at a 2 ps maximum step with the logic co-simulated. The
first one timed at slow_cold took 8 minutes 30 seconds alone on a core, and about 12 minutes
with seven others running beside it, so the bench allows 30 minutes. The whole sign-off
(15 calibration runs, six core runs) took 22 minutes 24 seconds on 8 cores. The whole of
`.ci/run`, in a fresh clone with an empty HOME, took 23 minutes 29 seconds on the same 8-core
machine. On a 2-core machine the same CI would take about
80 minutes, inside the 120-minute limit but far over the 30 minutes that CI aims at.
