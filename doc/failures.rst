Design failures
===============

Each entry is a failure met while designing, with its cause and the fix that the
design now carries.

Wrong rotation stayed stable
----------------------------
With 300 ohm of degeneration and 100 to 190 fF across it, the coupling pair led by 33 to
37 degrees at 5 GHz (small signal). Forced into the wrong rotation for 5 ns, the oscillator
stayed there at 5.60 GHz and 1.0 Vpp. We raised the degeneration to 900 ohm with 150 fF across
it, which gives 48 to 51 degrees, and the forced start then returns to I leading Q within
12 ns of enable at tt.

First qcore ran with Q leading I
--------------------------------
A collector pulls its own node down, so a straight link between two tanks inverts. The first
qcore wiring put the straight link from Q to I, the opposite of the intended rotation. The I to
Q link is now the straight one and the Q to I link is crossed.

Buffer load stalled the transient
---------------------------------
An npn13G2 pair as the buffer stand-in stopped with 'timestep too small' once the oscillation
switched it fully off, the self-heating node stalling at zero current. The stand-in is now an
sg13_lv pair with resistor loads, which never leaves the model's range.

Tail current collapsed at enable
--------------------------------
When en closed the source-side switches, each tail's channel drew about 0.1 pC from its gate
line. With 1 pF behind a 4.2 kohm filter and a 50 uA diode, the core tails fell to a third of
their current and took about 15 ns to recover, and start-up took 17.5 ns. Each tail line is now
fed from a 150 uA diode with 3 to 5 pF and no series filter. The tails settle in about 3 ns and
start-up takes 4.7 ns at tt.

Trim bank steps were uneven
---------------------------
With one cap_cmim and one switch sized per binary group, the sidewall and junction terms did not
scale with the group, so the midscale step was two steps wide. A half unit of one cap_cmim was
below the smallest legal size, and two in series left a node with no DC path. Every group is now
a whole number of one sub-unit (m on the kit devices), and the half step is one sub-unit, so all
steps are equal by construction.

Trim bank driver stuck low
--------------------------
The drivers' junction areas were written as 0.3u*W/1u with W already in metres, which gave
0.7 mm2 of junction. The MSB group's driver could not lift its gate in a transient, so the MSB
never switched during a calibration, while every operating-point check looked right. The areas
are now 0.3e-6*W.

Comparator held its last decision
---------------------------------
The StrongARM outputs drove an SR latch of nand gates directly. The latch loaded the two outputs
differently according to its state, which gave about 2 mV of hysteresis. Each output now drives
one inverter, and the latch is built of nor gates behind them. Inputs of 0.3 mV resolve in both
directions at tt.

Icarus image ran only once
--------------------------
An Icarus image runs once in an ngspice process. The noise run that sizes the start-up kick
used it up, and the transient then saw a logic with no ports. The cal bench leaves the logic
out of the noise run (holding the code at midscale) and brings it in at the reset before the
transient.

Detector gain too low and of the wrong sign
-------------------------------------------
Resistive loads behind a PMOS-cascode fold gave 0.03 to 0.1 V/rad of the wrong sign. Two poles
in the linear path lagged it by about 90 degrees, so the swapped cells cancelled, and sinks
smaller than the fold current clipped the switch current. The linear pair now injects straight
into the switch sources, with sinks equal to the tail, and a 520 ohm delay on the switching
drive.

Detector gain stuck near 0.6 V/rad
----------------------------------
With resistive or self-biased loads the slope was bounded by the load drop or by the Early
voltage of the four switch drains on each load node. Current-source loads with common-mode
control and a cross-coupled negative conductance bring it to 2.0 V/rad at tt.

Detector common mode fell at slow_cold
--------------------------------------
Self-biased PMOS loads set the common mode to vdd - Vsg, which fell to 0.475 V at slow_cold and
put the switches in triode. A common-mode amplifier now holds it at 0.6 vdd.

Detector common-mode loop oscillated
------------------------------------
At fast_hot the common-mode loop ran a limit cycle near 110 MHz of about 80 mV, from the low
pole of 80 kohm sense resistors. The sense resistors are now 40 kohm with 220 fF at the control
node.

Detector switches too soft at weak swing
----------------------------------------
Switches of 4 x 0.4 um switched too slowly at 0.6 Vpp. They are now 8 x 0.2 um, with the same
1.6 um2 for offset.

