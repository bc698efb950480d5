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
R2 = 40 kOhm and C2 = 0.1 pF, with preset transmission gates to vmid.

The bias (77 devices) sets its current with two 52 fF capacitors switched at the reference. Each is
emptied in one phase of ref_clk and shared with the node x in the other, so x loses 2 Cs f vx on
average. An amplifier holds x at vref = vdd/2 through the gate pg of the PMOS preg that feeds it, and
preg's current is copied into the n-channel outputs. Icp is therefore proportional to Cs f vdd and
follows cscale as C1 does, with the supply's 5 % on top. The amplifier's pair is degenerated by
1 MOhm, and its tails are fed from the output line, so that its loads sit at preg's current density
and its output settles where pg does. Two phases that never overlap come from ref_clk in own gates.
At power-up a 2 MOhm resistor lifts the start-up node stn, which presets pg from a resistor-fed
replica of preg until the output diode nd carries a quarter of the replica's current; the replica then
turns off. The bias needs ref_clk running; it was not simulated with the clock stopped. vmid is a
2 x 50 kOhm divider with 20 pF.

.. list-table:: Ports of bc_bias
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - vdd, vss
     - supply
     -
   * - ref_clk
     - in
     - 250 MHz reference clock from bc_refbuf, which switches the capacitors
   * - icp
     - out
     - sinks the pump's reference current, 20 uA at tt
   * - ibias
     - out
     - sinks 10 uA at tt for the trim line
   * - vmid
     - out
     - vdd/2 for the filter's preset

.. list-table:: Bias into the pump with up held on, after a 0.5 ns supply ramp (signoff sim bias on the sources of commit 50768f3, schematic)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - icp (uA)
     - 20.63
     - 22.76
     - 17.81
   * - icp / cscale (uA), against 20 within 20 %
     - 20.63
     - 18.97
     - 22.26
   * - pump up current (uA)
     - 20.41
     - 22.07
     - 17.87
   * - ibias (uA)
     - 10.34
     - 11.41
     - 8.92
   * - pump current ripple over a reference cycle, peak to peak (%)
     - 0.031
     - 0.015
     - 0.064
   * - start: icp first at 90 % (ns)
     - 31.6
     - 56.3
     - 16.1
   * - icp within 10 % for good (ns)
     - 31.6
     - 56.3
     - 32.2
   * - bias power from vdd (uW)
     - 27.9
     - 26.5
     - 29.1
   * - CPU of the run (s)
     - 87
     - 93
     - 93

.. list-table:: Bias bench at tt at two maximum steps (signoff sim bias at 5 ps, and the same deck at 2.5 ps in ngspice outside signoff, on the sources of commit 50768f3, schematic)
   :header-rows: 1

   * - Figure
     - 5 ps
     - 2.5 ps
   * - icp (uA)
     - 20.631
     - 20.633
   * - pump up current (uA)
     - 20.414
     - 20.416
   * - ibias (uA)
     - 10.338
     - 10.339
   * - ripple (%)
     - 0.0314
     - 0.0314
   * - start (ns)
     - 31.553
     - 31.554
   * - bias power (uW)
     - 27.880
     - 27.877
   * - CPU (s)
     - 87
     - 175

The figures stop moving at 5 ps, which the bench uses.

.. list-table:: Bias at the crossings (signoff sim bias --at, on the sources of commit c41405c, schematic)
   :header-rows: 1

   * - Figure
     - ss, -40 C
     - ff, 125 C, 0.665 V
     - ss, passives 0.8
     - ff, passives 1.2
   * - icp (uA)
     - 22.45
     - 16.04
     - 15.58
     - 26.25
   * - icp / cscale (uA)
     - 18.71
     - 20.05
     - 19.48
     - 21.88
   * - ripple (%)
     - 0.042
     - 0.034
     - 0.031
     - 0.028
   * - start (ns)
     - 50.6
     - 14.0
     - 17.9
     - 46.3
   * - icp within 10 % for good (ns)
     - 50.6
     - 38.9
     - 38.8
     - 46.3

