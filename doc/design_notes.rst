Design notes
============

Each note records a failure met while the design was built, with its cause and the fix.

Select window closed after the ring's own edge
----------------------------------------------

The settling run showed the first ring cycle after each injection 27 ps longer than the others, a
sawtooth of that size in the output timing. The window closed on the falling p3, which is the same
instant at which n3 rises at the mux input, and the select generator's delay kept the mux on the
reference branch past it. The window now closes on the rising p2, 2T/8 after the injected edge plus the
generator's delay. It still stays open beyond a natural edge 56 ps late (the largest residual of the
band search) at 4.0 GHz.

Behavioural ring lost its pulse
-------------------------------

The first behavioural ring ran its p and n chains as two free inverter chains joined only at the mux,
an eight-stage ring whose duty cycle nothing held. After an injection the pulse narrowed until the ring
stopped. Each n output is now the complement of its p stage, as the keepers make it in the transistor
ring.

Behavioural divider ignored its clock
-------------------------------------

XSPICE flip-flops default to output delays of 1 ns, so the behavioural divider toggled on every fourth
edge. Every digital model in it now states its delays (1 ps).

Whole-loop deck has no operating point
--------------------------------------

ngspice finds no DC operating point for the whole loop, and none for the divider or the kit flip-flops
at -40 C: stack nodes between two off devices leave the matrix singular. The loop decks start from
power-up with ``uic`` and a 0.5 ns supply ramp, which the bias start-up must survive anyway. Block
benches use ``uic`` under reset or ``.options rshunt=1e10``.

Whole-loop deck far slower than planned
---------------------------------------

The first cut has about 1,400 BSIM-CMG devices against the 350 planned, and the kit flip-flops bring
about 530 extracted resistors each. The whole loop costs about 30 s of CPU per simulated ns with KLU
and a 2.5 ps step on a loaded machine, so 40 reference cycles would take over an hour a corner. The
divider was rebuilt from 178 to 86 devices with its own dynamic flops, and the transistor run is 12
reference cycles until the other blocks follow.

Settling deck aborted near reference edges
------------------------------------------

With a 5 ps maximum step the settling deck stopped with "timestep too small" 80 ps after each
reference edge. Both loop decks use a 2.5 ps maximum step.

Ring: disabled branches loaded the input
----------------------------------------

Each plain stage carries a disabled copy of the mux's reference branch, so every stage delays as the
mux does. With the copy's gates on the stage input, the band curve bent by 4 % and lost range. The
copy's gates are now tied as the mux's are while refp is low, which cut the curvature to 1.5 %.

Ring: Kvco/f too high and S-shaped
----------------------------------

A large vctrl footer gave about 0.8 /V with a sharp S-shaped curve. The footer is now 15 fins at vdd in
parallel with 24 fins on vctrl, which gives 0.55 /V at the 4.0 GHz lock point at tt.

Ring: natural edge late and the top step too large
--------------------------------------------------

The nat replica's dummy load had two branches, which made nat 1.25 ps late; it now has one. The code-0
step was 1.33 %; the bit capacitors were retuned from the fits to 1.295 %.

Ring bench: step and period noise
---------------------------------

BSIM-CMG failed to converge on a large step at a fast edge, and a step that followed each code's period
left 0.1 ps of noise on the LSB. The ring bench uses a fixed 3.5 ps maximum step and retries once at
half the step.

PFD replica too fast
--------------------

The first tau_win replica came out 19 ps fast, so it equalled the reset time instead of exceeding it by
20 ps. The shared clear gate carried two flop loads and the replica's outputs were unloaded. One clear
gate per flop, with the same loads copied into the replica, gives +19.4 ps at tt.

Trim line: binary capacitors and kick-back
------------------------------------------

The 0.15 fF wire load on each plate net broke the binary ratios, so the line is built of equal unit
cells. The step 31 to 32 was 1.76 ps because the rising node kicked the switch gates through their
channels; local buffers sized to each bit's gates brought it to 0.69 ps.

Divider: TSPC stopped and leaked
--------------------------------

The first TSPC stage never toggled, because its keepers were as strong as the evaluation stack; the
master keeper is gone and the eval keeper is weaker. At ss and 125 C the master node of a stopped
divider drifted 16 mV/ns; the reset state now drives every node while the clock is stopped, and a
delayed-clock keeper holds eval.

Kit-cell symbols netlisted as empty subcircuits
-----------------------------------------------

xschem wrote empty .subckt stubs for kit-cell symbols, which the netlister took for the cell's own
ports. The symbols carry ``spice_primitive=true``.

Select driver too slow, and q1 late
-----------------------------------

Two AOI22 stages opened the window 22 ps late at tt and 29 ps at ss, against 18.75 ps of half-window
at 4.0 GHz to spare; one stage of own devices on the falling n1 opens it in 6 ps. As a flip-flop on the
rising n0, q1 needed q0 within T/4 of p2, but the kit flip-flop's clock-to-output is 45 ps at tt; q1 is
now a latch open while n0 is high.

Trim detector over its budget
-----------------------------

The detector's remainder is 5.2 ps at tt and 11.4 ps at ss against 1 ps, because its ports leave its
reference replica without vctrl, the band code and refn. Not fixed yet: the cell needs those ports.

fbg gated by the select window
------------------------------

In the first settling run the behavioural ring was fitted 3.2 % off, so after the launch the natural
edge came 177 ps before the reference, outside the select window. fbg was nat gated by that window,
so the PFD saw no fbg edge, UP latched and vctrl ran to the rail. The same happens on silicon after any
disturbance beyond the window, and in BAND a ring 1.4 % fast drifts by several ring periods over 16
cycles. fbg is now a flop that takes q1 on the rising nat: q1 spans the N-th natural edge by half a ring
period on each side in ring time, so fbg rises with that edge at any offset from the reference and in
every mode, and stays high for one ring cycle. The select window gates injection only.

Kit cells in the select generator
---------------------------------

The select generator's 17 kit cells entered the loop in their extracted views and cost more CPU than its
own devices by far. Its flops and latches are now static master-slave circuits of own devices with
clocked-inverter keepers, clocked by the ring's complementary phases where one exists, and its gates are
own complex gates.

Loop analysis stopped on the launch
-----------------------------------

The loop bench analysed every reference edge after the first, including the launching edge, whose
injected p0 edge has no natural partner, so the bench exited although the loop ran. The analysis now
starts at the first injected cycle after the launch, and a unit test holds a launch cycle in its input.

Band chosen on a lightly loaded ring
------------------------------------

The loop bench took the band and the lock point from the ring bench, whose phases carried one 4-fin
inverter each. In the whole loop the select generator, divider, DCC and trim detector slow the ring by
2 to 3 %, so at tt the natural edge of the first injected cycle came 159 ps after the reference, before
the window opened, and no injection followed. The ring bench now carries the loop's own loads on every
phase.

Divider released on the launching edge
--------------------------------------

The sequencer released div_rst_n on the launching ref_clk edge, so the divider's reset recovery had to
fit within half a ring period less the logic's output delay before the first rising n0, about 40 ps at
band 0. div_rst_n is now released on the falling ref_clk edge before the launch, when the held ring's
last edge has passed and no other comes until the launch.