Detector slow out of power-down
-------------------------------
The load control node was pulled to vdd in power-down and slewed back at 10 uA into about 1 pF,
so the output hardly moved for 25 ns. A series PMOS supply switch now cuts the current, the
control node is parked at vdet, and the decoupling is smaller. Wake-up still takes about 43 ns
to settle fully (within 15% by 15 ns), limited by the input bias nodes.

Logic reset lost at time zero
-----------------------------
The Icarus shim writes 0 to every input before any process waits on it, so a reset held low
from time zero gave no edge and every output stayed unknown. The co-simulation top holds the
internal reset high for one delta cycle, so the reset acts at time zero.

Logic image path lowercased
---------------------------
ngspice lowercases the whole .model card, quoted paths included, so an image path with capitals
failed to load. The image is linked into each run folder and loaded by a plain name.

Verilator co-simulation kept stale outputs
------------------------------------------
ngspice's Verilator adapter keeps its last outputs in static storage, so a second transient
ended on code 15 instead of 21. The logic runs under Icarus instead.

Solver stalled in the npn13G2 at fast_hot
-----------------------------------------
Two of the four calibration runs at fast_hot stopped with 'timestep too small' in a core
npn13G2, at 67 ns and 145 ns. At 105 C and 1.5 Vpp each device cuts off once a cycle, and the
model's self-heating node stalls there. The thermal time constant is about 5 ns, 25 cycles, so
only the mean rise matters. The oscillating npn13G2s now run with selft=0 and a fixed dtemp of
3 K (core, about 1 mW each) or 2 K (coupling, about 0.6 mW), from the model's 3.3 K/mW. The core
figures at tt, slow_cold and fast_hot moved by less than 0.1%.

Calibration run cost set by the start-up kick
---------------------------------------------
A calibration run of the first cut took 460 CPU-seconds at slow_cold on the machine where it
was timed, 129,551 time points in 155 ns. Most of the points came from the start-up kick. Each
new trrandom draw is a breakpoint, and with a draw every 10 ps ngspice restarted its step five
times in every 10 ps (0.5, 1, 2, 4 ps) for the whole record, whatever the tolerances. Device
evaluation took 89% of the time, so KLU would not have helped. The kick now holds each draw
for 100 ps and is sized up by 1/sinc(0.5) to keep its density at 5 GHz. With that, the maximum
step sets the points. Gear at 5 ps moved the frequency by 0.5% from its numerical damping, so
the bench runs trapezoidal steps of at most 5 ps with reltol 1e-3, and the record ends once
the held state has been read.

Calibration started from the logic's pre-reset state
----------------------------------------------------
ngspice solves the operating point before Icarus drives any output, so every logic output
read 0 there: the detector was powered up and the code was 00000. Reset then drove pd and
code bit 4 high about 1 ns into the transient, and the bias settled for some 40 ns. Those two
outputs now leave the co-simulated image inverted and pass through XSPICE inverters, which do
drive 1 at the operating point, so the run starts from the reset state with the bias settled
and enable can follow the release of reset at once.

Held state kept drifting after cal_done
---------------------------------------
With the detector on its own bias branch, the swing no longer fell after power-down, but the
phase error after calibration still moved by about 0.015 degrees per nanosecond at slow_cold
until the record ended. Saving every node showed the cause in the trim bank. The off nodes of
groups switched off during the search (16 sub-units of d3, switched off 60 ns before) were
still climbing from 0 V towards their park level 85 ns later, because the pmos that parks
them from vdd/2 is barely on at ss and -20 C. Their junction capacitance moved the tank with
them. The park pmos now sits on 0.7 vdd, which gives it 0.8 V of drive at ss and -20 C, and is
1 um long. An off node settles within about 5 ns at every corner (a trim bank alone, driven at
+/-0.25 V, d0 switched off) and an all-off bank keeps a Q near 4, as the first cut's pull-ups
from vdd did. Its longer channel raised the off capacitance, so the unit cap grew from 1.2 to
1.3 um to keep the reach. The cal post script also fails a run whose held state moves between
the two halves of its window.

