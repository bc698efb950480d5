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

Switched-capacitor bias rang with a sink at its summing node
------------------------------------------------------------

The first switched-capacitor bias held its summing node x with an NMOS sink whose gate an amplifier
drove through a zero-compensated integrator. The sink's transconductance at 10 uA is about nine times
the capacitors' conductance (cs f), so the loop crossed over above the pole of x, and once the start
was sped up it settled into a limit cycle of about 30 ns with icp between 28 and 44 uA. The node is now
fed by a PMOS (preg) whose gate is the dominant pole (0.3 pF to vdd), the amplifier's pair is
degenerated by 1 MOhm to about 2 uS, and cx is 0.2 pF, so the pole of x lies above the crossover. Two
capacitors emptied and shared in opposite phases halve the ripple on x.

Start-up of the bias held at ff and -40 C
-----------------------------------------

The start-up presets pg from a resistor-fed replica of preg while a detector on the diode line nd
reads low. Its first detector pulled its output up through eight 1-fin PMOS devices in series. At ff
and -40 C that stack carried about 6 uA and the detector's NMOS at nd = 0.31 V could not overcome it, so
the preset never released, x sat at 0.46 V against vref = 0.37 V and icp was 41 % high. The detector now
compares currents that scale together: a 1/16 copy of the replica against a quarter of the output
diode, with 2 MOhm to lift it at power-up. Once it releases, the replica turns off and only the
2 MOhm remains against the full detector, so it stays released at every corner.

Trim step followed the corner
-----------------------------

The capacitive trim line was a 12-fin inverter driving 63 switched units of 0.5 fF. Its step is the
unit's charge over the inverter's current, and that current follows the process while the unit follows
cscale, so the step was 1.13 ps at ss and 0.40 ps at ff against 0.5 to 0.8 ps, and the range at ff
was -12.4 / +13.0 ps. The line is now a ramp: a PMOS source mirrored from the bias cell's ibias
charges the node through a 24-fin switch, and each unit adds its charge at that current.

With a 1-fin diode and a 36-fin source the step still spread from 0.50 ps at ff to 0.80 ps at ss,
because the mirror's gain moved with the corner. The source's mean current up to the switching point
fell to 0.79 of its tt value at ss and rose to 1.24 at ff, while ibias moved by only +8 % and +3 %. A
4-fin diode keeps the mirror near weak inversion, where its ratio holds better, and a unit of 0.2 fF
beside each plate's 0.15 fF of wire leaves only about half of each unit's charge following cscale.

The fixed delay was first sized without the loop's own offset, and the loop on main settled at code 53
at tt. The fixed ramp capacitor (9.4 fF) now puts code 32 where the old line had code 53, 89.1 ps from
ref_in to ref_pdd in the trim bench at tt.

Trim bench without an operating point
-------------------------------------

The trim bench ran each code from a DC operating point, which ngspice did not find at ff with the bias
cell in the deck, nor at some codes at tt. The bench now starts once from a supply ramp and steps the
code once a cycle within one run. The switched-capacitor bias needs its 250 MHz clock to hold ibias,
so it takes a reference of its own, and the first code waits 150 ns, after which ibias drifts by less
than 0.3 % over the codes.