Select window opened by a falling reference
-------------------------------------------

In the select generator bench with the reference falling on the N-th natural edge, sel opened 37 ps
after refp fell, just as the ring's own edge rose, and the mux then pulled p0 back to the low reference:
a 45 ps runt and an extra ring edge that the divider counted. The opening was gated by refp at the
moment (sel may rise while refp is low), and the opening phase n1 stays low until T/8 after the natural
edge, so a reference that fell inside that interval opened the window late. refp is now taken into a
latch that closes on the falling n1, so only a reference already low when the window opens can open it,
and the path that keeps sel high until the rising p2 holds a window that is open but never opens one.

Solver stopped at ff and -40 C
------------------------------

At ff and -40 C the select generator bench stopped with "timestep too small" on vctrl, 6 to 12 ns into a
run, with the default solver and with KLU alike, and with Newton's iteration limit raised to 100. A
1 GOhm shunt on every node with an absolute current tolerance of 10 pA ran one case through and stopped
in the next. A 1.25 ps step ran it through at 1.7 times the CPU, and so did a truncation-error factor of
1 (trtol) in place of 7, at no measurable cost at tt. The whole-loop and select generator decks now use
KLU, the shunt and trtol = 1. The shunt leaks 0.35 nA from C1, which the loop meets with an offset of
less than 0.1 ps.

Behavioural ring locked to the time step
----------------------------------------

With a switching threshold of 10 mV in its tanh and a 5 ps maximum step, the behavioural ring ran at
exactly 250.00 ps whatever its fitted frequency, because each sharp stage acts as a comparator sampled
on the time grid and the period locks to a whole number of steps. At 50 mV the free ring still locked
to 42 steps over a 0.4 % range of its frequency, and in the settling run the natural edge jumped by one
step (5 ps) between reference cycles. At 150 mV the ring alone follows its fitted frequency smoothly,
with 0.04 ps rms of period ripple from the grid.

Behavioural ring could not inject fast enough
---------------------------------------------

The behavioural mux stage had one time constant for both inputs, about 40 ps at 4.0 GHz, so its
injection delay could not come below 34 ps even with no reference lag, against 31.6 ps for the
transistor mux at tt. While sel is high the mux stage now takes its own time constant (tinj), which
the fit sets from the transistor probe's injection delay.

Loaded ring not injected
------------------------

The loop bench started the whole loop at the ring bench's lock point and the ring ran 258.6 ps, 2.9 %
slower than on the bench, so its natural edge came 170 ps after the reference and no injection
happened. The bench now reads the free-running period between the launch and the first injection,
searches the band again for a target scaled by that ratio, and checks that the loaded ring injects.

Select generator bench over its time limit
------------------------------------------

The select generator bench simulates the ring, divider, select generator, PFD and reference path on
transistors for about 170 ns over its six cases, 16 cycles with injection off among them. It took 29
minutes at tt on a loaded machine against a 25-minute limit, so the sign-off run stopped it at every
corner. Its limit is now 50 minutes.

Loop settles off the balance of its delays
------------------------------------------

The loop bench first chose the trim code from the delays of a short run alone (the natural offset at
which fbg meets ref_pdd), and predicted a lock within 0.1 ps at tt. The settling run at that code
headed for about -10 ps instead, and the transistor run drifted the same way by 0.25 ps a cycle. A
short run of the PFD into the pump with cp_out held shows no net charge with fbg 9.8 ps after
ref_pdd, not at zero, so the loop holds a static offset of its own. The sign of that offset against
the runs is not understood yet. On the chip the TRIM search runs with the loop closed and trims it
away, so the bench now runs the closed loop for 30 cycles at the first code, fits where it is heading,
and searches the trim code again from that offset.

Trim run fitted past the settled offset
---------------------------------------

The single 30-cycle trim run approached the settled offset from one side only, and the fit of
c + a r^n to its tail put it at -5.24 ps at tt (trim 46, CI run of commit 59d9e31). Copies of that run's
deck, run alone, settle flat at -4.70 ps over 69 cycles, and climb to -4.74 ps in 29 cycles when
started 10 ps ahead. The approach has a fast and a slow part, and the one-sided fit ran 0.54 ps past
the level. That error went into the trim code and left the settling run 0.58 ps off. The bench now
runs two 15-cycle runs in parallel, from the predicted lock point and 10 ps ahead of it, and fits one
level and one ratio to both. In the loop bench at tt on commit 32abcab they give -4.64 ps at trim 46,
the trim code goes to 52, and the settling run ends at 0.42 ps. The trim phase of the bench fell from
12 to 6 minutes.

Transistor runs started off the lock
------------------------------------

The transistor runs started 2.7 ps late at tt (commit 32abcab), while the settling run at the same
code ended at 0.35 ps. Their start vctrl came from the free period of one probe and the ring bench's
Kvco/f, as if every cycle after an injection ran at the free period. Two probes run on to the second
injection show that the offset after one injected cycle lies 3.0 ps (vstart) to 4.9 ps (lock vctrl)
later than N free periods imply, the first cycle after the injection being about 3 ps long. The runs
now start on the line through those two offsets, and start 0.26 ps from the injected edge
(commit 181399b). The pump still pulls them out to 2.3 ps in the first five cycles, which stays listed.

Natural edge steps as it passes the injected one
------------------------------------------------

In every settling run the natural offset stepped by about 3 ps within one cycle as it crossed zero,
while vctrl moved smoothly. The step comes where inj_early changes state, so the trim detector's
mutex pulls on nat and p0 differently in the two orders. The behavioural ring drives them through
1 fF nodes and feels this more than the transistor ring does. With the outputs on 20 fF nodes (next
note) the closed-loop trim run at tt crossed zero without a step.

Correction read from a drifting loop
------------------------------------

The first transistor run at tt started 3 ps from where the loop settles and drifted by 0.25 ps a
cycle, so the change of N T_nat after the step, taken against the cycles before it, grew negative and
correction_ok read 0 from a loop that corrected with the right sign. A second run without the step now
runs beside it, and the change is the difference of the two, which drift cannot enter. The cycle that
ends on the natural edge meeting the late reference edge is left out of the baseline, since that edge
already moves by 2 ps.

Solver stops at ff and -40 C
----------------------------

At ff and -40 C the loop's transistor runs stop with "timestep too small" 8.2 ns in, and the select
generator bench in its BAND case at 6.6 ns (14.5 ns with gear, 14.3 ns with vctrl held by an ideal
source). The same options run the probes and the other corners through. No fix is found yet, and
the rows at ff stay in the pending list.

Behavioural natural edge too slow for the fbg flop
--------------------------------------------------

The transistor runs held the natural edge about 6 ps later than the settling run that sets the trim
code. fbg followed the behavioural nat 25.3 ps after its edge and the transistor nat 18.8 ps after it.
The behavioural outputs were 1 fF nodes, which the gates they drive slowed to 44 ps edges (20 to 80 %)
against 13 ps in the transistor ring, and the select generator's flop that makes fbg is clocked by nat
and slows on a slow clock edge. The outputs now drive 20 fF nodes, so the load no longer sets their
edges, and nat alone has a sharp threshold and a 3 ps edge. nat to fbg is then 18.7 ps. Sharpening
every output in the same way cost 1.7 times the CPU of the settling run.