Calibration still too dear with the drawn core
----------------------------------------------
Magic's extraction of qcore draws every trim sub-unit as its own devices, 780 MOS against the
schematic's 250, and a calibration run with it took 667 CPU-seconds at slow_cold, 145% of the
first cut's. The benches now run that netlist with identical devices on identical nets merged
into one with m (``make extract``). The figures moved by under 0.002 degrees and 0.002%, and the
run takes 198 CPU-seconds, 43% of the first cut's, still over the 35% budget.

Calibration cost, second pass
-----------------------------
At 43% of the first cut's cost the cal run was still over its 35% budget. Its record showed
29,952 time points for 130 ns against 26,000 at the 5 ps limit, 3.85 Newton iterations a point
and 84% of the time in device loading, so we cut the iterations and the devices rather than the
step. MOS sub-units drawn with source and drain the other way round now merge as well (140 MOS in
qcore instead of 188, 13% less time). abstol of 1 nA in place of 0.1 nA saved 6% of the
iterations. The kick stops at 12 ns, after start-up, which removes its breakpoints from the rest
of the record (11% fewer points). The calibrated phase moved by under 0.002 degrees and the
frequency by 0.01% at slow_cold. A shorter record failed, because the held window needs 14 ns
after cal_done. The run now costs 29% of the first cut's.

qcore drew tank caps that did not fit
-------------------------------------
The extracted core added 70 to 90 fF per tank and lowered the frequency by 5.6%. Shrinking the
square tank caps from 13.4 to 12.4 um made tank stubs meet other routes, so the caps keep their
13.4 um width and are 11.5 um tall.

Layout: top plates, vias and taps
---------------------------------
TopMetal1 must be 1.64 um wide, wider than a 1.2 um cap's top plate, so every small cap sits under
a 1.64 um stripe. The PCells' via pads failed the minimum-area rules until they were 0.38 um or
elongated, and shapes off the 5 nm grid failed until every point snapped to 10 nm. A 4.8 um
single-finger pmos drew contact bars that fail DRC, so it has two fingers. An ntap1 over a
driver pmos made a pnpMPA that shorted vdd to vss, and a resistor fed only through a ptap failed
LVS until a metal route reached it.

Layout: bank straps coupled the banks
-------------------------------------
The first straps of the switched nodes, on Metal3 and then Metal4, coupled the two banks' nodes
and cut the reach to 1.64% at tt. The straps moved to Metal5 in the gaps between rows, one bank
per gap, and the reach came back to 2.97%. The first order of the tank tracks left tank I about
5 fF heavier than tank Q, so the tracks now alternate ip, qp, in, qn.

Layout: tanks coupled to each other
-----------------------------------
In the extracted core I and Q swung 1.06 and 0.88 Vpp. Pruning capacitors from the netlist
showed the cause: about 43 fF between ip and qp (and in and qn) from the bank's TopMetal1
stripes side by side. Reordering the columns to I I Q Q | Q Q I I cut it to 29 fF, which still
shifted the untrimmed lead by about 9 degrees, and with -2% on tank I the search ended at codes
30 and 31 of 31. The columns now run in pairs, ip ip qp qp qn qn in in | qn qn ip ip in in qp qp,
so each node has one neighbour of each node of the other tank, and the tank tracks run ip, in,
qp, qn with 4 um between in and qp. The differential coupling fell from 46.9 to -1.0 fF and the
untrimmed lead at tt from 99.3 to 88.0 degrees. On the way, n-side straps on Metal4 under the
Metal5 p-side straps coupled a group's two sides by 10 to 16 fF and cut the reach to 1.97%, so
each bank keeps one Metal5 track per gap to edge and centre buses. Buses at 0.5 um pitch failed
the Metal3 to Metal5 spacing rules at their via pads, and TopMetal1 bridges drawn to the pad
edges failed TM1.b, so the buses sit at 0.8 um and the bridges stop at the stripe edges.

Detector bias line left open
----------------------------
When the detector got its own reference diode, the diode was left unconnected to the idet port,
and the design bench read 0.01 mA. It is now fed through a 4.5 kohm ladder.

Common-mode loop unstable
-------------------------
With the loads split into a fixed part and a controlled part, the common-mode loop first had
-15 degrees of phase margin, since the loads had too much common-mode gain and the output pole
sat near 30 MHz. A zero resistor in series with the loop capacitor gives 66 to 75 degrees.