Over the three corners and the four crossings, icp / cscale lies within -9.3 to +7.9 % of its tt value,
so Icp/C1 holds well inside 20 %. icp itself follows cscale by design, so with the passives against
the process it leaves the 16 to 24 uA of the bias_icp row (15.58 and 26.25 uA); that row holds at the
three corners of the sign-off run, and the row on icp / cscale holds everywhere.

A loop deck that starts from power-up under ``uic`` and wants the bias settled at once presets these
nodes of the bias instance (the bias bench prints them as preset_*_v); every other node of the bias
settles within a reference cycle.

.. list-table:: Settled bias nodes (signoff sim bias on the sources of commit 50768f3, schematic)
   :header-rows: 1

   * - Node
     - tt (V)
     - ss (V)
     - ff (V)
   * - pg
     - 0.3792
     - 0.3569
     - 0.4106
   * - o1
     - 0.3832
     - 0.3679
     - 0.4111
   * - x (mean)
     - 0.3524
     - 0.3316
     - 0.3695
   * - vref
     - 0.3500
     - 0.3325
     - 0.3675
   * - nd and ngo
     - 0.3018
     - 0.3011
     - 0.2966
   * - stn
     - 0
     - 0
     - 0
   * - stb
     - vdd
     - vdd
     - vdd
   * - rp
     - 0.682
     - 0.650
     - 0.664
   * - vmid
     - vdd/2
     - vdd/2
     - vdd/2

The pump bench runs in two decks. The held copies (up, down, off and both leakage states at vctrl
0.3, 0.5 and 0.7 vdd, each on its own bias and pump) measure averaged currents and run at a 10 ps
maximum step in ``benches/cp.sp``; the copy driven by 40 ps up and down pulses runs alone at 2 ps in
``benches/cp_pulse.sp``. Every held current is rounded to the 1 pA of the simulator's abstol. The
table compares the single deck that ran every copy at 2 ps with the two decks, both on the resistor
bias of commit e9ae5d2, at tt; the two decks' figures at the 10 ps step are the
single deck's at 2 ps to the rounding of the currents, so 10 ps is the step at which they stop moving.
The ss and ff columns of this comparison were not run.

.. list-table:: Pump bench at tt on the resistor bias (ngspice outside signoff: the single deck of commit e9ae5d2, and the two decks of commit 50768f3 set back to its 48 ns timing and the resistor bias's ports; schematic)
   :header-rows: 1

   * - Figure
     - one deck, 2 ps
     - two decks, held at 10 ps
   * - icp_up_ua
     - 20.258956
     - 20.258954
   * - icp_dn_ua
     - 20.250504
     - 20.250502
   * - cp_mismatch_pct
     - 0.118541
     - 0.118550
   * - cp_off_leak_na
     - 0.17633
     - 0.176
   * - cp_ripple_mv
     - 0.0040
     - 0.0039
   * - cp_drift_mv
     - -0.0040
     - -0.0039
   * - cp_power_uw
     - 32.990762
     - 32.990769
   * - bias_power_uw
     - 22.675632
     - 22.675632
   * - CPU (s)
     - 736
     - 123 held and 38 pulsed, 161 in all (22 %)

On the switched-capacitor bias the held deck runs 100 ns, since the bias settles in up to 56 ns at
ss, and the pulsed copy's preset is released at 80 ns. The 15 switched biases and the longer run cost
4.4 times the held copies on the resistor bias at tt. A single deck on the switched-capacitor bias at
2 ps was not run, so the CPU of the two decks is compared above on the resistor bias only.

.. list-table:: Pump bench on the switched-capacitor bias (signoff sim cp and cp_pulse on the sources of commit 50768f3, schematic)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - icp_up_ua, icp_dn_ua
     - 20.329, 20.322
     - 22.262, 22.230
     - 17.940, 17.930
   * - cp_mismatch_pct
     - 0.113
     - 0.611
     - 0.097
   * - cp_off_leak_na
     - 0.099
     - 0.726
     - 0.050
   * - cp_ripple_mv, cp_drift_mv
     - 0.0039, -0.0039
     - 0.003, -0.003
     - 0.0159, -0.0159
   * - cp_power_uw, bias_power_uw
     - 33.14, 31.88
     - 34.82, 31.53
     - 30.43, 32.19
   * - CPU of the held and the pulsed deck (s)
     - 545, 129
     - 508, 100
     - 448, 93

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