Filter leaked toward an uncharged vmid
--------------------------------------

vmid charges its 20 pF through 25 kOhm, so it takes about 0.5 us and is long settled on the chip
before lock. The loop decks left it at 0 V, and it rose by only about 20 mV over the first 30 ns. The
filter's preset gates are off in LOCKING, but they leak C1 toward vmid, so the loop balanced a leak that
fell through the run and its offset drifted. The loop decks now preset vmid to vdd/2 with the other
filter nodes, and the settling run at tt ends flat at 0.5 ps, where it was still falling by 0.1 ps a
cycle at its end.


Register read missed setup in the flow
--------------------------------------

The first run of the control logic through the OpenROAD flow missed setup by 204 ps at the slow
library on reg_rdata. The read port is a combinational mux on reg_addr, and the SDC had given the
fabric half a cycle outside at each end, which left the mux no time. The fabric now gets 30 % of the
cycle at each end, and the worst setup slack at the slow library is 739.8 ps.

Routing of the logic at high density
------------------------------------

At 40 % core utilisation and a placement density of 0.60, detailed routing of the logic spent 744 s
and 3.5 GB clearing its last violation. At 30 % and 0.45 it ends clean in about 7 minutes with 1.1 GB
on a 27 um die.

Pump charge near balance
------------------------

The model's change of N T_nat after a 20 ps reference step missed the transistor runs by 32.6 % at tt,
with 0.546, 1.130 and 1.264 ps in the first three cycles against 0.222, 0.913 and 0.980 ps (loop bench
at tt on commit 181399b). The model had taken the pump's charge as Icp times the PFD's input time
difference. Near balance the PFD gives UP for the reset time plus the difference and DN for the reset
time, so the switches' edges and the reset pulse may set the net charge instead. The model bench now
drives bc_pfd into bc_cp with cp_out held at the lock point, integrates the current into the hold
source over each event, and the plant takes its net charge per reference cycle from that table.

At tt the charge rises by 20.4 aC/ps from -30 to +30 ps, and by 19.0 to 21.3 aC/ps over any step of 3
ps or more, against an Icp of 20.3 uA. At zero difference it is 138 aC. The loop therefore balances
with fbg 6.6 ps ahead of ref_pdd, as in the transistor runs (6.3 ps), and not 9.8 ps behind it as the
earlier short run read (see "Loop settles off the balance of its delays"). The trim code takes the
offset up. The gain near balance is 2 to 5 % above Icp, and the model's bandwidth rises from 3.28 to
3.47 MHz. The change after the step moves by less than 2 %. The model bench builds the model at its own
lock point, which gives a slightly larger change than the loop bench's model (0.576 against 0.546 ps in
the first cycle):

.. list-table:: Change of N T_nat after a 20 ps reference step at tt (ps)
   :header-rows: 1

   * - Cycle
     - 1
     - 2
     - 3
     - 4
     - 5
   * - model, pump as Icp times the difference (model bench, commit 27fd000)
     - 0.576
     - 1.191
     - 1.329
     - 1.305
     - 1.230
   * - model, measured charge table (model bench, commit 4a8a0d0)
     - 0.586
     - 1.210
     - 1.347
     - 1.319
     - 1.238
   * - transistor runs (loop bench, commit 181399b)
     - 0.222
     - 0.913
     - 0.980
     -
     -

The pump's charge is therefore not where the model and the transistors part. The transistor runs reach
0.38 of the model's change with the table in the first cycle and 0.73 to 0.75 of it in the second and
third, and both then decay over about 14 cycles. The same model parameters (commit 27fd000) with C2
raised to 0.3 pF, as a stand-in for the ring's and the detector's load on vctrl, give 0.231, 0.592 and
0.794 ps, so extra load on vctrl alone does not give that shape either. The comparison of the
transistor runs' cp_out and vctrl with the model's v1 and v2, which tells the filter apart from the
ring's response to vctrl, comes next and has not been run.

The dead-zone deck started from a 0.5 ns supply ramp. From that ramp the pump's dump node charges its
200 fF from the buffer for about 30 ns, and in a trial of the charge deck so started the first event
read -365 aC at zero difference. The deck now starts from an operating point with pfd_rst high. At ff
the first event after the reset still read 8 aC below the same event later in the run, so a first event
at zero only wakes the PFD and is left out. The event after it and the last one are both at zero, and
the bench fails when they differ by more than the charge of 0.5 ps of Icp. Each event of 20 to 30 ps
moves the dump node by about 2 to 3 mV, which recovers over several ns, and in a trial at ff the charge
moved by about 4.5 aC per mV of the dump node. The events are 2 ns apart, so the largest ones leave up
to about 4 aC on the event after them.

Ring bench lighter than the loop
--------------------------------

The ring bench loaded each phase with one 4-fin inverter, while the loop's blocks hang 10 to 30 gate
fins on each phase, so the loop ran its ring 2.9 % slower than the bench at tt and 3.6 % at ss. Each
phase now drives the input devices that the select generator, the divider's first stage, the DCC and
the trim detector put on it: an open inverter for gates whose far side moves, and gate-only devices
for stacked inputs and the trim detector's precharged pair, whose channels stay at one level. A single
inverter of the summed fins was 0.6 % too heavy, because it counted the stacked and precharged inputs
with their Miller charge. On the cells of e9ae5d2, at the bench's earlier 4.0 GHz lock points, the
loaded ring runs 2.88 % slower at tt and -40 C, 3.12 % at tt and 125 C and 3.50 % at ss and 125 C
(band 1 at vdd/2). The real blocks in place of the equivalent load give 2.92 % and 3.29 % at tt and ss
and 125 C, so the equivalent is 0.20 to 0.22 % heavier than the blocks. The blocks themselves cost ten
times the CPU of the ring and find no operating point at -40 C, so the bench carries the equivalent and
runs the blocks only on request (RING_LOAD_CHECK).

Ring: one drive for both ratios
-------------------------------

With the loop's loads the first cut's ring reached 3.38 GHz at best at ff and -40 C (band 127, vdd/2)
and 3.93 GHz at ss and 125 C (band 0), against 2.91 and 4.12 GHz that 3.0 and 4.0 GHz with two spare
band steps need. Each half-stage now has a 15-fin ring branch and a 7-fin branch enabled by n16, with
4 more footer fins on n16, so x16 runs 1.26 to 1.39 times faster than x12. A 10-fin branch beside the
first cut's 20-fin one left x12 as slow as before. A 16-fin branch beside a 14-fin one sped x16 up by
1.55 at band 0 (ss, 125 C) but 1.84 at band 127 (ff, -40 C), because the intrinsic delay of the buffers and keepers does not
scale with the drive, so the x16 range shrank to 4.54 to 4.70 GHz between ff and -40 C at band 127 and
ss and 125 C at band 0, and 4.0 GHz fell out of it. In the mux the n16 branch is enabled by the nor of
sel and not n16, timed like the ring branch's own enables, and the nat replica carries the same branch.

Ring: reference edges coupled into the mux
------------------------------------------