Comparator kickback and a latched detector
------------------------------------------
A larger comparator input pair kicked the detector output by 40 to 100 mV, so the pair went back
to 5 um2. A stronger cross-coupled load latched the detector at cold, since its cancellation
grows as the temperature falls (the hot gain is about 0.45 of the cold). The pair is now
degenerated and limited in strength, which is why the gain at the fast hot crossings stays
under 1 V/rad.

vbase replica clamped at cold
-----------------------------
The first replica feed for vbase, a 220 um pmos, ran out of headroom at slow_cold and left
vbase 76 mV under vdd with 24 mV of tail margin. A 560 um feed and a 64 um replica fixed it.
At fast_hot the base-collector peaks still passed 0.4 V with vbase at 1.03 V because the swing
was 1.48 Vpp, so the core tail came down to about 1.9 mA.

Base-collector peaks over 0.4 V at the fast crossings
-----------------------------------------------------
Run unforced at the crossings on the extracted core, the core reached 0.440 V of forward Vbc at
ff, 1.26 V and -20 C, and 0.416 V at ff, 1.14 V and 105 C. The ff tails carried 1.72 to 1.87 mA
and swung 1.12 to 1.21 Vpp, with vbase 0.26 to 0.29 V above the core's Vbe. Cutting only the
margin resistor brought Vbc under 0.4 V once the tail margin fell to 30 mV or less, so the core
tail reference went from 1/12.7 to 1/11.8 and the margin resistor from 4.6 to 3.9 um. Vbc is now
0.379 V at worst, every tail keeps at least 47 mV over its saturation voltage, and the swing
fell by 7 to 9% (0.748 Vpp at slow_cold). Both crossings are now project rows from fast_hot.

Swing fell at the detector's power-down
---------------------------------------
The weaker swing fell by 2.1 to 2.5% at cal_done. The powered-down state was not the cause, but
the way there: the eight 600 fF taps discharge into vbw through their 6k resistors for tens of
ns, so the switch gates stayed near 0.8 to 0.94 V while the sinks pulled the channels to 0 V.
The strongly inverted switches behind the taps loaded tank I with 251 uS against 184 uS with the
detector on (slow_cold, 0.9 Vpp). ``make detector-cin`` reads the off state from an operating
point and did not see it. Parking vbw at other levels traded conductance against capacitance
and left the cal at 2.49%. In power-down small pmos now lift the fold nodes and the load nodes to
vdd, the sinks lose their gate line (vsk) and the cross pair's tails open at the drain. A switch
in each sink's drain cost gain (0.90 V/rad at tt for 8 um) or railed the common-mode loop at
fast_hot (3 um), and a shared source switch cut the sink current by a tenth, so the sinks are
cut at the gate, where a pass switch carries no DC. The swing change is now 0.21% at slow_cold.

Detector offset traced to the switch pairs
------------------------------------------
With mismatch confined to one device group (``make offset-groups``, 10 seeds at tt), the switch
pairs give 2.42 degrees sigma and every other group 0.5 or less. A threshold mismatch shifts a
pair's duty cycle, and the pair's 94 uA of DC current turns that into about 2.4 uA of output
offset, 2.1 degrees at 64 uA/rad. The kit draws length mismatch (2 nm) once per instance, so at
0.13 um it adds 2.1 mV per switch to the 3.1 mV of threshold mismatch. Three attempts on the
sizing: sinks at 150 uA with the loads rescaled (1.70 degrees, but the common-mode loop railed at
the fast corners and crossings and the gain fell to 0.91 to 0.96 V/rad there), the same with
0.2 um switches (1.35 degrees, but more loss and input capacitance in power-down), and sinks at
130 uA (the switch pairs ran dry). None was kept. Chopping the switching port would cancel the
offset, but it needs the logic to tell the detector which of a bit's two cycles it is in.

Model's core law fitted at the wrong amplitude
----------------------------------------------
The first model took the core's conductance in the reference paper's form, mu_o (1 - (A/alpha)^2),
with a straight line in A^2 through the core pair's first harmonic near the coupled amplitude. At
tt that gave mu_o = 0.046 and a free-running amplitude of 0.21 V, well under the coupled 0.54 V,
because the coupling pairs' lead feeds the tanks in phase and the cores run past the point where
they alone would settle. With a lossier tank the fitted mu_o went negative and the bench stopped.
The model now states the core's law at the coupled amplitude, as its value g_core and the
relaxation parameter mu_o = -(A/2 G_L) dGmo/dA there (0.31 at tt). The cubic is the same, and for
a core that settles alone at that amplitude it is the paper's form again.

