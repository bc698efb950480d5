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

Reference path and PFD (bc_refbuf, bc_pfd)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The reference buffer (32 devices) squares ref_in and drives refp and refn to the mux and the select
generator, ref_pd to the trim line and ref_clk to the logic, each with the loop's own gate loads. The
PFD (80 devices) is two dynamic flops with keepers, cleared by a 24 ps reset delay or by pfd_rst. Its
error bits are sampled on the reference edge from pulse-width thresholds of about 14 to 25 ps over
the corners, so a fast and a slow ring read on opposite sides even though dn is cleared before a
sampling clock from the reset path could reach it.

.. list-table:: Block benches (signoff sim BENCH at each corner, schematic; refbuf and pfd on the branch merged as f4f6a1d)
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

Trim delay (bc_trim_dly)
~~~~~~~~~~~~~~~~~~~~~~~~

The trim line (97 devices) delays the rising reference edge into the PFD with a current ramp. While
ref_pd is low a 4-fin pull-down holds the ramp node at vss. A rising ref_pd opens a 24-fin PMOS switch,
and an 80-fin PMOS source charges the node at about twenty times ibias, the 10 uA that bc_bias sinks
from a 4-fin diode in the line. The node carries 9.4 fF and 63 equal units of a 1-fin switch and
0.2 fF, 2^k of them for bit k, so each code adds one unit at the same current. A 2-fin inverter senses
the ramp and a 10-fin inverter drives the PFD's clock inputs. The step is a unit's charge over the
mirrored current, so it follows C over ibias, and the switched-capacitor bias makes ibias follow
cscale and the reference frequency.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ref_pd
     - in
     - reference edge from bc_refbuf
   * - ibias
     - bias
     - the line's mirror diode, from which bc_bias sinks 10 uA
   * - trim[5:0]
     - in
     - trim code, binary
   * - ref_pdd
     - out
     - delayed reference edge to bc_pfd