The mux's reference branch had its data devices (gates refp and refn) on xa and xb and its enables at
the rails, so each reference edge coupled through their gate-drain charge into the ring while sel was
low. With the loop's loads a falling refp just ahead of a p0 edge made that period 1.63 ps short at tt
and 125 C. The enables now sit at xa and xb and the data devices at the rails, in the mux, its nat
replica and the disabled copies in the plain stages, and the same case moves a period by 0.15 ps or
less at every corner.

Ring: cycle after an injection
------------------------------

The ring cycle after an injected edge came out 1.0 to 2.6 ps longer than the free cycles (ring bench,
ss and 125 C, with the reference pull-down straight to vss). The injected edge pulled xb down without
the vctrl footer, so xb fell ahead of xa, p0 rose ahead of n0, and the next stage, which switches on
the pair, answered late: p2 rose 1.6 ps later after the injected p0 edge than after a free one at tt
and 125 C. A first bench run also injected 6.5 ps ahead of the natural edge, because the running ring
passes the reference faster than the held ring at launch, and read 2.6 ps for that reason. The bench
now finds the reference's lead by two trial runs and a third at their secant. With the reference
pull-down back on the vctrl footer, as in the first cut, the injected edge leaves the mux as a ring edge
does and the cycle after it differs by 0.02 ps at ss and 125 C (band 4 at 0.306 V, n16 high), where it
was 1.35 ps with the pull-down at vss, both with the injected edge 2.5 to 3 ps after the natural one
(two trial runs before the secant was added). The injection delay from refp to p0 on the held ring
rises from 39.3 to 48.2 ps there. The 20-fin reference branch then matches the 22 fins of ring and n16
branch, but with n16 low it outdrives the 15-fin ring branch alone, and the cycle after an injection is
0.55 to 0.80 ps short at every corner. A 15-fin reference branch gives +0.17 ps there at tt and 125 C,
with the injection delay of the held ring at 54.8 ps against 45.0 ps.

Ring: no operating point at ss and -40 C
----------------------------------------

With n16 low, the n16 branch's inner nodes sit between two off devices whenever the stage input holds
the data device off, and the reference branch's do the same while sel is low. At ss and -40 C the
ring bench found no operating point (NaN in the first iterate). The ring bench decks carry a 1e10 Ohm
shunt on every node, as the other block benches do.

Ring bench: time step
---------------------

At ff and -40 C the ring bench's 3.5 ps step read band 0 0.6 % slower than a 1.75 ps step, and runs
that had fallen back to half the step after a too small time step read faster than their neighbours,
so band 1 came out above band 0 with n16 high and the band fit stopped. At tt and 125 C the 3.5 ps step
still read band 0 0.3 to 0.6 % slow, moved the 3.0 GHz band by one code and the cycle after an
injection by 0.14 ps. The bench now takes 1.75 ps at every corner and prints how many runs fell back to
half the step. A run then takes about 30 minutes on a shared machine, so the bench's time limit is 60
minutes.

Select generator bench: step at ff and CPU
------------------------------------------

At ff and -40 C the bench's BAND case stopped with "timestep too small" 6.6 ns in, on the 2.5 ps
maximum step that it took from the loop bench. A Newton iterate runs away and BSIM-CMG has no voltage
limiting, so the step is a convergence question at each corner. The bench now keeps its own maximum
step for each corner (2.5 ps at tt and ss, 1.25 ps at ff), and ``--at max_step=...`` runs it at another
step for a study.

The bench also cost about 22 minutes of CPU a corner at tt, part of it in time that no figure reads.
Each case held the ring through a whole reference cycle after a 2 ns start, the injected cases ran
three cycles where one cycle at the stated offset and a second fbg edge carry the figures, the case
with the falling reference repeated its three-cycle pattern twice, and the free run went on for 6.4 ns
after the launch. The held cycle is now 2 ns after a 1 ns start, the injected cases run two cycles and the
falling case three, the free period is the mean over exactly one reference cycle of ring periods
(each reference edge moves the nearest ring edge by up to 2 ps through the mux), and each run ends
1.5 ns after its last reference edge, once the error bits have settled. At tt the simulated time
fell from 173.6 to 130.4 ns with every figure unchanged. The BAND case keeps its 16 cycles with
injection off, which are 70.9 ns of the 130.4, so the bench stays above a third of its former CPU at
the same step. At ff the bench now runs to its end at 1.25 ps, in 30.6 minutes of CPU.

Lock judged by the 20 ps error window
-------------------------------------

Lock and loss of lock read the PFD's error bits, which sample 20 ps past the reset delay, four times
the lock row's 5 ps. In LOCKED a temperature ramp moves the ring by about 16 % against a fine range of
about +-7 %, so vctrl reaches the end of its range and the natural offset then grows to 20 ps with lock
asserted and the spine running, before the error bits drop lock. The bc_vrange cell now raises
vctrl_high or vctrl_low while vctrl is still inside the pump's matched range, and four consecutive
readings of a flag drop lock and restart into RELOCK with the band one code toward the flag and vctrl
held. A preset to vmid with that step would leave the ring up to the whole fine range off, far outside
the select window. The flags also keep lock from being asserted.

The first divider tapped vdd at 2/3 and 1/3. The p-channel pair of the lower comparator trips 0.01 to
0.03 vdd below its reference, most at 125 C, and its threshold fell to 0.307 vdd at tt and 125 C
(signoff sim vrange, schematic, before commit 63c79fb), at the edge of the pump's matched range. The
lower tap now sits at 0.36 vdd, which puts the threshold between 0.336 and 0.355 vdd at every corner and
temperature end. In the logic bench the case that steps the ring 20 % slow in LOCKED now loses lock on
the flag, one code faster, and steps once more in RELOCK before the band search, where it used to start
RELOCK at the band it was locked in.

Loss of lock during TRIM
------------------------

The lock detector reports a loss once, and only LOCKED acts on it. A range flag held through TRIM
dropped lock there, the sequencer entered LOCKED with lock low and stayed in it with the spine running
for 66 cycles, until the flag cleared and 64 clean readings asserted lock again (logic bench case
flag_in_trim, with LOCKED leaving only on a loss). LOCKED now goes to RELOCK whenever lock is low, and
the same case passes through RELOCK with one cycle in LOCKED without lock.

Block figures moved with the time step
--------------------------------------

Halving each block bench's step moved the figures of fast edges by more than the benches can allow.
From 2 to 1 ps the PFD's up edge went from 4.86 to 4.57 ps at ff, from 1 to 0.5 ps the reference
buffer's complement skew went from 0.51 to 0.43 ps at ff, and from 2.5 to 1.25 ps the DCC's duty
error in its 4.0 GHz case with 40 % input went from 0.78 to 0.87 % at ff. These edges last 4 to 10 ps
and span only a few steps, and the measures interpolate linearly between time points, so a coarse step
reads an edge and its crossings off by a fraction of a step. The divider's counts and delays did not
move. The PFD now runs at 0.5 ps, the reference buffer at 0.25 ps, the spine at a 0.25 ps print step
and the DCC at 1.25 ps, at every corner. The datasheet's section on time steps gives the figures at
each step.