Closed-form asymmetry check missed by 11%
-----------------------------------------
The model's steady error under a capacitor asymmetry was 11% under the closed form of the
amplitude and phase equations at Q = 7 and a coupling strength of 0.8, and the miss grew with the
coupling (4% at 0.3, 17% at 1.2). The closed form drops the ratio of the two tanks' capacitances
from their phase slopes, which is an error of about zeta/Q. The test now runs at Q = 14 with zeta
of 0.3 and 0.6, where that term is under 5%, and holds the model to 6%.

Phase-noise fault too weak
--------------------------
A planted slip must push the phase-noise estimate past -100 dBc/Hz at every corner. The loss of
the whole inductor written into each half (Q of 5) gave -99.84, -97.69 and -100.26 dBc/Hz at tt,
slow_cold and fast_hot, so fast_hot still passed. Ten times the detector's tap damping resistors
moved fast_hot by 0.3 dB. A wrong lead in the coupling pair cannot be planted, because the pair
is inside the drawn qcore and the sign-off refuses an extraction that no longer matches its
schematic. The fault kept is the bias's pmos copy for the core tail left at the unit width, which
gave -97.50, -91.14 and -99.48 dBc/Hz.

Flow left a spacing error at the ring
-------------------------------------
With pins on all four edges and 40% utilisation, detailed routing kept one Metal3 spacing error
between clk and VDD near the core ring from its third to its fifteenth pass and cleared it only
at the sixteenth (71 s of routing). Pins on the left and right edges route through the via stacks
where the rails meet the ring. The pins are now on the top and bottom edges at 35% utilisation,
and routing is clean at its fourth pass in 13 s. Both changes went in one run, so which one
cleared it is not known.

Kit cell models stop Icarus
---------------------------
The gate-level reset test stopped at compile with "sorry: ifnone with an edge-sensitive path is
not supported", at 68 places in the kit's sg13g2_stdcell.v. Icarus does not simulate specify
blocks anyway, so the test compiles a run-time copy with those lines removed.

Verilator image name
--------------------
With only .sv sources, `ngspice vlnggen` wrote its image as a bare ".so", since it names the
image after the first .v argument. The make rule renames it.

Model missed the drawn core by 1.2 degrees
------------------------------------------
With the core and coupling pairs measured as schematic cells, one coupling serving both links,
the asymmetry sweep put the model 1.1 to 2.2 degrees above the transistors from -3% to +0.5%
(30% apart at -2% and tt), although +2% agreed within 6%. The schematic core alone gave -0.70
degrees at no asymmetry, as the model did, and the extracted core -1.96 degrees, so the drawn
layout added about -1.25 degrees and lowered the swing by 8%. The pairs are now measured in place
on the extracted qcore, one tank driven at a time, and the model carries each tank's core and
each link's coupling as its own.

Fit window jumped between grid points
-------------------------------------
The core's law was first fitted through the four drive amplitudes nearest the coupled one. Tank
I's amplitude (0.491 V) and tank Q's (0.511 V) fell on either side of the window's switch, so the
two identical cores got mu_o of 0.44 and 0.27. The law is now taken from a cubic through every
drive point, which moves smoothly with the amplitude, and the two cores give 0.32 and 0.31.

Detector input capacitance fell at power-down
---------------------------------------------
In power-down the lifted fold nodes take the switch channels away, so each switching tap's input
capacitance fell by 2.0 to 2.6 fF (0.9 Vpp, tt and slow_cold). Parking vbw at other levels traded
that against conductance (an earlier attempt). A kit nmos of 1 x 0.26 um reads about 2.1 fF more
with its source and drain at 0 than at 1.2 V, so a small nmos on each switching gate node, with
source and drain on pdb, forms its channel only in power-down. At 1.3 x 0.26 um the change was
0.53 fF per node and 0.24 fF per tank. At 1.5 x 0.26 um, kept, it is 0.38 fF per node and 0.14 fF
per tank at 0.9 Vpp, and 1.02 fF per node and 0.44 fF per tank at worst over every corner and
swing of ``make detector-cin`` (3.41 and 1.63 before). It is not zero, because the switches'
on-state capacitance follows the swing and the stand-ins' does not.

