bulrush-clock datasheet
=======================

bulrush-clock multiplies a 250 MHz reference by 16 or 12 in a multiplying delay-locked loop and drives
the clock spine through a duty-cycle corrector. Each rising reference edge replaces one ring edge
through the injection mux, and a frequency-tracking loop trims the ring's natural period so that the
replaced edge would have arrived with the reference. This is the first cut: every analog block is a
transistor schematic on the ASAP7 predictive models, pre-layout, and the figures below are schematic
figures unless a row says otherwise.

Every figure names the run that made it. "signoff sim BENCH at CORNER" is
``signoff sim signoff/bulrush.toml BENCH --corner CORNER`` on the schematic netlists, run once while the
block was designed; the loop figures come from the loop bench. Corners are tt (0.70 V, 25 C), ss
(0.665 V, 125 C, passives +20 %) and ff (0.735 V, -40 C, passives -20 %), with 0.15 fF of wire on
every net.

Device rules
------------

Every device is an ``nmos_lvt`` or ``pmos_lvt`` of L = 20 nm sized by its fins. Its source and drain
junctions follow one rule, applied by the netlister: each side is the footprint of its fins between the
gate and the next gate at the 54 nm gate pitch, 27 nm of fin pitch by 34 nm, so the area is
nfin x 27 nm x 34 nm and the perimeter is nfin x 27 nm + 2 x 34 nm. Every net local to a cell carries
{cwire} to vss, counted once at the level where the net is local. Every resistor is scaled by {rscale}
and every capacitor by {cscale}, except the 100 fF spine load.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ref_in
     - in
     - 250 MHz reference
   * - band[6:0], trim[5:0], n16
     - in
     - band code, trim code, ratio 16 (high) or 12
   * - inj_en, cp_en, lf_preset, hold, pfd_rst, div_rst_n, clk_en
     - in
     - mode signals from the control logic
   * - err_up, err_dn, inj_early
     - out
     - error bits of the PFD and the trim detector, held for a reference cycle
   * - vctrl_high, vctrl_low
     - out
     - range flags, vctrl above or below the range comparators' thresholds
   * - ref_clk, div_out
     - out
     - buffered reference for the logic, divided ring clock
   * - out
     - out
     - spine clock into 100 fF

Blocks
------

Ring (bc_ring_inj, bc_ring_stage)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Four pseudo-differential stages of tristate inverters with 6-fin keepers and seven binary capacitor
bands switched by 1 to 64-fin devices. Each half-stage drives its storage node through a 15-fin ring
branch and a 7-fin branch that n16 enables, so the ring runs 1.26 to 1.39 times faster with n16 high
(4.0 GHz) than with n16 low (3.0 GHz), and each ratio has its own range over the 128 codes. The footer
has 15 fins at vdd, 24 on vctrl and 4 on n16. Stage 1 is the injection mux. Its 20-fin reference
branch has the data devices on refp and refn at the rails and the enables at the storage nodes, so
reference edges stay off the ring while sel is low, and it pulls down through the vctrl footer as the
ring branch does, so the stages after an injected edge see a ring edge. The mux's n16 branch is enabled
by the nor of sel and not n16. nat comes from a full copy of the mux core with sel tied low and its own
n16 branch. The plain stages carry disabled copies of the reference branch, so every stage delays as
the mux does.

The ring bench loads each phase as the loop's blocks do: the select generator on every phase, the
divider's first stage on n0, the DCC on p2 and the trim detector on p0 and nat. The load is an
equivalent of open inverters and gate-only devices with the same fins, which runs 0.20 to 0.22 %
slower than the blocks themselves at tt and ss and 125 C (ring bench decks with ``RING_LOAD_CHECK=1``
at the 4.0 GHz lock point, on the first cut's cells and on this ring with its reference pull-down at
vss). The blocks cost ten times the CPU of the ring and find no operating point at -40 C. Each target
runs at its own n16. The largest step comes from a fit of the period over code 0, each single bit and all ones,
checked against the codes that the bench simulates around each target. At each lock point the bench
injects one reference edge with a select pulse as the select generator makes it (open 3/8 T ahead of
the natural edge, closed 8 ps after the rising p2). Two trial runs and a third at their secant land the
injected edge within 0.04 ps of the natural one, as the trim does in the loop, and the bench reads the
ring cycle after it against the free cycles. Another run lets refp fall 10 ps ahead of a p0 edge while
sel is low, and the bench reads the largest change of a period against a run without the fall. The
injection delay is given from the launching refp edge with the ring held, and from the injected edge of
the running ring. Every deck shunts each node with 1e10 Ohm, because n16's and the reference branch's
inner nodes sit between two off devices and leave no operating point at ss and -40 C.

.. list-table:: Ring bench at 3.0 GHz (n16 low) and 4.0 GHz (n16 high), schematic
   :header-rows: 1

   * - Corner, temperature
     - cover 3.0 / 4.0 GHz (%)
     - band 3.0 / 4.0 GHz
     - spare codes
     - Kvco/f (/V)
     - fine range (band steps)
     - largest step x12 / x16 (%)
     - injection delay, held ring (ps)
     - injection delay, running ring (ps)
     - cycle after an injection (ps)
     - period step at a falling refp (ps)
     - power at 4.0 GHz (mW)
   * - tt, -40 C
     - 3.85 / 3.31
     - 47 / 49
     - 47 / 49
     - 0.55 / 0.44
     - 11.1 / 10.5
     - 1.47 / 1.37
     - 41.9 / 40.5
     - 41.1 / 40.6
     - -0.80 / 0.01
     - 0.14 / 0.11
     - 0.66
   * - tt, 125 C
     - 3.50 / 3.00
     - 32 / 32
     - 31 / 31
     - 0.37 / 0.31
     - 8.1 / 8.4
     - 1.45 / 1.18
     - 45.0 / 43.1
     - 41.2 / 40.0
     - -0.71 / -0.07
     - 0.08 / 0.08
     - 0.64
   * - ss, -40 C
     - 2.84 / 2.60
     - 15 / 14
     - 16 / 15
     - 0.53 / 0.40
     - 7.3 / 5.4
     - 1.93 / 1.57
     - 46.3 / 43.9
     - 41.8 / 40.2
     - -0.80 / -0.16
     - 0.05 / 0.12
     - 0.43
   * - ss, 125 C
     - 2.55 / 2.21
     - 7 / 4
     - 7 / 4
     - 0.38 / 0.33
     - 5.5 / 4.6
     - 1.88 / 1.50
     - 51.2 / 48.5
     - 41.5 / 39.6
     - -0.57 / 0.09
     - 0.10 / 0.11
     - 0.41
   * - ff, -40 C
     - 4.11 / 3.55
     - 107 / 114
     - 22 / 13
     - 0.48 / 0.43
     - 17.8 / 19.2
     - 1.09 / 0.95
     - 38.1 / 37.9
     - 41.1 / 41.6
     - -0.56 / 0.32
     - -0.05 / -0.05
     - 1.01
   * - ff, 125 C
     - 3.65 / 3.15
     - 80 / 83
     - 49 / 45
     - 0.29 / 0.28
     - 14.6 / 12.7
     - 1.08 / 0.96
     - 39.3 / 38.8
     - 41.0 / 41.1
     - -0.55 / 0.15
     - -0.03 / -0.02
     - 0.97

.. figure:: tuning_tt.png

   Ring frequency against vctrl for the bands that the ring bench simulated with n16 high at tt
   (``make plots`` from the ring bench at tt, schematic).