The model bench's impulse-sensitivity run at 1.5 ps read the ring's period jitter 3 to 5 % low and its
flicker corner 9 to 17 % high against 0.75 ps, at tt and at ff. The model bench now runs its
impulse-sensitivity, PFD and pump decks at half their former steps.

Switched-capacitor bias collapsed at the start of the loop decks
-----------------------------------------------------------------

The switched-capacitor bias (branch bias) takes 16 to 56 ns to start from power-up, so the loop decks
preset its nodes. With seven of them preset, the loop bench at tt on the merged design gave a settling
run that was still falling by 0.4 ps a cycle after 40 cycles, 12.7 ps of lock offset and 8.1 ps of DJ
(signoff sim loop at tt on the sources of commit 3db46ba, C1 of 0.5 pF). A bias deck with the same
presets showed why: pg rose to 0.76 V in the first nanoseconds, icp fell to 3 uA and came back only
after about 40 ns, and the trim line, fed by ibias, moved ref_pdd by tens of picoseconds meanwhile.
Presetting all 56 internal nodes, sampled in the same phase of ref_clk after 400 ns, did not hold it
either: pg read 1.08 V at the first time point, because the compiled BSIM-CMG devices' own internal
nodes start at 0 V under uic and kick the gates in the first step. The supply ramp of the loop decks
adds to the kick, since pg hangs on vdd through the 0.3 pF compensation capacitor.

The bias and the trim line were taken back off main by commit 6d5c806 and are back on branch
bias-start, where every deck that instantiates bc_bias (the loop bench's transistor, settling and trim
decks, the model bench's PFD deck and the select generator deck) holds ten of its nodes (pg, o1, x,
vref, nd, ngo, rp, stn, sc1 and sc2) on their settled values through 100 Ohm from the start. The values
are those of the bias bench 100 ps before a rising ref_clk edge (signoff sim bias at tt, ss and ff on
branch bias-start, schematic), while ref_clk is low, so that sc1
shares x and sc2 is cleared. The hold lets go within 20 ps, 100 ps before the deck's own first rising
ref_clk edge, which comes after the supply ramp and after the devices' internal nodes have settled
under the hold. Averages over a cycle are not used, because x ripples by 66 mV over the cycle (0.323
to 0.389 V at tt), and reads 0.382 V before the edge against a mean of 0.352 V.

A bias deck run by hand with the loop decks' start (0.5 ns supply ramp, ref_clk low until 2 ns, the
bias bench's pump load, schematic, 80 ns at a 5 ps step, on branch bias-start) shows the fix:

========  ==================  ================================  ====================================
Corner    Settled icp (uA)    icp from 1 to 80 ns, held start   icp, presets alone under uic
========  ==================  ================================  ====================================
tt        20.631              -0.03 to +0.05 %                  -92.3 to +12.6 %, 1.6 uA at worst
ss        22.764              -0.07 to +0.01 %                  not run
ff        17.807              -0.15 to +0.05 %                  not run
========  ==================  ================================  ====================================

pg stays within -0.09 to +0.03 % of its settled value at every corner with the hold. With the same
presets alone, pg reaches 1.04 V at the end of the supply ramp, and icp falls to 3.2 uA over the
cycles from 22 to 26 ns and stays more than 5 % off until 66 ns, after an overshoot.

With the hold, the loop bench at tt (signoff sim loop at tt on branch bias-start, schematic, 26
minutes at three runs) ends on trim code 41 and gives 0.478 ps of lock offset over the settling run's
last eight cycles, 0 count errors, a correction of the right sign (peak 1.237 ps against 1.753 ps
expected), 2.677 ps of DJ and -41.0 dBc of spur with the detector's worst seed (1.539 ps and -51.2 dBc
without), 1.049 mW and a model comparison of 15.05 %. The transistor run without the step starts at
-0.61 ps, moves out to +1.99 ps by its sixth cycle and comes back to -0.20 ps by its last, where the
transistor runs of the collapsed start drifted off lock. At ss the loop bench (signoff sim loop at ss on
branch bias-start, schematic, 27.5 minutes at three runs) ends on trim code 35 with 2.45 ps of lock
offset and 0 count errors, and misses as main's bench did at ss: 9.65 ps of DJ and -27.53 dBc of spur
with the worst seed (9.404 ps and -28.89 dBc without), a correction that peaks at 0.919 ps against
1.445 ps expected and decays too slowly for its test, and a model comparison of 29.8 %, with 0.787 mW.
The loop bench has not been run at ff on the branch.

The other runs on the branch, each read to its end (schematic):

==============================  ========================================================================
Run                             Figures
==============================  ========================================================================
signoff sim bias at tt          icp 20.63 uA, icp/cscale +3.15 % off 20 uA, ripple 0.031 %, start 31.6 ns
signoff sim bias at ss          icp 22.76 uA, icp/cscale -5.15 %, ripple 0.014 %, start 56.3 ns
signoff sim bias at ff          icp 17.81 uA, icp/cscale +11.29 %, ripple 0.064 %, start 16.1 ns
signoff sim trim at tt          step 0.684 ps, range -20.30 and +22.79 ps, edge 5.92 ps
signoff sim trim at ss          step 0.714 ps, range -22.30 and +22.67 ps, edge 8.03 ps
signoff sim trim at ff          step 0.683 ps, range -19.67 and +23.35 ps, edge 4.95 ps
signoff sim cp at tt            up 20.33 uA, down 20.32 uA, mismatch 0.113 %
signoff sim cp_pulse at tt      ripple 0.0053 mV, drift -0.0053 mV, pump 33.1 uW, bias 31.8 uW
signoff sim model at tt         rj 0.277 ps, bandwidth 3.147 MHz, peaking 0 dB, relock 1.688 us
signoff sim model at ss         rj 0.359 ps, bandwidth 2.324 MHz, peaking 0 dB, relock 1.976 us
signoff sim model at ff         rj 0.221 ps, bandwidth 3.761 MHz, peaking 0.020 dB, relock 0.46 us
==============================  ========================================================================

Main's row on the bias start from a 1 us supply ramp has no figure on this bias yet. A 1 us ramp added
to the bias bench at a 20 ps step stopped with a too small time step on ref_clk at 882 ns, with vdd at
0.62 V (signoff sim bias at tt on branch bias-start), as the 10 us ramp on branch bias did at 4.1 to
7.8 us, so the bench runs the 0.5 ns ramp alone and both rows stay pending.

Model bench ran past its minutes at ff
--------------------------------------

In a sign-off run on a machine at a load of about 15, the model bench at ff printed its last line,
the step response, 22 minutes after its start and gave no bandwidth, jitter or relock before its
25 minutes ran out (sign-off run of commit 78d5348, read from its run folder). Its block runs (impulse sensitivity, stage noise, filter noise, pump and PFD) ran one after
another, 1460 s at tt in the same run, although none needs another's result except the stage noise,
which needs the sensitivity. The block runs now share three workers, and the relock runs in Icarus
while the jitter is drawn. At ff the bench then took 394 s with every figure as the README gives it
(bw 4.455 MHz, peaking 0.0067 dB, rj 0.2218 ps, relock 0.44 us; signoff sim model at ff on the
sources of commit adbf4a4, machine at a load of 3 to 6).