Detector gain at the fast hot crossings, three attempts
-------------------------------------------------------
The gain is 0.868 V/rad at fast_hot_low and 0.883 at fast_wcs_passives. Gain over the output time
constant stays near 0.7 to 0.9 V/rad/ns at every corner, since it is signal current over output
capacitance, so 1 V/rad hot and a fast settle cold need the output conductance to move by only
about 12% between them, where it moves 3.2 times. Linear pairs of 12 um gave 0.822 (the linear
port already steers fully at 0.6 Vpp, so the wider pair only added lag). Longer switching-drive
resistors (1.0 and 1.5 um) gave 0.897 and 0.904. A quarter more current everywhere gave 0.802
and pushed the cold residue to 18.7%. None was kept.

Detector settling near latch, three attempts
--------------------------------------------
At slow_cold 38% of a phase step is still missing at the first decision (54% at
slow_bcs_passives). The cross pair's tails sit in triode there (Vds 0.166 V against a Vdsat of
0.212 V), which raises the negative conductance to about 138 uS a side against 96 uS hot. A 16 um
cross pair gave 30.2%, the cross-pair tails on their own low-Vdsat bias 28.4%, and that bias with
a wider diode, wider tails and the 16 um pair 26.2% (fast_hot_low gain 0.947). None reached the
hot gain as well, and none was kept.

Detector wake-up, three attempts
--------------------------------
The detector takes 26.8 ns to come within 5% of its settled output after power-up at tt. The
figure has a floor near 26.3 ns that comes from the comparator: each precharge kicks the
differential output by about 75 mV against a 120 mV signal, and the kick decays with the output
time constant. Under that floor vbw sags at wake-up, because its replica sinks before vbp
returns. Driving the replica's switch from a node lifted by vbp halved the late error but left
26.79 ns. Adding 1.2 um cross caps in the comparator cut the kick to 69 mV (26.54 ns), and 5 um
output filter caps to 33 mV (26.25 ns). None was kept, since the kick needs a comparator of its
own design.

Synthesis refused two asynchronous clears
-----------------------------------------
The enable synchroniser was first written with negedge rst_n and negedge en in its event list,
cleared while either is low, so that a fall of rst_n is an edge even with en already low. The
slang front end of the flow's yosys stops on that ("multiple asynchronous loads unsupported"). The
clear is now one net, rst_n and en, which the gate netlist carries as an and gate.

Synchroniser left unknown in the RTL from time zero
---------------------------------------------------
With en low from time 0, the clear (rst_n and en) was low from the start and never fell, so in
the RTL testbenches the flip-flops stayed unknown until the first clock edge, while the gate
netlist's level-sensitive models were reset at once. The testbenches now hold en unknown until
the reset, as it may be at power-up, so the clear falls with rst_n, and the Icarus co-simulation
top holds en and rst_n high for one delta cycle.

Half-step judge failed on the detector's residue
------------------------------------------------
With each final code judged strictly against the code nearest the offset-shifted null, 10 of the
logic bench's 200 draws (on 95caf8c) ended on the neighbour code, with nulls up to 0.12 steps
from a boundary that an early trial decided. The card leaves 3% of the previous trial's phase
step in every decision, and after the first trial that step is up to 8 codes, about 7.3 degrees,
so the trial at the next level moves by up to 0.22 degrees. The wake-up drift moves the first
decision by 0.1 degrees. The bench now allows the neighbour code only within the guard of the
trial that decided that boundary, which the card's residue, settling, drift and noise set for
each trial.

Chopped detector: switch pairs set the output resistance
--------------------------------------------------------
With the cross-coupled pair removed, the gain fell to 0.62 V/rad at tt and 0.50 at ff, 1.14 V and
105 C (schematic, design/ngrun.py on design copies of benches/detector.sp). The output resistance was 10k differential, and longer switches or loads hardly moved it.
The operating point showed why: each switch pair carries about 47 uA per device at balance with
65 uS of drain conductance, and four of them sit on each output. The switch drains now meet
the outputs through an nmos cascode on each side, and the sense resistors (68k each) set the
output resistance instead. Output resistance no longer depends on a negative conductance, so
nothing comes near latch at any corner.

