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

Four pseudo-differential stages of tristate inverters with 6-fin keepers, a vctrl footer of 24 fins
in parallel with 15 fins at vdd, and seven binary capacitor bands switched by 1 to 64-fin devices.
Stage 1 is the injection mux, and nat is a full copy of the mux core with sel tied low. The largest
step comes from a fit of the period over code 0, each single bit and all ones, checked against the
codes that the bench simulates around each target.

.. list-table:: Ring bench (signoff sim ring, schematic)
   :header-rows: 1

   * - Corner, temperature
     - cover 3.0 / 4.0 GHz (%)
     - band 3.0 / 4.0 GHz
     - Kvco/f 3.0 / 4.0 GHz (/V)
     - largest step (%)
   * - tt, -40 C
     - 4.59 / 4.25
     - 80 / 40
     - 0.68 / 0.61
     - 1.36
   * - tt, 25 C
     - 4.68 / 4.11
     - 69 / 32
     - 0.58 / 0.55
     - 1.295
   * - tt, 125 C
     - 4.33 / 4.04
     - 59 / 24
     - 0.45 / 0.41
     - 1.26
   * - ss, -40 C
     - 4.11 / 3.45
     - 33 / 10
     - 0.63 / 0.64
     - 1.68
   * - ss, 125 C
     - 4.12 / 2.95
     - 22 / 1
     - 0.50 / 0.43
     - 1.65
   * - ff, 125 C
     - 4.43 / 4.15
     - 127 / 68
     - 0.41 / 0.36
     - 1.03
   * - ff, -40 C
     - bench exits: range 3.52 to 7.69 GHz
     -
     -
     - 1.75

.. figure:: tuning_tt.png

   Ring frequency against vctrl for the bands that the ring bench simulated at tt and 25 C
   (``signoff sim`` of the ring bench, schematic).

At tt and 25 C the range at vctrl = vdd/2 is 2.18 to 5.69 GHz, the fine range of the 4.0 GHz band
covers 10.6 band steps, and the ring with its nat replica draws 0.59 mW at 4.0 GHz. The band
capacitors follow cscale and dominate the load at high codes, so the bottom of the range moves by 0.62
to 1.62 times over the corners; 3.0 GHz is out of reach at ff and -40 C.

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
     - bench stops on a too small time step
   * - window close after the rising p2 (ps)
     - 11.9
     - 18.6
     -
   * - ring cycles between fbg edges off N, wrong error bits, runt ring pulses (all six cases)
     - 0, 0, 0
     - 0, 0, 0
     -
   * - detector remainder, nominal devices (ps)
     - 0.44 to 1.00 over the three corners
     - 0.9965
     - 0.444
   * - detector remainder over ten seeds, sigma (ps)
     - 1.04
     - 1.56
     - 0.68

The window and fbg figures come from ``signoff sim selgen`` at tt and ss on commit 46ab3e3 (30 minutes
each); at ff and -40 C its BAND case stops with "timestep too small" with either integration method. The
ss and ff remainders from the sign-off run of
commit c9d75d1 and from ``signoff sim bbpd --corner ff`` on the same commit; the seed sigmas from the
detector's branch merged as a217710. The sigma misses 0.7 ps at tt and ss because the mismatch of
the mux against its nat replica inside the ring cell dominates.

Pump, filter and bias (bc_cp, bc_lf, bc_bias)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The pump (40 devices) steers a 20 uA source and sink; the sink is set by a replica so that it equals
the source at any cp_out, and a follower holds the dump node at cp_out. The filter is C1 = 0.5 pF,
R2 = 40 kOhm and C2 = 0.1 pF, with preset transmission gates to vmid. The bias is a beta multiplier with
a resistor and a start-up branch; vmid is a 2 x 50 kOhm divider with 20 pF.

.. list-table:: Pump and bias (signoff sim cp on the branch merged as f4f6a1d, signoff sim bias in the sign-off run of commit 6888c89, schematic)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - worst up/down mismatch over 0.3 to 0.7 vdd (%)
     - 0.12
     - 0.61
     - 0.11
   * - bias start from a 1 us supply ramp (ns)
     - 778
     - 802
     - 810

Icp/C1 moves by -9 % at ss and +28 % at ff, because a resistor sets the bias current, and the ripple
pole is 75 MHz at ff, outside 30 to 60 MHz. Both are in the pending list.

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
again within 89 cycles, without a band search. The natural offset never exceeds 0.69 ps while lock is
asserted.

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

.. list-table:: Model bench (signoff sim model at each corner on commit 4a8a0d0, model)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - tracking bandwidth (MHz)
     - 3.47
     - 2.37
     - 4.62
   * - peaking (dB)
     - 0.05
     - 0
     - 0.09
   * - random jitter (ps rms)
     - 0.310
     - 0.404
     - 0.245
   * - relock from the worst start (us)
     - 0.492
     - not reached after the 3 % slow step
     - 0.440
   * - change of N T_nat in the first three cycles after a 20 ps reference step (ps)
     - 0.586, 1.210, 1.347
     - 0.318, 0.734, 0.899
     - 1.035, 1.808, 1.797