Second transistor pair at the search's end code
-----------------------------------------------

The on-chip TRIM search runs with the transistor loop closed, and the loop bench's transistor pair
settled away from the code that the behavioural runs chose. On branch rerun the bench runs the pair
again at the code where the search would end. At ss the search ended on code 40 against the code run,
38: the run without the step settles toward -3.82 ps by its fit, with a ratio of 0.991 a cycle,
against the detector's balance of -0.37 ps. The first pair at code 38 gave 0 count errors, 9.49 ps of
DJ and -28.7 dBc of spur (9.77 ps and -27.4 dBc with the worst seed), and a correction that failed its
test, because the response decays slowly at ss (the last four cycles at 0.65 of the peak against 0.6).
The second pair took the bench past its 90 minutes at ss, and the first pair at ff at its 1.25 ps step
had not ended either (signoff sim loop at ss and ff on the sources of commit 6e245e6, on a machine at a
load of 7 to 13). The branch waits until the bench's three corners end within their minutes with a second
pair.

Trim detector bench: warm-up read high at ff
----------------------------------------------

At ff the bbpd bench reads bbpd_resolve_ok 0 at 2.5, 1.25 and 0.625 ps alike, so the step is not the
cause. The first run measures the lead from ref_in to the injected edge, starting from a guess of
60 ps, and places the warm-up edge 8 ps late by that guess. At ff the lead is 52.8 ps, so in that run
the warm-up edge reaches the mux output only 0.11 ps after the natural edge, inside the detector's
remainder of -0.18 ps, and inj_early settles high (735 mV) where the bench requires the warm-up to
leave it low. In every later run the warm-up edge lands 6.9 ps late and reads low, every reading
settles to a rail and the bisection resolves. At tt and ss the guess is short by 8.2 and 32.8 ps,
which only makes the warm-up edge later. The bench also reads its power in that first run, so its
power figure at ff holds the extra flip (1.38 uW). The same deck started from a guess of 52.76 ps
gave bbpd_resolve_ok 1 and 1.00 uW at ff (ngspice on the deck that signoff sim bbpd wrote on the
sources of commit 7d16ab5, 2.5 ps). The bench now starts from 45 ps, shorter than the lead at every
corner, so that the first run's warm-up edge lands 15.8 ps late at ff, 31 ps at tt and 56 ps at ss,
still inside the select window, which closes 75 ps after the natural edge. It then read
bbpd_resolve_ok 1 at tt, ss and ff, with remainders of 0.222, 0.370 and 0.186 ps against 0.224, 0.373
and 0.188 ps before and a power at ff of 0.997 uW (signoff sim bbpd at each corner on branch
bbpd-guess, 1.25 ps step, 14 bisection runs).

Trim detector figures moved with the time step
----------------------------------------------

From 2.5 to 1.25 ps the bbpd bench's skews of nat against p0 moved by 0.015 to 0.06 ps and its power
at ff by 3.3 %, while the flip of inj_early moved by 0.008 ps or less. Ten bisection runs left a
0.06 ps bracket around the flip, so the printed remainder moved by up to 0.05 ps between any two
steps. The bench now runs at 1.25 ps with 14 bisection runs (a 0.004 ps bracket).

The loop bench's detector seeds ran at 4 ps. At ff every one of those runs stopped with a too small
time step and was rerun at 2 ps by the seeds' own retry (one of them, run again by hand, stopped at
81 ps with "trouble with node vctrl"). At tt, 2 ps moved every seed's flip by -0.04 to -0.14 ps
against 4 ps. At 4 ps the measured offset of the injected edge also jumps by up to 0.2 ps between
neighbouring targets, so no finer search resolves the flip there. The seeds now run at 2 ps. The
datasheet's section on time steps gives the figures at each step.

Loop bench at tt waited for its twin
------------------------------------

With two simultaneous runs at tt, the loop bench ran its settling run and the transistor run with the
step together and the run without the step after them. In the sign-off run of commit b5818b9, on a
machine at a load of about 14, the twin started only 65 minutes into the bench, and the bench was stopped at
its 90 minutes with the twin unfinished, so lock_tt and power, which are judged at tt alone, had no
figure. The bench now runs three simulations at once at tt and ff and two at ss, still eight
in all, so that tt and ff need one wave of long runs after their probes and trim runs.

DCC bench ran past its minutes under load
-----------------------------------------

The dcc bench ran its ten mismatch seeds one after another. In the sign-off run of commit b5818b9, on
a machine at a load of about 14, each seed took about 2.2 minutes at tt and ss, so the bench had
printed six seeds at tt and ss and seven at ff when its 15 minutes ran out, and gave none of its
figures. The seeds are independent, so they now share three workers and are printed in seed order.
At tt the bench then took 7.5 minutes on a machine at a load of about 12, with the same worst duty
error of 0.912 % and every row met (signoff sim dcc at tt on the sources of this change).

Sign-off run of 0f10f4c: the select generator stopped at tt, and the loop's ss and ff ran out
-------------------------------------------------------------------------------------------------

`.ci/run` on a clean clone of commit 0f10f4c with an empty HOME, on an otherwise quiet machine (load 10
to 17 from the run itself), took 111.7 minutes and ended in SIGNOFF FAIL. The one failure off the
pending list was the select generator bench at tt: its early_far case stopped at 11.295 ns, on a corner
of the reference's PWL, with "Timestep too small ... trouble with node vip#branch" at its 2.5 ps step,
so the bench gave no figure at tt. This is the runaway Newton iterate that T2 met at ff: the step is a
convergence question at every corner. The bench now runs a case that stops on a too small time step
once more at half the step, prints that it did and counts it in step_retries, as the ring and detector
benches already do. The same deck at 1.25 ps ran to its end (ngspice by hand on the deck that the
sign-off run wrote).

The sign-off started its bench runs eight at a time, in the order of the rows: the ring bench's six
points, the loop bench at tt and ss, and then the loop bench at ff only when the first ring point ended,
22 minutes in. At tt the loop bench ended in 81.5 minutes, with its settling run's last eight cycles at
1.40 ps, 0 count errors, a correction of the right sign, 3.17 ps of deterministic jitter and -42.25 dBc of
spur with the detector's worst seed, 1.03 mW and a model comparison of 14.8 %; its transistor pair at
2.5 ps took 52 and 49 minutes there. At ss, with two simultaneous runs, the twin waited 38 minutes for
the settling run, and the bench ran out of its 90 minutes; at ff the transistor pair at 1.25 ps started
40 minutes after the bench and had not ended when its minutes ran out. The sign-off now starts nine
jobs, so that the loop bench at ff starts with the others; the loop bench at ss runs three simulations
at once, and at ss and ff it runs them under nice 5, so that the tt bench, which carries lock_tt and
power alone, and the benches with short minutes get the cores first.

The sign-off run of e47247d, with these changes, on a clean clone with an empty HOME on an otherwise
quiet machine, ended in SIGNOFF OPEN in 90.9 minutes (5452 s in `make test`). The loop bench at tt ended
about 70 minutes into the sign-off with the same figures as before; its transistor pair started 24
minutes in, as before, because the ring bench's six points and then the DCC's nine seeds ran beside it
at the same priority. The select generator's early_far case at tt stopped again at 2.5 ps and ran to its
end at 1.25 ps (step_retries 1; 0 at ss and ff). The trim detector bench resolved at every corner. The
loop bench at ss and ff, under nice 5, had not ended within its 90 minutes.