Chopped detector: each Gilbert cell alone read 33 degrees off
--------------------------------------------------------------
Chopping left 0.30 degrees of offset at 1 sigma (design/det_offsets.py, 10 seeds at tt, schematic,
on design copies of the detector), and confining the mismatch to
one group at a time pointed at the tails (0.19), the taps (0.18) and the switch pairs (0.16),
none of which a chop should leave. With one cell's linear port tied to vdd, the other cell alone
read its zero 33 degrees from quadrature, and the first cell 33 degrees the other way. The linear
current lags the switching drive by about 18 ps through the fold node, and only the port swap
cancels it, so a 1% gain difference between the cells leaves about 0.3 degrees. A 1.43k series
resistor on each switching drive brought each cell within 1 degree, but the offset grew to
0.42 degrees sigma, because at that time constant the switch gates' capacitance mismatch sets the
LO phase, and each drive then loaded its tank with about 0.5 mS. The drive keeps its 130 ohm, on
a 4 x 2 um body for matching. Tails of 60 x 1 um for matching broke the mirror ratio to the
0.5 um reference and railed the common-mode loop, so they stayed at 30 x 0.5 um.

Comparator kicked its floating inputs at sampling
-------------------------------------------------
The StrongARM precharged at the rising clock edge, the same edge at which hold opens the input
switches, and the precharge lifted both floating inputs by about 0.33 V at slow_cold (schematic, design/ngrun.py on
a copy of benches/offset.sp with its waveforms written out). Any
mismatch turned part of that into a differential error, and the readings of consecutive trials
did not lie on a line. The stage now evaluates for about 1.5 ns after each falling edge and
precharges then, while the SR latch holds the decision, so the inputs are quiet when the
sample is taken. chop acts through 0.15 ns of RC and gates that switch on faster than they
switch off, so the sample precedes the chop's step and the tail always has a pair to flow in.

Detector common mode crashed at wake-up
---------------------------------------
After power-down the outputs fell to 0.2 V for about 15 ns at slow_cold, and the first decision
with mismatch was up to 0.5 degrees off (schematic, design/ngrun.py on design copies of
benches/detector.sp and benches/offset.sp). Four causes added up. vbw, vbl and vcas were parked or
switched off, so the tap network (about 5 pF on vbw) and the cascode gates recharged through
20 uA replicas. The sink gates took about 1 pC from vdet. vbp was kicked by 90 mV as the load
supply switch closed and recovered with 7 ns. And ctl was parked at idet, up to 0.12 V from its
working level. The bias lines now stay on in power-down (about 150 uA), the sinks are cut at a
shared source switch with their gates on their own line from vbp, vbp and that line run at four
times their power-down current while the detector is on, ctl is parked at a quarter of the way
from vbp to vdd, where it works at every corner, and the outputs are parked at the common-mode
reference.

Detector wake-up at slow_cold, three attempts
---------------------------------------------
The first decision after power-up is 0.116 degrees from its settled value at slow_cold
(``signoff sim signoff/berquadcal.toml detector --corner slow_cold`` on c349173) and 0.366 at
fast_wcs_passives (``design/ngrun.py``), against 0.1. The attempts ran on design copies of
the detector with design/ngrun.py. At slow_cold the phase A sample of the first trial is 6 mV
high, because the loads push the outputs to 1.13 V for the 3 ns the sinks need to pull the fold
nodes and cp down from vdd, and the common-mode loop then takes about 15 ns to settle. 2.4 pF on
vbl and on vcas left it at 0.145 degrees, parking the fold nodes and cp at vbw instead of vdd
gave 0.151 (and 0.18 at fast_hot), and an RC of about 1 ns on the load supply switch gave 0.145.
A 6 ns RC there let the sinks pull the outputs to 0.2 V instead. None was kept.