At ss the 4.0 GHz lock point lies in band 1. After the 3 % slow step the model's band 0 at vmid is
still 1.3 % slow, and that relock case does not end within its 2000 cycles, with or without the
pump's charge table.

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
of it, which the trim code takes up. The gain near balance is 2 to 5 % above Icp at tt, so the
bandwidth at tt is 3.47 MHz where Icp times the difference gave 3.28 MHz (commit 27fd000).

.. figure:: phase_noise_ss.png

   Phase noise at the output by source at ss (model bench, model).

At the crossings, in model bench runs made before the charge table, the bandwidth leaves 2 to 5 MHz
(1.98 MHz at ss, -40 C and 0.665 V; 5.64 MHz at ff, 125 C and 0.665 V; 6.22 MHz at ss with passives
0.8 times; 1.55 MHz at ff with passives 1.2 times), because the pump current does not track C1 yet.

Loop
----

The whole loop on transistors costs about 15 s of CPU per simulated ns at tt, so the single settling
run of 80 cycles would take about 80 minutes a corner, and the loop bench stands in with the
specification's two runs. It first takes the band and vctrl for 4.0 GHz from the ring bench, then
reads the free-running period of the whole loop between its launch and first injection. The loop's
loads slow the ring by about 3 % (2.9 % at tt), so the band and vctrl are taken for 4.0 GHz times
1.03, and the band is searched again only where the short run is off by more than 0.3 % or does not
inject. The trim code comes first from the delays of that run, and then from two 15-cycle runs of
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
than the free ones, so the offset there lies 3.0 ps (vstart) and 4.9 ps (lock vctrl) later than N free
periods imply, and the line through the two offsets gives the start. One steps the reference by 20 ps after nine cycles and the other does not. The
difference of their natural durations is the loop's own response to the step.

.. list-table:: Loop bench at tt, signoff sim on the sources of commit 181399b (schematic)
   :header-rows: 1

   * - Figure
     - Value
     - Run
   * - band, lock vctrl, Kvco/f; loaded ring against 4.0 GHz times 1.03 on the bench ring
     - 29, 0.349 V, 0.520 /V; 0.18 % fast
     - ring bench runs and whole-loop probe
   * - Kvco/f of the free-running loaded ring; offset after one injected cycle at vstart and at the
       lock vctrl
     - 0.543 /V; +15.77 ps and -3.17 ps
     - whole-loop probes
   * - injection delay, refp to p0
     - 31.2 ps
     - whole-loop probe
   * - behavioural fit: period, injection delay
     - +0.044 %, 0.00 ps
     - behavioural probes
   * - trim code from the delays; settled offset there; trim code after it
     - 46; -5.02 ps; 53
     - two closed-loop runs, behavioural ring
   * - lock: largest natural-to-injected offset over the last eight cycles
     - 0.55 ps
     - settling run, behavioural ring and divider
   * - count, ring cycles between injections
     - 16 in every cycle
     - transistor runs
   * - change of N T_nat after the step, peak and at 16 cycles
     - +0.99 ps and +0.43 ps, against 1.66 ps from the nominal gain
     - transistor runs, with and without the step
   * - DJ and spur over the last 16 cycles, without and with the detector's worst seed (1.64 ps)
     - 3.63 ps and -36.9 dBc; 3.91 ps and -33.8 dBc
     - transistor run without the step
   * - power at 4.0 GHz, whole loop with DCC and spine
     - 0.98 mW
     - transistor run without the step
   * - model against the transistor runs, worst difference of the change over the peak
     - 32.62 %
     - transistor runs and model
   * - trim detector remainder over ten seeds, sigma and worst
     - 1.01 ps, 1.64 ps
     - trim detector seeds at tt

.. figure:: lock_tt.png

   Natural-to-injected offset of each reference cycle in the settling run and in the stepped transistor
   run, and vctrl in the settling run (loop bench at tt, signoff sim on the sources of commit 181399b,
   schematic).

The settling run ends at 0.53 ps. The transistor runs start 0.26 ps from the injected edge, where fbg
leads ref_pdd by 6.3 ps. The pump pulls vctrl down by 1.4 mV over five cycles, the offset moves out to
2.3 ps, and it falls back to 0.9 ps by the last cycle, still falling. The start lies within 1 ps of
the settling run's end, but the transistor loop answers it with this excursion, which sets DJ at tt
more than the detector's seed does. At
ss the loaded ring needs 4.145 GHz of the bench ring, which no band reaches, and at ff the transistor
runs stop on a too small time step. The model's response to the step rises faster in the first cycle
than the transistor runs (0.55 against 0.22 ps) and decays faster, so the model comparison misses.

Bench run times
---------------

Wall times of one run on one core of a shared 8-core machine, most of them with six to ten runs
sharing it.

.. list-table::
   :header-rows: 1

   * - Bench
     - One corner
   * - ring (about 65 short ring runs)
     - about 4 min
   * - select generator (six cases, about 170 ns of ring, divider, select generator and PFD)
     - 30 min at tt and at ss
   * - trim detector (ten bisection runs)
     - 5 min at ff
   * - loop: ring search and two probes; trim search beside the fit, detector seeds and model; two
       closed-loop trim runs in parallel
     - 4, 3 and 7 min
   * - loop: settling run and two transistor runs, in parallel
     - 32 min; the whole bench used about 110 min of CPU
   * - loop, whole
     - 46.5 min at tt with other runs sharing the machine (signoff sim on the sources of commit 181399b)