3.0 and 4.0 GHz each lie inside two adjacent bands with at least four codes to spare at every corner
and both temperature ends, and every fine range covers at least 4.6 band steps. The largest band step
is at code 0 with n16 low and exceeds 1.3 % at tt and ss: the weaker drive leaves the band capacitors a
larger share of the load than in the first cut. Kvco/f falls by 1.4 to 1.7 times from -40 to 125 C and
leaves 0.42 to 0.62 /V at 125 C, lower still with n16 high, whose 4 footer fins dilute vctrl's share.
With n16 high the cycle after an injection lies within 0.5 ps of the free cycles. With n16 low it is
0.55 to 0.80 ps short, because the 20-fin reference branch matches the 22 fins of ring and
n16 branch but outdrives the 15-fin ring branch alone. A 15-fin reference branch gives +0.17 ps with
n16 low at tt and 125 C (the bench's injection code run by hand), so a reference branch that n16
switches as it switches the ring branch is the fix in view. A falling refp moves no period by more than 0.15
ps. The power in the table is that of the ring with its nat replica.

The bench's maximum time step is 1.75 ps at every corner. At 3.5 ps band 0 read 0.2 to 0.6 % slow
against 1.75 ps at every corner, a band choice moved by one code and the cycle after an injection by 0.10
to 0.14 ps (tt and ss, 125 C). At ff and -40 C runs that fell back to half the step after a too small
time step put band 1 above band 0 with n16 high, so the band fit failed there at 3.5 ps. The six-end
table above was run at 3.5 ps at tt and ss; the rows at 1.75 ps below stand for those corners where they
were run. The bench takes ``RING_MAX_STEP`` for such comparisons.

.. list-table:: Ring bench at two maximum time steps (schematic)
   :header-rows: 1

   * - Corner
     - step (ps)
     - f at band 0, x12 / x16 (GHz)
     - band 3.0 / 4.0 GHz
     - cover 3.0 / 4.0 GHz (%)
     - Kvco/f (/V)
     - largest step x12 / x16 (%)
     - cycle after an injection (ps)
   * - tt, 125 C
     - 3.5
     - 4.396 / 5.512
     - 32 / 32
     - 3.50 / 3.00
     - 0.373 / 0.306
     - 1.45 / 1.18
     - -0.71 / -0.07
   * - tt, 125 C
     - 1.75
     - 4.409 / 5.543
     - 33 / 32
     - 3.38 / 3.01
     - 0.332 / 0.317
     - 1.44 / 1.20
     - -0.57 / 0.04
   * - ss, 125 C
     - 3.5
     - 3.413 / 4.298
     - 7 / 4
     - 2.55 / 2.21
     - 0.384 / 0.327
     - 1.88 / 1.50
     - -0.57 / 0.09
   * - ss, 125 C
     - 1.75
     - 3.419 / 4.312
     - 7 / 5
     - 2.70 / 1.95
     - 0.389 / 0.325
     - 1.89 / 1.52
     - -0.47 / 0.14
   * - ff, -40 C
     - 3.5
     - 6.352 / -
     - 106 / -
     - 4.11 / -
     - 0.504 / -
     - 1.16 / -
     - -0.61 / -
   * - ff, -40 C
     - 1.75
     - 6.388 / 8.021
     - 107 / 114
     - 4.11 / 3.55
     - 0.482 / 0.428
     - 1.09 / 0.95
     - -0.56 / 0.32


Runs: the ring bench with ``signoff sim`` at each corner and temperature, on commit 56bf121 at ss and on
commit 6c69c92 at tt and ff. Their cells are those of this commit, and their bench differs from it only
in the step (3.5 ps at tt and ss, 1.75 ps at ff in 6c69c92) and the folder of the x12 runs. At ff and -40 C the sign-off run stopped at its time limit after the
4.0 GHz lock point, and the figures of the injection runs there come from the bench's own injection
code on commit 6c69c92, run by hand with the same corner. The half-step runs are the same bench with
``RING_MAX_STEP=1.75e-12``; the 3.5 ps run at ff and -40 C is an earlier run of commit 56bf121.

Divider (bc_div2_tspc, bc_div_mod)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A TSPC divide-by-2 drives a Johnson counter of four dynamic C2MOS flops at the half rate, 86 devices
in all. An idle latch holds every node while the clock is stopped in reset. tc is the terminal state
gated by the half-rate clock.

.. list-table:: Divider bench (signoff sim div, schematic)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - count at 8.0, 1.5 and 4.0 GHz with n16 high
     - 16, 16, 16
     - 16, 16, 16
     - 16, 16, 16
   * - count at 3.0 GHz with n16 low
     - 12
     - 12
     - 12
   * - first tc after edge (n16 high, low)
     - 14, 10
     - 14, 10
     - 14, 10
   * - tc delay after the clock edge (ps)
     - 50.7
     - 68.9
     - 38.8
   * - power at 4.0 GHz (uW)
     - 10.7
     - 9.4
     - 12.7

Reference path, PFD and trim delay (bc_refbuf, bc_pfd, bc_trim_dly)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The reference buffer (32 devices) squares ref_in and drives refp and refn to the mux and the select
generator, ref_pd to the trim line and ref_clk to the logic, each with the loop's own gate loads. The
PFD (80 devices) is two dynamic flops with keepers, cleared by a 24 ps reset delay or by pfd_rst. Its
error bits are sampled on the reference edge from pulse-width thresholds of about 14 to 25 ps over
the corners, so a fast and a slow ring read on opposite sides even though dn is cleared before a
sampling clock from the reset path could reach it. The trim line drives a node loaded by 63 equal
units of a 1-fin switch and 0.5 fF, so each step adds one unit.

.. list-table:: Block benches (signoff sim BENCH at each corner, schematic; refbuf and pfd on the branch merged as f4f6a1d, trim in the sign-off run of commit 6888c89)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - refp 20-80 % edge at the mux, slowest of rise and fall (ps)
     - 8.3
     - 11.1
     - 6.7
   * - wrong error bits, fbg leading and lagging about the thresholds
     - 0
     - 0
     - 0
   * - trim step (ps)
     - 0.666
     - 1.126
     - 0.403
   * - trim delay at code 0 and 63 against code 32 (ps)
     - -20.3 / +21.7
     - -34.1 / +36.8
     - -12.4 / +13.0

The trim line is a capacitance driven by a current and spreads 2.8 times from ss to ff, against the
1.6 times that its step and range allow together, so the trim rows miss at ss and ff.

Select generator and trim detector (bc_selgen, bc_bbpd)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The select generator (136 devices, static master-slave flops and latches with clocked-inverter
keepers) opens the window on the falling n1 before the expected edge, provided the reference was low
when n1 fell, and closes it on the rising p2 after the injection. fbg is a flop that takes the
divider's terminal count on the rising nat, so it marks the N-th natural edge in ring time at any
offset from the reference and in every mode; the window gates injection only. Dummy inverters load
every ring phase alike, at about 20 gate fins each.

The trim detector (57 devices) compares the injected p0 with nat, the mux's replica of the natural
edge, in a mutex armed by sel, and holds inj_early to the next injection. Mismatch is drawn on it and
on the mux paths that it compares with delvtrand at a threshold sigma of 10 mV, over ten fixed seeds.

.. list-table:: Select generator and trim detector (signoff sim selgen, signoff sim bbpd, schematic)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - window opening before the natural edge (T)
     - 0.351
     - 0.333
     - 0.364
   * - window close after the rising p2 (ps)
     - 11.9
     - 18.6
     - 8.8
   * - ring cycles between fbg edges off N, wrong error bits, runt ring pulses (all five cases)
     - 0, 0, 0
     - 0, 0, 0
     - 0, 0, 0
   * - detector remainder, nominal devices (ps)
     - 0.222
     - 0.370
     - 0.186
   * - detector remainder over ten seeds, sigma (ps)
     - 0.84
     - 1.56
     - 0.82

The window and fbg figures come from ``signoff sim selgen`` at each corner on commit 026718a. The
nominal remainders come from ``signoff sim bbpd`` at its 1.25 ps step with 14 bisection runs at each
corner on branch bbpd-guess (the bench's first guess of the lead at 45 ps), which also reads
bbpd_resolve_ok 1 at every corner, and detector powers of 0.857, 0.806 and 0.997 uW. The seed
sigmas at tt and ff come from the loop bench's seeds at its band and vctrl and the seeds' 2 ps step
(section on time steps), and at ss from the detector's branch merged as a217710. The sigma misses 0.7
ps at every corner because the mismatch of the mux against its nat replica inside the ring cell
dominates.

The select generator bench holds vctrl at the lock point of the band that the search picks for
4.0 GHz, with the ring, divider, select generator, reference buffer, trim line and PFD on
transistors. A free run gives the loaded ring's period T as the mean over one reference cycle of ring
periods. Each case is then launched by the sequencer's restart after one held reference cycle, with a
reference period set against N T:

.. list-table:: Select generator bench cases
   :header-rows: 1

   * - Case
     - Reference period
     - Cycles
     - Injection
   * - band_fast (BAND with the ring 1.4 % fast)
     - 1.014 N T
     - 16
     - off
   * - early_outside (natural edge 20 ps outside the window, early)
     - N T + 3/8 T + 20 ps
     - 2
     - on
   * - late_outside (natural edge 20 ps outside the window, late)
     - N T - 3/8 T - 20 ps
     - 2
     - on
   * - early_far (natural edge 0.71 T early)
     - N T + 0.71 T
     - 2
     - on
   * - falling_reference (reference falling on the natural edge)
     - N T / 1.5
     - 3
     - on

Every case must show one fbg edge for every N ring cycles and error bits of the right sign, read
0.5 ns before the next reference edge and, after the last one, at the end of the run, which comes
1.5 ns after it. The window figures come from the first cycle of early_outside.

The bench takes its maximum time step from the corner: 2.5 ps at tt and ss, and 1.25 ps at ff, where
a 2.5 ps step stops the BAND case with "timestep too small" 6.6 ns in. The step is set where halving
it no longer moves the figures:

.. list-table:: Select generator bench at two maximum steps (signoff sim selgen on commit 026718a, schematic; ``--at max_step=`` for the smaller step)
   :header-rows: 1

   * - Figure
     - tt, 2.5 ps
     - ss, 2.5 ps
     - ff, 1.25 ps
     - ff, 0.625 ps
   * - ring period (ps)
     - 256.0
     - 257.2
     - 255.7
     - 255.6
   * - fbg lead in BAND, first and 16th cycle (ps)
     - -45, -884
     - -54, -835
     - -38, -894
     - -38, -894
   * - window opening before the natural edge (T)
     - 0.351
     - 0.333
     - 0.364
     - 0.364
   * - window close after the rising p2 (ps)
     - 11.9
     - 18.6
     - 8.8
     - 8.7
   * - ring cycles between fbg edges off N, wrong error bits, runt ring pulses
     - 0, 0, 0
     - 0, 0, 0
     - 0, 0, 0
     - 0, 0, 0 (BAND and early_outside)
   * - CPU of the six runs (min)
     - 20.3
     - 19.2
     - 30.6
     - stopped at the bench's time limit (then 60 minutes) after BAND

At ff, halving the step from 1.25 to 0.625 ps moves the ring period by 0.04 % (255.74 to 255.65 ps),
the BAND leads by 1 ps or less, the window opening by less than 0.001 T and its close by 0.06 ps. The run at
0.625 ps reached the bench's time limit after the BAND case, so its early_outside deck was run on its
own with the same ngspice and judged by the bench's code, and late_outside, early_far and
falling_reference were not run at 0.625 ps. The bench was not run at 1.25 ps at tt or ss, which keep
the 2.5 ps step of the earlier bench. On the whole-loop deck at tt, halving the step from 2.5 to
1.25 ps moved the ring period by 0.14 %.

The cases read only what their figures need. The held cycle before the launch is 2 ns long after a
1 ns start, the injected cases run two cycles and the falling case three (its pattern repeats every
three cycles), and every run ends 1.5 ns after its last reference edge. Against the bench of commit
e9ae5d2 at tt (2.5 ps), which ran three injected cycles, six falling cycles, a full held cycle after a
2 ns start and 6.4 ns of free running, every figure is unchanged: the window opens 0.3508 T before the
natural edge and closes 11.93 ps after the rising p2 in both, the BAND leads per cycle agree within
1 ps, and the ring period is 255.99 ps in both.

.. list-table:: Select generator bench at tt, 2.5 ps: simulated time and CPU of each run (signoff sim selgen on commits e9ae5d2 and 026718a)
   :header-rows: 1

   * - Run
     - e9ae5d2 (ns)
     - e9ae5d2 (s of CPU)
     - 026718a (ns)
     - 026718a (s of CPU)
   * - free
     - 12.4
     - 93
     - 8.3
     - 46
   * - band_fast
     - 75.1
     - 584
     - 70.9
     - 693
   * - early_outside
     - 21.4
     - 147
     - 12.9
     - 109
   * - late_outside
     - 20.3
     - 166
     - 12.5
     - 131
   * - early_far
     - 21.7
     - 158
     - 13.1
     - 121
   * - falling_reference
     - 22.8
     - 175
     - 12.7
     - 115
   * - all six runs
     - 173.6
     - 1323
     - 130.4
     - 1215

The cut removes a quarter of the simulated time at tt, from 173.6 to 130.4 ns. One simulated ns
cost 7.6 s of CPU in the first run (load average 3 to 9 on the 8 cores) and 9.3 s in the second (12 to
14), so the CPU column mixes the cut with the machine's load. The BAND case's 16 cycles with injection
off are 54 % of what remains, and its 70.9 ns alone exceed a third of the first run's 173.6 ns, so no
cut of the other runs brings the bench to a third of its CPU at the same step. At ff the 1.25 ps step
costs 1.5 times the CPU of tt for each simulated ns, and the bench took 30.6 minutes of CPU and 47
minutes of wall time on the loaded machine (commit 026718a).

Pump, filter and bias (bc_cp, bc_lf, bc_bias)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The pump (40 devices) steers a 20 uA source and sink; the sink is set by a replica so that it equals
the source at any cp_out, and a follower holds the dump node at cp_out. The filter is C1 = 0.36 pF,
R2 = 40 kOhm and C2 = 0.1 pF, with preset transmission gates to vmid. The bias is a switched-capacitor
current reference clocked from ref_clk, so that its current follows C f_ref vdd/2 and Icp/C1 holds over
the corners; it also feeds the trim line's charging current. vmid is a 2 x 50 kOhm divider with 20 pF.
Decks that contain the bias hold ten of its nodes on their settled values, sampled just before a rising
ref_clk edge, and release them just before their own first edge, because under uic the compiled
devices' internal nodes start at 0 V and the bias otherwise collapses for 30 to 40 ns. C1 is sized on the ring's
measured Kvco/f at the 4.0 GHz lock point (0.39 /V at tt with n16 stage drive): the model bench gave
3.05 MHz of tracking bandwidth at tt, 2.26 MHz at ss and 3.65 MHz at ff with it (on the sources of
commit 4d6545e, model from block measurements, with the switched-capacitor bias of branch bias, whose
Icp/C1 differs from the resistor bias's by about 1 % at tt and ss and 19 % at ff). With the 0.5 pF of
the first cut the bandwidth was 2.28 MHz at tt on the same ring.

.. list-table:: Pump and bias (signoff sim cp, bias and bias_ramp at each corner on branch bias-start, merged here; schematic)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - worst up/down mismatch over 0.3 to 0.7 vdd (%)
     - 0.113
     - 0.611
     - 0.097
   * - bias current into the pump (uA)
     - 20.63
     - 22.76
     - 17.81
   * - Icp over cscale against its 20 uA design value (%), row -20 to +20
     - +3.15
     - -5.15
     - +11.29
   * - pump current ripple over a reference cycle (%)
     - 0.031
     - 0.014
     - 0.064
   * - bias start from a 0.5 ns supply ramp (ns)
     - 31.6
     - 56.3
     - 16.1
   * - bias at 90 % from the start of a 1 us supply ramp (ns)
     - 919.8
     - 927.7
     - 913.8

The bias bench's rows are the project's own: Icp over cscale within 20 % of its design value, since
Icp/C1 sets the loop's bandwidth, the ripple, and the start from a 0.5 ns, a 1 us and a 10 us supply
ramp. The 1 us ramp runs at a 5 ps step in a deck of its own (bench bias_ramp), because at 20 ps it
stopped on a runaway iterate at 882 ns. The 10 us ramp stopped at steps of 200, 50 and 20 ps and was not run at 5 ps, so that row has no
figure and is in the pending list, as is the ripple pole of about 79 MHz at ff, outside 30 to 60 MHz.

Duty-cycle corrector and spine (bc_dcc, bc_spine)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The DCC (57 devices) takes p2, shapes it through ramp stages whose threshold a differential
integrator of the spine's duty moves, and gates it with clk_en in a synchronous gate that passes no
runt. The spine is two inverters into the 100 fF load. The dcc bench runs 40 % and 60 % input duty
at 3.0 and 4.0 GHz over ten fixed mismatch seeds at 10 mV.

.. list-table:: DCC and spine (signoff sim dcc, signoff sim spine, schematic, on the branch merged as 5b5d0dc)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - worst spine duty error over seeds, inputs and both ratios (%)
     - 0.94
     - 1.15
     - 0.89
   * - DCC loop bandwidth, least over the seeds (MHz)
     - 233
     - 102
     - 421

At ss, -40 C and 0.665 V and at ss with passives 0.8 times, a DCC case does not settle within its
run; this is in the pending list.

Control logic (bc_ctrl)
~~~~~~~~~~~~~~~~~~~~~~~

The control logic runs on ref_clk. Its sequencer steps through RESET, BAND, LOCKING, TRIM and LOCKED,
with RELOCK on a loss of lock and CAL_FAIL when a search cannot succeed. Each band step restarts the
ring from a reference edge with the PFD cleared and is decided from the majority of 16 readings. A
restart holds pfd_rst through the launching reference edge, releases div_rst_n on the falling edge
before it and raises cp_en eight cycles after it. LOCKING returns to BAND after 256 cycles without
lock, and after three returns the sequencer stops in CAL_FAIL.

Lock is asserted after 64 readings without an error bit or a range flag, and is lost after eight
consecutive readings with an error bit or four with the same range flag. The error bits sample the PFD
20 ps past its reset delay, four times the lock row's 5 ps. The tracking loop keeps the natural offset
well below 1 ps for as long as vctrl stays inside its fine range, so the offset grows only once vctrl
reaches an end of that range, which a temperature ramp in LOCKED can cause (the ring moves by about 16 %
from -40 to 125 C against about +-7 % of fine range). The range flags of bc_vrange therefore drop lock
while vctrl is still inside the pump's matched range. A loss of lock on a flag restarts into RELOCK with
the band one code toward the flag's side (vctrl_high steps to the faster code) and with vctrl held, so
the ring starts one band step (1.3 %) off, inside the select window. LOCKED entered with lock low, after
a loss of lock in TRIM, goes to RELOCK at once. BAND and RELOCK keep reading the error bits alone. The flags pass through the same two synchronising flops as the error bits, and STATUS
and LOLCNT count these losses of lock like any other.

bc_vrange compares vctrl with taps of one resistor divider of vdd (0.667 and 0.36 vdd), an n-channel pair
for the upper threshold and a p-channel pair for the lower one, each followed by two inverters. Its
thresholds follow vdd, as vmid does.

.. list-table:: Range flags (signoff sim vrange, schematic, commit 63c79fb; vctrl swept up and down through 40 kOhm)
   :header-rows: 1

   * - Corner
     - vctrl_high rises (vdd)
     - vctrl_low rises (vdd)
     - Load on vctrl (fF)
     - Power (uW)
   * - tt, -40 / 25 / 125 C
     - 0.661 / 0.658 / 0.645
     - 0.353 / 0.351 / 0.338
     - 0.23 / 0.23 / 0.24
     - 2.7 / 3.1 / 4.5
   * - ss, -40 / 125 C
     - 0.663 / 0.650
     - 0.355 / 0.340
     - 0.23 / 0.23
     - 1.9 / 2.9
   * - ff, -40 / 125 C
     - 0.659 / 0.642
     - 0.352 / 0.336
     - 0.23 / 0.24
     - 4.0 / 7.1

The flags fall within 2 mV of where they rise. Both flags are low at vmid and at their rails at 0.15
and 0.85 vdd in every run. The plant model raises the flags at 0.66 and 0.35 vdd and holds the ring's
period beyond vmid +- 0.14 V.

The logic bench closes the loops around the plant model in cocotb. All 20 cases pass and the reset test
shows no unknown output (python3 -m bulrush.logic on commit 8d33ce6). In the temperature ramp case the ring's
period moves by 16 % over 200 us (50,000 reference cycles) in LOCKED, once from cold to hot and once back.
Each way the range flag gives 10 or 11 losses of lock, each followed by RELOCK with a band step and lock
again within 89 cycles, without a band search. Unless CTRL clk_force is set, clk_en is high only in
LOCKED, so the spine clock is gated off at each of these losses of lock and stays off until LOCKED is
reached again. The natural offset never exceeds 0.69 ps while lock is asserted.

.. list-table:: Registers
   :header-rows: 1

   * - Address
     - Name
     - Bits
   * - 0
     - CTRL
     - enable (0), n16 (1), band_force (2), trim_force (3), clk_force (4); reset value n16 = 1
   * - 1
     - BAND
     - write: band preset (reset 64); read: band in use
   * - 2
     - TRIM
     - write: trim preset (reset 32); read: trim in use
   * - 3
     - STATUS
     - state (2:0), lock (3), lol (4, write one to clear), cal_fail (5), trim_fail (6)
   * - 4
     - LOLCNT
     - losses of lock, saturating; a write clears it

The logic is placed and routed by the kit's stock OpenROAD flow on the asap7 low-threshold cells,
synthesised at the slow corner and then timed and repaired at the flow's slow (SS, 0.63 V, 100 C) and
fast (FF, 0.77 V, 0 C) libraries together. The flow has no library at the specification's supply and
temperature ends. The SDC has a 4000 ps ref_clk with 20 ps of uncertainty and a 5 % early and late
derate on cell and net delays. Routing and the antenna check leave no violation. The layout's DRC
against the kit's rule deck is not run by the project.

.. list-table:: Logic through the flow (signoff sim flow on the sources of commit 8d33ce6, 11.8 min on one core)
   :header-rows: 1

   * - Figure
     - Slow
     - Fast
   * - worst setup slack (ps)
     - 736.5
     - 853.5
   * - worst hold slack (ps)
     - 55.5
     - 17.5
   * - routing and antenna violations
     - 0
     -
   * - standard cells, cell area, die
     - 1,957, 212 um2, 800 um2
     -

.. list-table:: Port budgets of the logic against ref_clk
   :header-rows: 1

   * - Ports
     - Delay (ps)
   * - reg_we, reg_addr, reg_wdata
     - input, max 1200, min 0
   * - reg_rdata
     - output, max 1200, min 0
   * - err_up, err_dn, inj_early
     - input, max 1000, min 0
   * - band, trim, n16, inj_en, cp_en, lf_preset, hold, pfd_rst, div_rst_n, clk_en
     - output, max 1000, min -20
   * - rst_n
     - asynchronous, max delay 4000 without clock latency, no hold check
   * - vctrl_high, vctrl_low
     - none, so the flow does not time them

The register port is a combinational read of reg_addr, so the fabric is given 30 % of the cycle at
each end. The output budgets (settled 1 ns before the next reference edge, held 20 ps after it) are
assumed for the analog blocks that take the codes and controls, and are not yet checked against them.

Phase-domain model
~~~~~~~~~~~~~~~~~~

The model bench measures every block that the loop's response and noise depend on at the corner
(lock point and Kvco/f, the ring's impulse sensitivity and stage noise, pump currents, filter values
and noise, PFD dead zone and reset, and the net charge of the PFD and pump together) and runs the
sampled phase-domain model built from them.

Its figures at each corner for the design as merged (tracking bandwidth, peaking, random jitter and
relock from the worst start) are in the section "Results" of the README, from the model bench in the
sign-off run of commit b3fa814 (model).

The pump enters the model as its net charge per reference cycle, measured with the PFD. bc_pfd drives
bc_cp with cp_out held at the lock point's vctrl through 10 Ohm, from an operating point with pfd_rst
high. After one event that only wakes the PFD, fbg is set from -30 to +30 ps against ref_pdd in
events 2 ns apart, and the current into the hold source is integrated over each event less the
leakage before the first. The table holds each event's charge, with the leakage of a whole reference
cycle added, against the input time difference at the PFD's pins. The bench fails when an event's
current has not returned to the leakage by the end of its 2 ns, when the two events at zero differ by
more than the charge of 0.5 ps of Icp, when the charge falls anywhere along the table, or when either
end rises more than 15 % off the pump's current. The plant runs the pump currents while up or dn is
set, so that a latched PFD still integrates, and at each reset makes the event's charge up to the
table's value for its input difference, continued beyond the ends at their slopes.

.. list-table:: Net pump charge per reference cycle (signoff sim model at each corner on commit 4a8a0d0, schematic)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - cp_out held at (V)
     - 0.3413
     - 0.3285
     - 0.3655
   * - charge at zero input difference (aC)
     - 138
     - 173
     - 95
   * - rise from -30 to +30 ps (aC/ps), against the pump's up current (uA)
     - 20.4, 20.3
     - 22.0, 21.9
     - 21.0, 20.9
   * - balance: fbg ahead of ref_pdd (ps)
     - 6.61
     - 7.63
     - 4.40
   * - leakage into cp_out between events (nA)
     - -0.35
     - -0.28
     - -0.37
   * - last event at zero less the second (aC)
     - 1.3
     - -0.6
     - 3.4

The charge follows the input difference at the pump's current and carries an offset of 4.4 to 7.6 ps
of it, which the trim code takes up. The gain near balance is 2 to 5 % above Icp at tt, and the
model's bandwidth follows that gain through the table (design notes, "Pump charge near balance").

.. figure:: phase_noise_ss.png

   Phase noise at the output by source at ss (model bench, model).

At the crossings, in model bench runs made on the earlier resistor bias and before the charge table,
the bandwidth left 2 to 5 MHz (1.98 MHz at ss, -40 C and 0.665 V; 5.64 MHz at ff, 125 C and 0.665 V;
6.22 MHz at ss with passives 0.8 times; 1.55 MHz at ff with passives 1.2 times), because the pump current
of that bias did not track C1. The model bench has not been run at the crossings on the
switched-capacitor bias, as the pending list says.

Loop
----

The whole loop on transistors costs about 8 s of CPU per simulated ns at tt at a 2.5 ps step on an idle
core (a timed copy of the transistor run, finding T5 of the design review), so the
single settling run of 80 cycles would take about 40 minutes of CPU a corner, and the loop bench stands
in with the specification's two runs. It first takes the band and vctrl for 4.0 GHz from the ring bench,
whose ring carries the loop's loads, then reads the free-running period of the whole loop between its
launch and first injection. The band is searched again only where that short run is off by more than
0.3 % or does not inject. The trim code comes first from the delays of that run, and then from two 15-cycle runs of
the closed loop at that code, one started at the predicted lock point and one 10 ps ahead of it. One
level and one ratio a cycle are fitted to both, which gives the offset that the loop settles at. The
TRIM search on the chip trims that offset away in the same way.

The settling run has the behavioural ring and divider around the transistor core (reference buffer,
trim line, select generator, trim detector, PFD, pump, filter and bias). The behavioural ring is
fitted to the transistor probe's period at the preset vctrl and to its injection delay. Its outputs
drive 20 fF nodes, and nat has a 12 ps edge like the transistor ring's, so that fbg follows nat by
18.7 ps in the behavioural ring and 18.8 ps in the transistor ring (probes at tt). The run starts with vctrl and every filter node preset 20 ps of phase slow (vmid
at vdd/2), follows the sequencer's restart into
LOCKING (pfd_rst through the launch, cp_en eight cycles later) and runs 56 reference cycles. The
transistor runs start from the predicted lock point with the pump on, as in LOCKED, with clk_force
running the spine. That point comes from two probes of the transistor loop with the pump off, at vstart
and at the lock vctrl, each run on to its second injection. The cycle after an injection is longer
than the free ones, so the offset there lies later than N free periods imply (table below), and the
line through the two offsets gives the start. One steps the reference by 20 ps after nine cycles and the other does not. The
difference of their natural durations is the loop's own response to the step.

The figures are from signoff sim loop at each corner on branch trim-rerun, whose runs up to the end of
the transistor pair are main's, read from each run's log; they equal those of the sign-off run of
commit b3fa814 at every corner. The transistor step is 2.5 ps at tt and ss and 1.25 ps at ff.

.. list-table:: Loop bench at each corner (schematic)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Run
   * - band, lock vctrl, Kvco/f from the ring bench; loaded ring's period against it
     - 40, 0.335 V, 0.395 /V; 0.13 % fast
     - 5, 0.328 V, 0.325 /V; 0.06 % fast
     - 114, 0.360 V, 0.428 /V; 0.28 % fast
     - ring bench runs and whole-loop probe
   * - Kvco/f of the free-running loaded ring
     - 0.386 /V
     - 0.310 /V
     - 0.421 /V
     - whole-loop probes
   * - offset after one injected cycle at vstart and at the lock vctrl (ps)
     - +16.72, -3.31
     - +24.79, +9.38
     - +9.67, -10.26
     - whole-loop probes
   * - injected cycle against N free periods at vstart and at the lock vctrl (ps)
     - +2.03, +1.53
     - +7.22, +10.85
     - +0.96, +0.64
     - whole-loop probes
   * - injection delay, refp to p0 (ps)
     - 36.4
     - 38.0
     - 36.3
     - whole-loop probe
   * - behavioural fit: period (%), injection delay (ps)
     - -0.006, +0.04
     - -0.016, +0.21
     - -0.010, -0.78
     - behavioural probes
   * - trim code from the delays; settled offset there (ps); trim code run
     - 33; -6.39; 41
     - 26; -6.88; 35
     - 38; -3.82; 43
     - two closed-loop runs, behavioural ring
   * - lock: largest natural-to-injected offset over the last eight cycles (ps)
     - 0.478
     - 2.45
     - 0.783
     - settling run, behavioural ring and divider
   * - count errors
     - 0
     - 0
     - 0
     - transistor runs
   * - change of N T_nat after the step, peak against the nominal gain (ps)
     - 1.237, 1.753
     - 0.919, 1.445
     - 1.514, 1.903
     - transistor runs, with and without the step
   * - DJ over the last 16 cycles, without and with the detector's worst seed (ps)
     - 1.539, 2.677
     - 9.40, 9.65
     - 0.758, 2.154
     - transistor run without the step
   * - spur, without and with the worst seed (dBc)
     - -51.22, -41.0
     - -28.89, -27.53
     - -56.75, -42.55
     - transistor run without the step
   * - power at 4.0 GHz, whole loop with DCC and spine (mW)
     - 1.049
     - 0.787
     - 1.474
     - transistor run without the step
   * - model against the transistor runs, worst difference of the change over the peak (%)
     - 15.05
     - 29.8
     - 12.98
     - transistor runs and model
   * - transistor run's settled level, detector's balance (ps); code the search would end on
     - -1.53, -0.13; 42
     - -4.14, -0.34; 40
     - -0.16, -0.20; 42
     - transistor run without the step, detector seeds
   * - trim detector remainder over ten seeds, sigma and worst (ps)
     - 0.84, -1.57
     - 0.80, -1.62
     - 0.82, -1.50
     - trim detector seeds

.. figure:: lock_tt.png

   Natural-to-injected offset of each reference cycle in the settling run and in the stepped transistor
   run, and vctrl in the settling run (loop bench at tt in ``make`` on a fresh clone of commit 117023c,
   schematic).

At tt the settling run's offset falls from 19 ps to within 0.5 ps over its 56 cycles. The transistor
run without the step starts at -0.6 ps, rises to 2.0 ps and decays to -0.2 ps by its last cycle. At ss
it rises to 1.2 ps and is still falling at 0.7 ps, and at ff it rises to 2.4 ps and decays to 0.3 ps.
At ss the cycle after an injection is 7 to 11 ps longer than N free periods imply, against 0.6 to 2 ps
at tt and ff, and that stretch sets the jitter and the spur there (design notes). The change of N T_nat
after the step at ss peaks at 0.92 ps and still stands at 0.50 ps sixteen cycles on, so the correction
test, which asks for less than 0.6 of the peak over the last four cycles, fails there.

Bench run times
---------------

Wall times of one run on one core of a shared 8-core machine, most of them with six to ten runs
sharing it.

.. list-table::
   :header-rows: 1

   * - Bench
     - One corner
   * - ring (about 110 short ring runs)
     - 15 to 18 min at tt and ss, about 30 min at ff with its 1.75 ps step
   * - select generator (six cases, about 170 ns of ring, divider, select generator and PFD)
     - 30 min at tt and at ss
   * - trim detector (14 bisection runs at 1.25 ps)
     - 10 to 15 min (signoff sim bbpd on commit 3e7cc77 at tt and ss, at a load of 8 to 15)
   * - loop: ring search and two probes; trim search beside the fit, detector seeds and model; two
       closed-loop trim runs in parallel
     - 4, 3 and 7 min
   * - loop: settling run and two transistor runs, in parallel
     - 32 min; the whole bench used about 110 min of CPU
   * - loop, whole
     - 46.5 min at tt with other runs sharing the machine (signoff sim on the sources of commit 181399b)

Time steps
----------

Every block bench integrates with the trapezoidal rule under a fixed maximum step, set for each bench
at every corner as the step at which its figures stop moving. Halving the step must change a figure
that has a row by less than a tenth of its margin to the limit, and a count or a bit not at all. Any
other figure must move by less than 1 % of its value. The PFD bench's error-bit levels and glitch
maxima are residues of a few microvolts at a rail, so they are judged by the bits that they give
against vdd/2. The CPU and seconds figures that some benches print are not judged. Each bench was run
as it stood and with every maximum step halved, together with the print step where that bounds the
step. Where a figure moved more, the smaller step was kept and, for the short benches, halved once more
to show that it had stopped.

The figures are from the schematic, by ``signoff sim BENCH --corner C`` on the sources of commit
fc3025a with only the step changed. The CPU time is that of the whole run (ngspice and scripts) on one
core of a shared machine. Apart from the trim detector, whose runs follow the tables below, no bench
stopped or missed a row at any step.

.. list-table:: Maximum step of each bench
   :header-rows: 1

   * - Bench
     - Before
     - Used
     - Reason
   * - div
     - 1, 3, 1.25 and 1.25 ps in the 8, 1.5, 4.0 and 3.0 GHz cases
     - unchanged
     - Every count is the same at half the step, and the tc delay and power move by 0.15 % or less.
   * - refbuf
     - 1 ps
     - 0.25 ps (print step 0.125 ps)
     - The complement skew moved by 16 % at ff from 1 to 0.5 ps and by 1.9 % from 0.5 to 0.25 ps. From
       0.25 to 0.125 ps it moved by 0.6 % or less.
   * - spine
     - 0.5 ps (the print step)
     - 0.25 ps
     - The duty error moved by 2.6 % at ss from 0.5 to 0.25 ps, and by 0.7 % from 0.25 to 0.125 ps.
   * - pfd
     - 2 ps
     - 0.5 ps (print step 0.25 ps)
     - The up edge moved by 5.9 % at ff from 2 to 1 ps and by 1.7 % from 1 to 0.5 ps. It was run at 0.5 ps
       only at ff, and not at 0.25 ps.
   * - dcc
     - 2.5 ps
     - 1.25 ps
     - The duty errors of single cases moved by up to 11 % at ff, 2.9 % at tt and 2.8 % at ss, while the
       rows' figures stayed within a tenth of their margins. The bench was not run at 0.625 ps.
   * - model
     - ISF 1.5 ps, PFD 2 ps, pump 50 ps
     - ISF 0.75 ps, PFD 1 ps, pump 25 ps
     - The ring's period jitter moved by 3.2 % at tt, 5.8 % at ss and 4.7 % at ff, and its flicker
       corner by 17 %, 4.0 % and 8.6 %, through the impulse sensitivity. The bandwidth, peaking, relock
       and the rows' RJ stayed within a tenth of their margins. The bench was not run at a quarter of
       its steps.
   * - bbpd
     - 2.5 ps, ten bisection runs
     - 1.25 ps, 14 bisection runs
     - At ff the power moved by 3.3 % and the skews of nat against p0 by up to 0.06 ps from 2.5 to
       1.25 ps, and by 0.9 % and 0.007 ps or less from 1.25 to 0.625 ps (14 bisection runs). The flip
       of inj_early moved by 0.008 and 0.002 ps.
   * - loop, trim detector seeds
     - 4 ps
     - 2 ps
     - Every 4 ps run at ff stopped and was rerun at 2 ps. At tt the seeds' flips moved by 0.04 to
       0.14 ps from 4 to 2 ps. From 2 to 1 ps they moved by 0.033 ps or less at tt and 0.027 ps or
       less at ff, and the nominal flip by 0.039 and 0.015 ps.
   * - loop, transistor and settling decks
     - 2.5 ps at tt and ss, 1.25 ps at ff
     - unchanged
     - From 2.5 to 1.25 ps the lock offset moved from 1.40 to 0.37 ps at tt and from 2.45 to 1.52 ps at
       ss, more than a tenth of its margin, with the trim code run moving by one and three codes
       (tables below). At ff, where 2.5 ps stops, the bench at 0.625 ps ran out of its minutes. The
       bench was not run at 0.625 ps at tt or ss.

The divider's high counts read 1 in every case at both steps. The dcc bench's overshoot (0.03 to 1.1 %
of its input step) moved by 8 to 42 % between the two steps, so it may still move at 1.25 ps. The
model bench's lock point (band, vctrl and Kvco/f) comes from the ring bench's own search at its own
step and is the same at both steps, as are the pump currents, filter values, dead zone, vctrl noise
and filter jitter.

The loop bench at tt was run as it stands and with its transistor step halved (signoff sim loop at tt on
commit 30cba76, the second with only the step changed). The ring's period at half the step moves the
probes' natural offsets by about 6 ps over a reference cycle, so the behavioural runs choose trim code 61
in place of 62, and every figure that depends on the code moves with it. Every row is met at both
steps.

.. list-table:: Loop bench at two transistor steps at tt (schematic)
   :header-rows: 1

   * - Figure
     - 2.5 ps
     - 1.25 ps
   * - probe offsets at vstart and vlock (ps)
     - 16.61, -3.46
     - 10.53, -9.85
   * - trim code run, search end
     - 62, 61
     - 61, 61
   * - lock offset, settling run (ps)
     - 1.404
     - 0.368
   * - transistor run's settled level against the detector's balance (ps)
     - 0.010, -0.128
     - -0.646, -0.128
   * - count errors
     - 0
     - 0
   * - correction peak against expected (ps)
     - 1.274, 1.753
     - 1.282, 1.753
   * - DJ without and with the worst seed (ps)
     - 1.70, 3.165
     - 1.512, 2.721
   * - spur without and with the worst seed (dBc)
     - -54.61, -42.25
     - -54.86, -42.90
   * - power (mW)
     - 1.033
     - 1.032
   * - model comparison (%)
     - 14.8
     - 18.37
   * - bench time (minutes)
     - 19.2
     - 29.7

The bench times are wall times on a shared machine at a load of 3 to 6, the first within `make` on a
fresh clone.

At ss the bench was run on the merged design with its transistor step at 2.5 ps and at 1.25 ps (signoff
sim loop at ss on branch trim-rerun, whose transistor pair is main's, and on commit 117023c with only the
step changed, each 54 to 57 minutes at a load of 7 to 11). As at tt, the probes' offsets move by about
6 ps, the trim code run by three codes and the lock offset by 0.9 ps. The rows missed at ss are missed at
both steps, and those met are met at both.

.. list-table:: Loop bench at two transistor steps at ss (schematic)
   :header-rows: 1

   * - Figure
     - 2.5 ps
     - 1.25 ps
   * - probe offsets at vstart and vlock (ps)
     - 24.79, 9.38
     - 22.28, 3.53
   * - trim code run, search end
     - 35, 40
     - 32, 36
   * - lock offset, settling run (ps)
     - 2.45
     - 1.515
   * - transistor run's settled level against the detector's balance (ps)
     - -4.139, -0.341
     - -3.837, -0.341
   * - count errors
     - 0
     - 0
   * - correction peak against expected (ps)
     - 0.919, 1.445
     - 0.910, 1.445
   * - DJ without and with the worst seed at the code run (ps)
     - 9.40, 9.65
     - 9.99, 10.35
   * - spur without and with the worst seed at the code run (dBc)
     - -28.89, -27.53
     - -28.52, -27.21
   * - power (mW)
     - 0.787
     - 0.786
   * - model comparison (%)
     - 29.8
     - 27.13

At ff the bench with its step halved to 0.625 ps ran out of its 90 minutes: the stepped run took 55
minutes and the run without the step waited 15 minutes for the settling run (signoff sim loop at ff on
commit 117023c with only the step changed, at a load of 5 to 11). That run was then finished with
ngspice on the deck that the bench wrote (55 minutes), and the bench's own analysis read the two runs
and the settling run. The detector's worst seed is taken from the run at 1.25 ps, since the seeds' deck
has its own step, and the model comparison was not made. At 0.625 ps the probes chose code 46, where the
transistor loop settles 2.3 ps late, against 0.16 ps early at code 43 at 1.25 ps, and the jitter and
spur follow that offset. Every row keeps its verdict. The 1.25 ps column is the loop bench at ff in
the sign-off run of commit 260bb62, which gave the same figures as signoff sim loop at ff on branch
trim-rerun.

.. list-table:: Loop bench at two transistor steps at ff (schematic)
   :header-rows: 1

   * - Figure
     - 1.25 ps
     - 0.625 ps
   * - trim code run
     - 43
     - 46
   * - lock offset, settling run (ps)
     - 0.783
     - 0.417
   * - transistor run's settled level against the detector's balance (ps)
     - -0.159, -0.204
     - +2.258, -0.204
   * - count errors
     - 0
     - 0
   * - correction peak against expected (ps)
     - 1.514, 1.903
     - 1.463, 1.910
   * - DJ without and with the worst seed (ps)
     - 0.758, 2.154
     - 1.754, 3.238
   * - spur without and with the worst seed (dBc)
     - -56.75, -42.55
     - -42.05, -37.14
   * - power (mW)
     - 1.474
     - 1.477

.. list-table:: Divider (signoff sim div)
   :header-rows: 1

   * - Corner
     - Step
     - count, 8 GHz
     - count, 1.5 GHz
     - count, 4 GHz
     - count, 3 GHz
     - first tc, n16 high
     - first tc, n16 low
     - tc delay, 4 GHz (ps)
     - tc delay, 3 GHz (ps)
     - power, 4 GHz (uW)
     - CPU (s)
   * - tt
     - as is
     - 16
     - 16
     - 16
     - 12
     - 14
     - 10
     - 50.694
     - 50.738
     - 10.686
     - 51
   * - tt
     - halved
     - 16
     - 16
     - 16
     - 12
     - 14
     - 10
     - 50.620
     - 50.667
     - 10.681
     - 79
   * - ss
     - as is
     - 16
     - 16
     - 16
     - 12
     - 14
     - 10
     - 68.852
     - 68.935
     - 9.401
     - 51
   * - ss
     - halved
     - 16
     - 16
     - 16
     - 12
     - 14
     - 10
     - 68.818
     - 68.898
     - 9.397
     - 98
   * - ff
     - as is
     - 16
     - 16
     - 16
     - 12
     - 14
     - 10
     - 38.822
     - 38.848
     - 12.667
     - 57
   * - ff
     - halved
     - 16
     - 16
     - 16
     - 12
     - 14
     - 10
     - 38.787
     - 38.811
     - 12.655
     - 99

.. list-table:: Reference buffer (signoff sim refbuf)
   :header-rows: 1

   * - Corner
     - Step
     - refp rise (ps)
     - refp fall (ps)
     - refn rise (ps)
     - refn fall (ps)
     - skew (ps)
     - slowest edge (ps)
     - power (uW)
     - CPU (s)
   * - tt
     - 1 ps
     - 7.955
     - 8.311
     - 7.171
     - 7.429
     - 0.666
     - 8.311
     - 4.775
     - 13
   * - tt
     - 0.5 ps
     - 7.911
     - 8.263
     - 7.154
     - 7.371
     - 0.618
     - 8.263
     - 4.772
     - 20
   * - tt
     - 0.25 ps
     - 7.897
     - 8.255
     - 7.143
     - 7.365
     - 0.610
     - 8.255
     - 4.770
     - 32
   * - tt
     - 0.125 ps
     - 7.895
     - 8.247
     - 7.139
     - 7.363
     - 0.608
     - 8.247
     - 4.770
     - 80
   * - ss
     - 1 ps
     - 11.115
     - 10.936
     - 10.007
     - 9.754
     - 0.785
     - 11.115
     - 4.285
     - 12
   * - ss
     - 0.5 ps
     - 11.077
     - 10.893
     - 9.992
     - 9.728
     - 0.791
     - 11.077
     - 4.284
     - 20
   * - ss
     - 0.25 ps
     - 11.067
     - 10.882
     - 9.981
     - 9.722
     - 0.785
     - 11.067
     - 4.283
     - 32
   * - ss
     - 0.125 ps
     - 11.064
     - 10.870
     - 9.977
     - 9.718
     - 0.784
     - 11.064
     - 4.283
     - 75
   * - ff
     - 1 ps
     - 6.132
     - 6.724
     - 5.572
     - 6.054
     - 0.507
     - 6.724
     - 5.961
     - 12
   * - ff
     - 0.5 ps
     - 6.107
     - 6.694
     - 5.529
     - 5.949
     - 0.428
     - 6.694
     - 5.953
     - 19
   * - ff
     - 0.25 ps
     - 6.094
     - 6.681
     - 5.517
     - 5.949
     - 0.420
     - 6.681
     - 5.952
     - 40
   * - ff
     - 0.125 ps
     - 6.088
     - 6.676
     - 5.513
     - 5.944
     - 0.418
     - 6.676
     - 5.949
     - 81

.. list-table:: Spine (signoff sim spine)
   :header-rows: 1

   * - Corner
     - Step
     - rise (ps)
     - fall (ps)
     - duty error (%)
     - power (uW)
     - CPU (s)
   * - tt
     - 0.5 ps
     - 13.509
     - 13.768
     - 0.1444
     - 259.80
     - 4
   * - tt
     - 0.25 ps
     - 13.506
     - 13.766
     - 0.1442
     - 259.79
     - 6
   * - tt
     - 0.125 ps
     - 13.505
     - 13.765
     - 0.1440
     - 259.78
     - 7
   * - ss
     - 0.5 ps
     - 20.402
     - 19.308
     - -0.0517
     - 230.96
     - 4
   * - ss
     - 0.25 ps
     - 20.400
     - 19.307
     - -0.0531
     - 230.95
     - 6
   * - ss
     - 0.125 ps
     - 20.400
     - 19.307
     - -0.0534
     - 230.94
     - 7
   * - ff
     - 0.5 ps
     - 9.293
     - 10.038
     - 0.1980
     - 295.29
     - 4
   * - ff
     - 0.25 ps
     - 9.290
     - 10.033
     - 0.1975
     - 295.26
     - 6
   * - ff
     - 0.125 ps
     - 9.289
     - 10.032
     - 0.1974
     - 295.25
     - 8

.. list-table:: PFD (signoff sim pfd)
   :header-rows: 1

   * - Corner
     - Step
     - wrong error bits
     - pfd_rst glitches
     - reset (ps)
     - reset delay (ps)
     - clock to up (ps)
     - least pulse (ps)
     - up/upb skew (ps)
     - up edge (ps)
     - power (uW)
     - CPU (s)
   * - tt
     - 2 ps
     - 0
     - 0
     - 65.81
     - 24.12
     - 17.32
     - 46.29
     - 5.29
     - 6.24
     - 2.009
     - 109
   * - tt
     - 1 ps
     - 0
     - 0
     - 65.61
     - 23.98
     - 17.31
     - 46.06
     - 5.22
     - 6.15
     - 2.005
     - 150
   * - ss
     - 2 ps
     - 0
     - 0
     - 89.60
     - 32.78
     - 22.85
     - 63.77
     - 7.22
     - 9.16
     - 1.976
     - 93
   * - ss
     - 1 ps
     - 0
     - 0
     - 89.45
     - 32.70
     - 22.85
     - 63.63
     - 7.20
     - 9.04
     - 1.973
     - 163
   * - ff
     - 2 ps
     - 0
     - 0
     - 50.05
     - 18.26
     - 13.65
     - 34.89
     - 4.02
     - 4.86
     - 2.340
     - 85
   * - ff
     - 1 ps
     - 0
     - 0
     - 49.70
     - 18.08
     - 13.58
     - 34.55
     - 3.95
     - 4.57
     - 2.333
     - 148
   * - ff
     - 0.5 ps
     - 0
     - 0
     - 49.62
     - 18.02
     - 13.58
     - 34.46
     - 3.94
     - 4.49
     - 2.332
     - 410

.. list-table:: Duty-cycle corrector (signoff sim dcc)
   :header-rows: 1

   * - Corner
     - Step
     - worst duty error (%)
     - 4 GHz, 40 % in (%)
     - 3 GHz, 40 % in (%)
     - 3 GHz, 60 % in (%)
     - 4 GHz, 60 % in (%)
     - settling (%)
     - bandwidth (MHz)
     - overshoot (%)
     - runts
     - pulses while off
     - re-enable error (%)
     - DCC power (uW)
     - spine power (uW)
     - CPU (s)
   * - tt
     - 2.5 ps
     - 0.9397
     - 0.9397
     - 0.7927
     - 0.7358
     - 0.6789
     - 0.04761
     - 232.6
     - 0.1848
     - 0
     - 0
     - 0.7083
     - 37.61
     - 259.6
     - 338
   * - tt
     - 1.25 ps
     - 0.9122
     - 0.9122
     - 0.7976
     - 0.7553
     - 0.6769
     - 0.0422
     - 240.9
     - 0.1542
     - 0
     - 0
     - 0.7109
     - 37.55
     - 260.6
     - 559
   * - ss
     - 2.5 ps
     - 1.154
     - 1.154
     - 0.9652
     - 0.7281
     - 0.6267
     - 0.0874
     - 101.8
     - 0.02811
     - 0
     - 0
     - 0.8795
     - 30.96
     - 231.5
     - 346
   * - ss
     - 1.25 ps
     - 1.163
     - 1.163
     - 0.9609
     - 0.7391
     - 0.6445
     - 0.08822
     - 101
     - 0.02594
     - 0
     - 0
     - 0.8757
     - 30.93
     - 232.1
     - 754
   * - ff
     - 2.5 ps
     - 0.8861
     - 0.7843
     - 0.8671
     - 0.8861
     - 0.7752
     - 0.004983
     - 421.4
     - 0.7949
     - 0
     - 0
     - 0.7787
     - 48.36
     - 294.2
     - 319
   * - ff
     - 1.25 ps
     - 0.8843
     - 0.8724
     - 0.8007
     - 0.8843
     - 0.8396
     - 0.004837
     - 423.5
     - 1.126
     - 0
     - 0
     - 0.7144
     - 48.25
     - 295.8
     - 622

.. list-table:: Model bench (signoff sim model, model from schematic blocks; ISF, PFD and pump steps 1.5, 2 and 50 ps as is)
   :header-rows: 1

   * - Corner
     - Step
     - period (ps)
     - injection delay (ps)
     - Icp up (uA)
     - dead zone (ps)
     - PFD reset (ps)
     - white PN at 1 MHz (dBc/Hz)
     - period jitter (fs)
     - flicker corner (kHz)
     - RJ (ps)
     - RJ, ring white (ps)
     - RJ, ring flicker (ps)
     - bandwidth (MHz)
     - peaking (dB)
     - relock (us)
     - CPU (s)
   * - tt
     - as is
     - 249.3
     - 36.87
     - 20.3
     - 0
     - 47.74
     - -88.8
     - 142.9
     - 286.6
     - 0.3096
     - 0.2717
     - 0.002335
     - 3.282
     - 0
     - 0.288
     - 233
   * - tt
     - halved
     - 249.2
     - 36.87
     - 20.3
     - 0
     - 47.53
     - -88.52
     - 147.5
     - 237.6
     - 0.3174
     - 0.2805
     - 0.002001
     - 3.282
     - 0
     - 0.288
     - 296
   * - ss
     - as is
     - 249.5
     - 42.02
     - 21.87
     - 0
     - 65.6
     - -85.85
     - 200.9
     - 150.3
     - 0.4034
     - 0.3798
     - 0.002051
     - 2.302
     - 0
     - 0.288
     - 196
   * - ss
     - halved
     - 249.4
     - 42.03
     - 21.87
     - 0
     - 65.46
     - -85.35
     - 212.6
     - 144.3
     - 0.4246
     - 0.402
     - 0.002083
     - 2.302
     - 0
     - 0.288
     - 272
   * - ff
     - as is
     - 249.9
     - 34.32
     - 20.89
     - 0
     - 36.07
     - -91.37
     - 106.7
     - 445.5
     - 0.2443
     - 0.2041
     - 0.00234
     - 4.375
     - 0
     - 0.288
     - 293
   * - ff
     - halved
     - 249.8
     - 34.34
     - 20.89
     - 0
     - 35.78
     - -90.96
     - 111.7
     - 407.3
     - 0.2524
     - 0.2137
     - 0.002241
     - 4.375
     - 0
     - 0.288
     - 429

The trim detector bench and the loop bench's detector seeds were run later, on the sources of commit
7d16ab5 with only the step and the number of bisection runs changed, from copies of the deck and the
scripts outside the repository. The bench's remainder is the middle of the bracket that its bisection
leaves around the flip of inj_early. With ten bisection runs that bracket is about 0.06 ps wide, so
the printed remainder moved by up to a bracket between two steps while the flip did not. At ff it read
0.161, 0.211 and 0.166 ps at 2.5, 1.25 and 0.625 ps, where 14 runs, with a 0.004 ps bracket, put the
flip at 0.180, 0.188 and 0.186 ps. The skews of nat against p0 (bbpd_offset_ps, nat_injected_ps and
nat_free_ps) have no row and are sub-picosecond residues, so they are judged against 0.05 ps, the
change that would matter on a remainder, in place of 1 % of their value. At tt and ss every figure
moved by less than that from 2.5 to 1.25 ps, and the bench keeps one step for every corner. The tt
and ss rows at 1.25 ps with 14 runs are ``signoff sim bbpd`` on commit 3e7cc77. The wall times are
those of one run on the shared machine at a load of 8 to 15. The signed remainder is negative in every
run. In these runs bbpd_resolve_ok read 0 at ff at every step, for a reason that the step does not
touch: the bench's first guess of the lead (design notes). With the guess at 45 ps the bench reads 1 at
every corner (table above).

.. list-table:: Trim detector bench (signoff sim bbpd, schematic)
   :header-rows: 1

   * - Corner
     - Step
     - Bisection runs
     - bbpd_remainder_ps
     - bbpd_resolution_ps
     - bbpd_offset_ps
     - nat_injected_ps
     - nat_free_ps
     - bbpd_settle_ps
     - bbpd_power_uw
     - bbpd_resolve_ok
     - Wall (min)
   * - tt
     - 2.5 ps
     - 10
     - 0.2510
     - 0.060
     - -0.1715
     - 0.0795
     - 0.154
     - 166.13
     - 0.8580
     - 1
     - 5.6
   * - tt
     - 1.25 ps
     - 10
     - 0.2035
     - 0.059
     - -0.1385
     - 0.0650
     - 0.129
     - 165.87
     - 0.8574
     - 1
     - 9.4
   * - tt
     - 2.5 ps
     - 14
     - 0.2230
     - 0.004
     - -0.1440
     - 0.0790
     - 0.154
     - 166.13
     - 0.8580
     - 1
     - 8.6
   * - tt
     - 1.25 ps
     - 14
     - 0.2240
     - 0.004
     - -0.1620
     - 0.0620
     - 0.129
     - 165.87
     - 0.8574
     - 1
     - 14.7
   * - ss
     - 2.5 ps
     - 10
     - 0.3945
     - 0.061
     - -0.2085
     - 0.1860
     - 0.225
     - 200.08
     - 0.8069
     - 1
     - 5.1
   * - ss
     - 1.25 ps
     - 10
     - 0.3905
     - 0.061
     - -0.2325
     - 0.1580
     - 0.210
     - 199.93
     - 0.8060
     - 1
     - 6.7
   * - ss
     - 2.5 ps
     - 14
     - 0.3740
     - 0.004
     - -0.1880
     - 0.1860
     - 0.225
     - 200.08
     - 0.8069
     - 1
     - 7.2
   * - ss
     - 1.25 ps
     - 14
     - 0.3730
     - 0.004
     - -0.2125
     - 0.1605
     - 0.210
     - 199.93
     - 0.8060
     - 1
     - 10.2
   * - ff
     - 2.5 ps
     - 10
     - 0.1605
     - 0.057
     - -0.0515
     - 0.1090
     - 0.136
     - 145.14
     - 1.3808
     - 0
     - 5.9
   * - ff
     - 1.25 ps
     - 10
     - 0.2105
     - 0.057
     - -0.1515
     - 0.0590
     - 0.100
     - 144.88
     - 1.3355
     - 0
     - 8.2
   * - ff
     - 0.625 ps
     - 10
     - 0.1660
     - 0.058
     - -0.1145
     - 0.0515
     - 0.099
     - 144.88
     - 1.3233
     - 0
     - 13.8
   * - ff
     - 2.5 ps
     - 14
     - 0.1800
     - 0.004
     - -0.0710
     - 0.1090
     - 0.136
     - 145.14
     - 1.3808
     - 0
     - 7.5
   * - ff
     - 1.25 ps
     - 14
     - 0.1880
     - 0.004
     - -0.1295
     - 0.0585
     - 0.100
     - 144.88
     - 1.3355
     - 0
     - 10.5
   * - ff
     - 0.625 ps
     - 14
     - 0.1860
     - 0.004
     - -0.1345
     - 0.0515
     - 0.099
     - 144.88
     - 1.3233
     - 0
     - 24.6

The seeds were run as the loop bench runs them, at the band and vctrl that it takes at the corner from
its ring search and probes (band 40 and 0.3348 V at tt, band 114 and 0.3603 V at ff), with the step set
from outside. Their search leaves a bracket of up to 0.38 ps around each flip, wider than the change to
be seen, so they were also run with three fine sweeps in place of one (finer in the table). At 4 ps the
measured offset of the injected edge jumps by up to 0.2 ps between neighbouring targets, so the finer
search still left 0.21 ps there. From 4 to 2 ps at tt the nominal devices and every seed moved the same
way, by -0.04 to -0.14 ps, while the sigma moved by 0.002 ps. From 2 to 1 ps no seed moved by more than
0.033 ps at tt and 0.027 ps at ff, and the nominal devices by 0.039 and 0.015 ps. The seeds now run at
2 ps. At tt the normal search at both steps took 907 s of CPU, and a 2 ps run has about 1.6 times the
time points of a 4 ps run.

.. list-table:: Trim detector seeds of the loop bench, remainders in ps (bbpd.remainders on the sources of commit 7d16ab5, schematic)
   :header-rows: 1

   * - Seed
     - tt, 4 ps
     - tt, 2 ps
     - ff, 4 ps (every run at 2 ps)
     - tt, 4 ps, finer
     - tt, 2 ps, finer
     - tt, 1 ps, finer
     - ff, 2 ps, finer
     - ff, 1 ps, finer
   * - 01
     - -0.518
     - -0.793
     - -0.742
     - -0.658
     - -0.699
     - -0.698
     - -0.717
     - -0.718
   * - 02
     - 0.736
     - 0.608
     - 0.579
     - 0.763
     - 0.681
     - 0.666
     - 0.644
     - 0.651
   * - 03
     - -0.352
     - -0.386
     - -0.505
     - -0.332
     - -0.469
     - -0.469
     - -0.447
     - -0.435
   * - 04
     - -0.377
     - -0.415
     - -0.299
     - -0.257
     - -0.325
     - -0.335
     - -0.396
     - -0.380
   * - 05
     - 0.631
     - 0.724
     - 0.646
     - 0.670
     - 0.621
     - 0.593
     - 0.577
     - 0.562
   * - 06
     - -1.028
     - -1.074
     - -1.043
     - -0.939
     - -1.028
     - -1.038
     - -0.940
     - -0.939
   * - 07
     - -1.193
     - -1.281
     - -1.330
     - -1.239
     - -1.312
     - -1.345
     - -1.350
     - -1.337
   * - 08
     - 0.868
     - 0.728
     - 0.717
     - 0.822
     - 0.729
     - 0.704
     - 0.694
     - 0.677
   * - 09
     - -1.533
     - -1.568
     - -1.495
     - -1.515
     - -1.598
     - -1.603
     - -1.532
     - -1.559
   * - 10
     - -0.463
     - -0.506
     - -0.730
     - -0.427
     - -0.564
     - -0.572
     - -0.637
     - -0.633
   * - nominal
     - -0.089
     - -0.128
     - -0.204
     - -0.083
     - -0.196
     - -0.235
     - -0.253
     - -0.238
   * - sigma
     - 0.832
     - 0.838
     - 0.818
     - 0.833
     - 0.835
     - 0.831
     - 0.808
     - 0.807
   * - worst
     - -1.533
     - -1.568
     - -1.495
     - -1.515
     - -1.598
     - -1.603
     - -1.532
     - -1.559
   * - widest bracket
     - 0.379
     - 0.317
     - 0.317
     - 0.209
     - 0.035
     - 0.015
     - 0.037
     - 0.019