Trim bank steps uneven on the drawn core
----------------------------------------
``make asymmetry-cal`` ended nine of 42 points (seven at slow_cold) more than half a step plus
0.2 degrees from quadrature, 0.69 to 1.85 degrees off, although only three of its 210 decisions
went against the lead that the tanks held at them, each within 0.16 degrees of quadrature.
Reading the leads trial by trial (cal bench at slow_cold and -1.5%, extracted qcore) showed why: switching d0 on moved the lead by -1.47 degrees, d1 alone by
-1.28 degrees, so code 22 sat between codes 20 and 21, and the half step moved it by 0.98 degrees
against a step of about 1 degree. The same point on the schematic core ended 0.27 degrees from
quadrature. In the extraction the switched-node buses of neighbouring groups couple by 17 to
20 fF in bank I and 22 to 33 fF in bank Q, as much as a small group's own capacitors, so an off
node's capacitance to ground depends on the state of the next group and the steps no longer scale
with the unit count. We take that coupling as the cause from the netlist; no run with those
capacitors removed was made. The reach bench now steps every code, and on 072a263's layout its
largest differential nonlinearity is 1.95 LSB at tt and 1.86 at slow_cold (extracted qcore), with
the step from code 7 to 8 the widest. The redrawn bank of 0789128 (next entry) brings bank I's
coupling between groups under 0.4 fF and the largest DNL to 0.30 LSB at tt and 0.31 at slow_cold
(``signoff sim signoff/qcore.toml reach``, extracted). Of the nine points that missed, run one at a
time on that extraction (``signoff sim signoff/berquadcal.toml cal``), seven now end 0.05 to 0.51
degrees from quadrature, inside the bound, and two stay out (see the last entry). The whole sweep
has not been rerun, so its table and ``signoff/pending`` still hold the earlier misses.

Shielded trim buses starved the small groups
--------------------------------------------
A first redraw kept the old bus routing and put a vss track beside every switched-node bus, join
and strap. Bank I's coupling between groups fell to 0.4 fF, but the steps were still uneven, now
from each group's own wiring: d0 read 1.60 LSB and d1 1.27 LSB, the largest DNL was 2.6 LSB and
the reach fell to 1.8% at tt (reach bench on an uncommitted draw, extracted). Every group ran the
same buses up to the joins above the array whatever its size, and a grounded track turns all of a
bus's coupling into capacitance to ground, so d1's off nodes carried several times the wiring per
unit of d4's. Straps along every row for every group did no better (1.8%), since a strap the
length of the row beside the plates costs more than d4's share of a bus. The bank now straps d1
and d2 along their own rows below the bused groups, keeps buses, joins and vss tracks for d4 and
d3 only, puts d3 in the top rows where its buses are short, and runs d0's and d4's straps on
until every group carries about the same wiring per unit. The reference bank's d4 buses are
wider, which centres the reference between codes 00000 and 11111 and holds the reach at 2.59% at
fast_hot.

Search decided on unsettled or near-null leads at slow_cold
-----------------------------------------------------------
With the redrawn bank two of the four worst points of the sweep at slow_cold still ended more
than half a step plus 0.2 degrees from quadrature (``signoff sim signoff/berquadcal.toml cal
--corner slow_cold``, 0789128's extraction): +1.75% at 1.09 degrees on code 8 and -2.5% at
0.81 degrees on code 26. The static leads at the codes involved (a design copy of
``benches/core.sp`` with the code and half step set, ``design/ngrun.py --extracted``) show
even steps: 1.01 degrees from code 7 to 8 and 0.85 from 25 to 26, with a half step of 0.51 and
0.49 degrees. At +1.75% the bit-3 trial read 90.7 degrees at code 8 with the half step on, 12 ns
after the code jumped down from 16, where the static lead is 89.40, so the search kept bit 3 and
code 7 (89.90 degrees) was out of its reach. At -2.5% the bit-1 trial at code 26 read 89.82
degrees (static 89.67) and the decision went against it, which is within the detector's
residual offset; code 25 holds 90.03. Neither has a fix in this design.

Two sweeps started together lost every run of one
-------------------------------------------------
``make asymmetry-cal`` and ``make cal-mc`` were started a second apart. Each target runs ``make
build`` first, which redraws qcore and deletes its extraction before writing it again, so the
cal-mc runs that started while the second target was extracting found no netlist, and all 42
ended as failed runs with no figures. The sweep scripts count such runs as failures and print no
statistics from them. The targets now say that they must run one at a time, and the lost sweep
was run again with ``design/cal_mc.py`` directly once the build had finished.