Loop bench at ff ran to its end, off by the trim line's range
----------------------------------------------------------------

Run alone beside the main command and one other loop bench (load 3 to 6), the loop bench at ff ran to
its end in 42.5 minutes (signoff sim loop at ff on commit 30cba76): probes, fits and trim runs in 9
minutes, the transistor pair at its 1.25 ps step in 22 minutes, then the settling run in 12 minutes,
and the pump, PFD and detector seeds. The pair ran to 114 ns with 0 count errors. The trim code from the
delays is 63, the end of its range, and the behavioural trim runs predict -14.5 ps left there. The
settling run's natural offset falls from +13.3 ps to -14.5 ps and settles at -13.6 to -14.5 ps over its
last fifteen cycles, with fbg 3.0 to 3.6 ps before ref_pdd and vctrl at 361.5 mV, so lock_err reads
14.45 ps. The transistor run starts at -14.3 ps and drifts from -12.5 to -13.4 ps over its last
sixteen cycles without the step (settled level -13.57 ps by its fit, against the detector's balance of
-0.20 ps), and the injected edge replaces a natural edge 13 ps late in every cycle, so the
deterministic jitter is 12.75 ps and the spur -25.75 dBc (14.24 ps and -24.79 dBc with the worst
seed). The correction has the right sign, with a peak of 1.654 ps against 1.903 ps, and the model
follows it within 8.4 %. The loop draws 1.467 mW. The lock at ff therefore waits for a trim line whose
range holds at ff (branch trim, on the switched-capacitor bias), not for the simulator.

The main command on a fresh clone
---------------------------------

`make` on a fresh clone of commit 30cba76, beside the loop bench at ff and a branch's bench runs (load
3 to 6), ran to its plots in 1746 s (29.1 minutes) and exited 0: the ring bench at tt and 25 C in 6.2
minutes, the loop bench at tt in 19.2 minutes and the model bench at ss in 3.6 minutes, with the rows
that they miss printed (band_step, kvco_4g0 and post_injection at tt) and the loop's figures as in the
sign-off runs (lock 1.404 ps, 0 count errors, DJ 3.165 ps, spur -42.25 dBc, 1.033 mW, model comparison
14.8 %).

Deterministic jitter at ss from the injection, not the offset
-------------------------------------------------------------

The loop bench at ss ran to its end in 19.0 minutes (signoff sim loop at ss on commit 30cba76), with the
same figures as the first transistor pair on the sources of commit 6e245e6: the settling run ends 2.16
ps off, the transistor run without the step holds the natural offset between -3.8 and +1.2 ps and ends
at 0.42 ps, and yet the deterministic jitter is 9.49 ps (9.82 ps with the worst seed) and the spur
-28.7 dBc. The loop's probes show why. In the loop decks an injection delays the ring's following edges
by 7.4 ps at vstart and 10.8 ps at vlock beyond what the free period predicts (injected_cycle_extra,
1.5 to 2.0 ps at tt and 0.6 to 1.0 ps at ff), and the other fifteen cycles of the reference period make
it up, so the time interval error is a sawtooth of about that height. The ring bench reads 0.55 to 0.80
ps for the cycle after an injection at ss, so its injection is not the loop's. The two benches' select
pulses and reference edges are to be compared at ss before the ring's injection branch is changed
again.

Lock at ff on the current-driven trim line
------------------------------------------