Code 32 is placed where the tracking loop settles at tt. The loop on the capacitive line that this one
replaces settled at code 53 at tt, and that line gave 89.1 ps from ref_in to ref_pdd at code 53 in
the trim bench (1 ps step, main's bias). This line gives 89.0 ps at code 32 there.

The trim bench drives ref_in through 1 kOhm with 40 ps edges into bc_refbuf, and ref_pdd clocks bc_pfd
with fbg low. bc_bias, clocked by a 250 MHz reference of its own through a second bc_refbuf, feeds
ibias, and bc_cp loads icp. The trim edges come at 1 GHz so that all 66 codes fit into one run. The code counts up by one each cycle after 150 ns of settling, and codes 0 and 1 come again at the
end to show that an edge does not depend on the code before it. The step is the delay from code 0 to
63 over 63, and the range is the delay at codes 0 and 63 against code 32.

.. list-table:: Trim bench with the switched-capacitor bias (signoff sim trim at each corner, 2 ps step, schematic, on the sources of commit 1bc65a9)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - step, codes 0 to 63 over 63 (ps)
     - 0.684
     - 0.714
     - 0.683
   * - delay at codes 0 and 63 against code 32 (ps)
     - -20.3 / +22.8
     - -22.3 / +22.7
     - -19.7 / +23.4
   * - smallest and largest code step (ps)
     - 0.552 / 0.780
     - 0.633 / 0.820
     - 0.500 / 0.814
   * - ref_in to ref_pdd at code 32 (ps)
     - 89.0
     - 111.7
     - 74.1
   * - ref_pdd 20-80 % edge, slowest code (ps)
     - 5.92
     - 8.03
     - 4.95
   * - repeat of codes 0 and 1, largest change (ps)
     - 0.001
     - 0.005
     - 0.001
   * - ibias before the first code (uA), drift to the last (%)
     - 10.29, 0.13
     - 11.34, 0.27
     - 8.89, 0.10

Every trim row holds at the three corners. The largest single code step is 0.82 ps at ss and 0.81 ps
at ff, above the step row's 0.8 ps, which judges the mean step.

The maximum step is 2 ps. Halving it moves the step and the range by 0.03 ps or less, the smallest
code step by 0.008 ps and the delay at code 32 by 0.15 ps, while the 20-80 % edge, which spans about
three steps, reads up to 0.3 ps slow. ff at 1 ps was not run.
The comparison was run with bc_bias as it was before the switched-capacitor bias, whose ibias is set by
a resistor and moves by +10 % at ss and +2 % at ff. The same figures hold the trim rows with it.

.. list-table:: Trim bench at two steps with the constant-gm bias (signoff sim trim at each corner on the sources of commit a21ed99 at 2 ps, the same deck at 1 ps, schematic)
   :header-rows: 1

   * - Figure
     - tt 2 ps
     - tt 1 ps
     - ss 2 ps
     - ss 1 ps
     - ff 2 ps
     - ff 1 ps
   * - step, codes 0 to 63 over 63 (ps)
     - 0.691
     - 0.691
     - 0.720
     - 0.721
     - 0.604
     - not run
   * - delay at codes 0 and 63 against code 32 (ps)
     - -20.5 / +23.0
     - -20.5 / +23.0
     - -22.5 / +22.9
     - -22.5 / +22.9
     - -17.5 / +20.5
     - not run
   * - smallest and largest code step (ps)
     - 0.559 / 0.784
     - 0.567 / 0.771
     - 0.639 / 0.829
     - 0.646 / 0.816
     - 0.437 / 0.709
     - not run
   * - ref_in to ref_pdd at code 32 (ps)
     - 89.3
     - 89.2
     - 112.0
     - 111.9
     - 70.6
     - not run
   * - ref_pdd 20-80 % edge, slowest code (ps)
     - 5.96
     - 5.66
     - 8.02
     - 7.86
     - 4.71
     - not run
   * - repeat of codes 0 and 1, largest change (ps)
     - 0.001
     - 0.001
     - 0.013
     - 0.013
     - 0.000
     - not run
   * - ibias before the first code (uA), drift to the last (%)
     - 10.21, 0.12
     - 10.21, 0.12
     - 11.21, 0.25
     - 11.21, 0.25
     - 10.45, 0.05
     - not run

Neither bias has been run at the other temperature end of each corner (tt at -40 and 125 C, ss at
-40 C, ff at 125 C); this is in the pending list. One run of the trim bench takes about 15
minutes at 2 ps on a shared machine.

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
lock, and after three returns the sequencer stops in CAL_FAIL. The logic bench closes the loops around
the plant model in cocotb; all 18 cases pass and the reset test shows no unknown output. Yosys with
read_slang maps it to 1,057 cells.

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

.. list-table:: Logic through the flow (signoff sim flow on the sources of commit 82a1879, 13.5 min on one core)
   :header-rows: 1

   * - Figure
     - Slow
     - Fast
   * - worst setup slack (ps)
     - 739.8
     - 859.4
   * - worst hold slack (ps)
     - 56.0
     - 17.9
   * - routing and antenna violations
     - 0
     -
   * - standard cells, cell area, die
     - 1,798, 194 um2, 27.1 x 27.1 um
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

The register port is a combinational read of reg_addr, so the fabric is given 30 % of the cycle at
each end. The output budgets (settled 1 ns before the next reference edge, held 20 ps after it) are
assumed for the analog blocks that take the codes and controls, and are not yet checked against them.

Phase-domain model
~~~~~~~~~~~~~~~~~~

The model bench measures every block that the loop's response and noise depend on at the corner
(lock point and Kvco/f, the ring's impulse sensitivity and stage noise, pump currents, filter values
and noise, PFD dead zone and reset) and runs the sampled phase-domain model built from them.

.. list-table:: Model bench (signoff sim model at each corner, model, on the branch merged as 3079156)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - tracking bandwidth (MHz)
     - 3.30
     - 2.34
     - 4.38
   * - peaking (dB)
     - 0
     - 0
     - 0
   * - random jitter (ps rms)
     - 0.310
     - 0.404
     - 0.244
   * - relock from the preset band (us)
     - 0.288
     - 0.288
     - 0.288

.. figure:: phase_noise_ss.png

   Phase noise at the output by source at ss (model bench, model).

At the crossings the bandwidth leaves 2 to 5 MHz (1.98 MHz at ss, -40 C and 0.665 V; 5.64 MHz at ff,
125 C and 0.665 V; 6.22 MHz at ss with passives 0.8 times; 1.55 MHz at ff with passives 1.2 times),
because the pump current does not track C1 yet.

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