With the switched-capacitor bias and the trim line that it drives merged from branch bias-start, the
loop bench at ff ran to its end with every row met (signoff sim loop at ff on branch bias-start, 58.7
minutes on a machine at a load of 6 to 11). The delays put the trim code at 38 and the behavioural trim
runs at 43, with 0.16 ps predicted left, where main's capacitive line had ended at code 63 with 14.5 ps
left. The settling run's natural offset falls from 13.6 ps to within -0.3 to +0.8 ps, alternating
between the two from cycle to cycle over its last sixteen cycles, so lock_err reads 0.78 ps. The
transistor run without the step starts at -0.55 ps, rises to 2.42 ps and decays to 0.26 ps (settled
level -0.16 ps against the detector's balance of -0.20 ps, so the search would end on code 42), with 0
count errors, 0.76 ps of deterministic jitter and -56.8 dBc of spur (2.15 ps and -42.55 dBc with the
worst seed) and 1.474 mW. The correction peaks at 1.514 ps against 1.903 ps expected and the model
follows it within 13.0 %. The trim code now lands at 35 to 43 of 63 at tt, ss and ff in the loop bench,
so the range leaves at least 20 codes on each side.

On the same branch the model bench met every row at ss and ff (bandwidth 2.32 and 3.76 MHz, relock
1.976 and 0.46 us), the pump bench its mismatch row at ss and ff (0.61 and 0.10 %) and the select
generator every row at tt, ss and ff with no case run again at half the step (signoff sim on branch
bias-start at each corner). The pulsed pump deck stopped at 6 ns with a too small time step at ff and
-40 C at its 2 ps step, at the end of its supply ramp, and ran to its end at 1.5 and 1 ps with ripples of
0.021 and 0.020 mV (ngspice by hand on the deck that signoff sim cp_pulse wrote), so it now runs at 1 ps.

Bias start from a 1 us supply ramp
----------------------------------

With the 1 us supply ramp in the bias bench at a 20 ps step, the run stopped with a too small time step
on ref_clk at 882 ns at tt and the whole bench lost its figures. An inverter from the ramping supply in
place of the behavioural ref_clk source stopped the same way at 822 ns, so the source is not the cause:
it is the runaway iterate of the compiled BSIM-CMG model met elsewhere. At a 5 ps step the same deck ran
to its end at tt, ss and ff, and the ramp now runs in a deck of its own (bench bias_ramp), so that a stop
there cannot take the bias bench's other figures with it. The bias reaches 90 % of its current 919.8,
927.7 and 913.8 ns into the ramp, in about five minutes at each corner (signoff sim bias_ramp at each
corner on the merged sources); since its current scales with vdd, this is the supply reaching about
0.93 of its final value.

Sign-off run of b3fa814: every loop corner ended, and two pending rows had nothing under them
-----------------------------------------------------------------------------------------------

`.ci/run` on a clean clone of the merge commit b3fa814, with an empty HOME on an otherwise quiet
machine, took 85.9 minutes (5120 s in the sign-off). The loop bench ended at tt 42 minutes into the
sign-off, at ss 62 and at ff 84.5 minutes, with the figures of the runs of the bench alone on branch
bias-start at every corner. Every failing row was on the pending list, but the verdict was SIGNOFF
FAIL, because the pending rows of lock and count, kept until a sign-off run showed the loop bench at ss
and ff ended, had nothing failing under them. They were removed. The loop bench at ff ran under nice 5
and ended within six minutes of its 90, after its probes had waited about 45 minutes for the cores, so
it now runs at full priority beside tt, whose bench ended with 48 minutes to spare. The pulsed pump deck
was not run, because no row uses it; this is in the pending list.

Run at the code where the trim search ends
------------------------------------------

Branch rerun was not at hand, so its second transistor pair was redone from the note above as branch
trim-rerun. DJ and spur need only the run without the step, so where the code that the search would
end on (from the settled level of that run) is not the code run, the branch's loop bench makes one more
run without the step at that code and reads DJ and spur there. That run starts from the first run's end
vctrl, moved along the line of the lock probes by the offset that the other code's delay makes.

At ss the run at code 35 heads for -4.14 ps by its fit, against the detector's balance of -0.34 ps, so
the search would end on code 40. The run at code 40 rises to 7.4 ps and falls to 5.1 ps by its last
cycle, still falling at a ratio of 0.962 a cycle, and heads for +2.92 ps, so the search would end on
code 35 again. Five codes (3.7 ps of delay) moved the settled level by 7.1 ps, while the last cycles of
the two runs differ by 4.4 ps. Neither run settles within its 26 cycles at ss, so each fit reaches far
out along a slow decay and the search's end swings between the two codes. At ff the run at code 43
heads for -0.16 ps against a balance of -0.20 ps, so the search would end on 42, and the run at 42
heads for -1.31 ps, which points back to 43. At tt the run at 41 points to 42 and the run at 42 to 43.
Taken linear in the code with each corner's LSB, the two printed levels put the search's end at code
37 at ss, 43 at tt and 42 at ff (worked from the logs, since the branch's own search over both runs was
added after these runs).

.. list-table:: Runs without the step at the code run and at the search's end code (signoff sim loop on branch trim-rerun, schematic)
   :header-rows: 1

   * - Corner
     - Codes
     - Settled levels, balance (ps)
     - DJ with the worst seed (ps)
     - Spur with the worst seed (dBc)
   * - tt
     - 41, 42
     - -1.53, -0.91; -0.13
     - 2.677, 2.671
     - -41.0, -43.15
   * - ss
     - 35, 40
     - -4.14, +2.92; -0.34
     - 9.65, 10.17
     - -27.53, -31.9
   * - ff
     - 43, 42
     - -0.16, -1.31; -0.20
     - 2.154, 2.377
     - -42.55, -43.01

Count errors were 0 in every run, and every row held its verdict. The extra run is one more transistor
run in each corner's chain, about 9 minutes at ss, 15 at tt and 27 at ff at its 1.25 ps step, and the
bench at ff took 72 minutes alone on a machine at a load of 2 to 6, with three runs at once. In a
sign-off run, where the bench at ff on main already takes most of its 90 minutes, that leaves too little,
so the branch is not merged. A search that the chip would end on needs runs that settle, or a level
that two runs bracket.

Sign-off run of 260bb62
-----------------------

`.ci/run` on a clean clone of commit 260bb62, with an empty HOME, took 71.3 minutes (4252 s in the
sign-off) and ended in SIGNOFF OPEN: 59 of 68 items passed, and every failing row was on the pending
list. The loop bench ran to its end at tt 43.7 minutes after the start, at ss 67.8 and at ff 71.3, with
the figures of the runs of the bench alone at every corner, and the select generator bench at ff ended
49.4 minutes in. At ff, with two runs at once, the transistor pair ran first and the settling run
after it (about 15 minutes at its 5 ps step), so the settling run now closes the ff chain.

Bias start from a 10 us supply ramp at 5 ps
-------------------------------------------

The 10 us ramp, which stopped at 4.1 to 7.8 us with maximum steps of 200, 50 and 20 ps, ran to its end
at tt at the 5 ps step that the 1 us ramp takes: icp reached 90 % of its final 20.63 uA 9.151 us into
the ramp, with the supply at about 0.92 of its final value (ngspice by hand on the deck that signoff sim
bias_ramp at tt wrote on commit 93ee7cd, with the ramp, the stop and the final window lengthened ten
times). The run took 41.7 minutes on one core, so at three corners it is too long for the sign-off run,
and ss and ff were not run.

Loop bench at ff: its twin waited for the settling run
-------------------------------------------------------

On an 8-core machine where the select generator's runs cost 1.6 to 2.0 times the CPU recorded on commit
026718a, two `.ci/run` on clean clones of commits 951a0fd and 5e6c0ed ended in SIGNOFF FAIL after 109
and 97.3 minutes: the loop bench ran out of its 90 minutes at ss and ff (pending ``ci_time``). Run at
ff beside a few other bench runs (load 2 to 5), the bench on commit a80b8d1 took 66.3 minutes: lock
point and probes 4.6 minutes, fits and trim codes 6.8, trim runs 4.4 and the second trim search 2.1,
then the settling run (16.6 minutes) and the stepped run (33.8) took its two run slots, and the run
without the step waited for the settling run and ended 48.4 minutes after the pair's start. The trim
search simulated its codes one after another, since each bit waits for the one above it, and the
detector and model seeds took run slots away from it.

Fix: at ff the bench now runs three simulations at once (2 at ss, 3 at tt, 8 in all), so the settling
run goes beside the pair; every corner runs at full priority, since under nice 5 the bench at ss ran
out of its minutes; the trim search first simulates, side by side, codes 0 and 63, the reference code,
and the codes that it would try on its way to any code within two of the straight line through the
ends, and then runs as before, simulating any code that the guess missed; with three slots the seeds
wait for the settling run and take its slot while the pair runs on. The search is unchanged, so it
ends on the same code. On commit f694a0f, at the same load, the bench at ff took 51.0 minutes, with
every printed figure and cycle table equal to those of a80b8d1 (trim code 43, lock 0.7826 ps, 0 count
errors, DJ 2.154 ps and spur -42.55 dBc with the worst seed, 1.474 mW, model comparison 12.98 %) but
the number of simultaneous runs; the line missed the second search's code by two there, so the guess
now takes the codes within two. At ss, with two slots and without the guess (commit 528d24b), the
bench took 49.7 minutes with the figures on the pending list (trim code 35, lock 2.45 ps, DJ 9.65 ps,
spur -27.53 dBc, model comparison 29.8 %). Each run is signoff sim loop at its corner, on the
schematic.

`.ci/run` on a clean clone of commit 73268b9, with an empty HOME on an 8-core machine, took 78.3 minutes
(4668 s in the sign-off) and ended in SIGNOFF OPEN, 59 of 68 items passed, with every failing row on
the pending list; the load was 12 to 14 for its first hour. The loop bench ended at tt 61 minutes after
the start, at ss 78 and at ff 78, 12 minutes inside its 90, with the figures of the runs above at ss and
ff and those of 260bb62 at tt (trim code 41, lock 0.478 ps, DJ 2.677 ps, spur -41 dBc, 1.049 mW, model
comparison 15.05 %). At ff the transistor pair started 30 minutes in and ran beside the settling run;
the run without the step holds the natural offset between -0.55 and +2.42 ps and ends at 0.26 ps. The
change was not run on the 2.0 GHz machine above; at up to twice the CPU there, the chain at ff (51.0
minutes here at a load of 2 to 5) would take about the bench's 90 minutes or more, as the pending row
``ci_time`` says.
