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

PFD (bc_pfd) and trim delay (bc_trim_dly)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Two kit flip-flops (DFFASRHQNx1) with D tied high, each cleared by its own NOR of the delayed
both-high signal and pfd_rst, with four kit inverters in the reset path. err_up and err_dn are kit
flip-flops clocked by replicas of the reset path plus 20 ps. The trim line drives a node loaded by 63
equal units of a 1-fin switch and 0.5 fF, so each step adds one unit.

.. list-table:: PFD and trim benches (signoff sim pfd, signoff sim trim, schematic)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - wrong error bits, fbg leading and lagging by tau_win -+ 10 ps
     - 0
     - 0
     - 0
   * - reset time, ref_pdd to dn cleared (ps)
     - 168.4
     - 231.6
     - 126.1
   * - inserted reset delay (ps)
     - 26.3
     - 36.7
     - 19.4
   * - tau_win (ps)
     - 187.8
     - 259.2
     - 141.4
   * - trim step (ps)
     - 0.666
     - 1.126
     - 0.403
   * - trim delay at code 0 and 63 against code 32 (ps)
     - -20.3 / +21.7
     - -34.1 / +36.8
     - -12.4 / +13.0
   * - smallest trim step (ps)
     - 0.48
     - 0.77
     - 0.32

The reset time is the kit flip-flop's clock-to-output and reset-to-output delays added to the inserted
delay, so up and dn overlap for about 110 ps at lock. The trim line is a capacitance driven by a
current and spreads 2.8 times from ss to ff, against the 1.6 times that its step and range allow
together.

Select generator (bc_selgen) and trim detector (bc_bbpd)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The select driver is one stage of own devices on the falling n1 and the rising p2, so its opening delay
(6 ps at tt) comes little off the half-window. q0 is a kit flip-flop on p2, q1 a kit latch open while
n0 is high, and a flip-flop on refp with a set-reset flop carries hold through the launch. fbg is the
window latched by nat, so once nat has risen inside the window fbg runs until nat falls. The trim
detector is a copy of the mux core held on its reference branch, into a mutex of two NAND gates armed by
sel, read into a kit flip-flop that holds inj_early to the next injection.

.. list-table:: Select generator and trim detector benches (signoff sim selgen, signoff sim bbpd, schematic, stand-in phase sources for selgen)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - window open, close against the injected edge (T)
     - -0.343, +0.342
     - -0.336, +0.373
     - -0.351, +0.323
   * - reference falling edges passed
     - 0
     - 0
     - 0
   * - shortest fbg pulse, natural edge 10 ps before the close (ps)
     - 124.6
     - 125.4
     - 124.2
   * - trim detector remainder at the mux output (ps)
     - 5.20
     - 11.44
     - 1.34
   * - nat against the mux's own natural p0 (ps)
     - -1.36
     - -2.11
     - -0.93

The remainder misses its 1 ps budget at tt and ss because the detector's ports (nat, refp, sel) cannot
carry vctrl, the band code or refn, so its reference replica runs with the bands off, a divider in
place of vctrl and a local inverter for refn. A scratch run with those nets wired flipped about 0.6 ps
from the mux's natural edge at tt.

Pump, filter and bias (bc_cp, bc_lf, bc_bias)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A current-steering pump of four-high stacks of 32 fins, whose down current is set by a quarter-scale
replica and a folded rail-to-rail amplifier so that it equals the up current at any cp_out, with a
unity-gain buffer on the dump node. The filter is C1 = 0.5 pF, R2 = 40 kOhm and C2 = 0.1 pF, with
preset transmission gates to vmid. The bias is a beta multiplier with an 11.5 kOhm resistor and a
start-up through eight 1-fin devices in series; vmid is a 2 x 50 kOhm divider with 20 pF.

.. list-table:: Pump and bias benches (signoff sim cp, signoff sim bias, schematic)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Icp up / down at 0.5 vdd (uA)
     - 20.34 / 20.34
     - 22.17 / 22.18
     - 20.88 / 20.88
   * - worst up/down mismatch over 0.3 to 0.7 vdd (%)
     - 0.038
     - 0.26
     - 0.033
   * - leakage with cp_en low (nA)
     - 0.013
     - 0.16
     - 0.022
   * - vctrl ripple (mV)
     - 0.032
     - 0.066
     - 0.027
   * - bias start from a 1 us supply ramp (ns)
     - 778
     - 802
     - 810
   * - filter preset from 0 V (ns)
     - 1.35
     - 2.03
     - 0.74

The ripple pole is 48 MHz at tt, 33 MHz at ss and 75 MHz at ff, outside 30 to 60 MHz at ff. Icp/C1
moves by -9 % at ss and +28 % at ff, because a resistor sets the bias current.

Duty-cycle corrector (bc_dcc) and spine (bc_spine)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first-cut DCC deck runs nominal devices with 40, 50 and 60 % input duty at 3.0 and 4.0 GHz into the
spine and its 100 fF load. In the sign-off run of commit 6888c89 the worst duty error at the spine was
0.89 % at tt and 0.94 % at ss, both at 3.0 GHz with 40 % input, with no runt pulse from the clock gate
at tt. At ff the deck finds no operating point. The row of the specification needs ten mismatch seeds,
which the deck does not draw yet.

.. list-table:: Reference buffer, spine and DCC (signoff sim refbuf, spine, dcc, schematic; the dcc column at ff comes from the deck on branch helpers-in-flight)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - refp rise / fall, 20-80 % at the mux (ps)
     - 6.41 / 6.43
     - 9.09 / 8.59
     - 4.90 / 5.14
   * - refp against refn crossing skew (ps)
     - 0.27
     - 0.48
     - 0.14
   * - spine rise / fall into 100 fF at 4.0 GHz (ps)
     - 13.5 / 13.8
     - 20.4 / 19.3
     - 9.3 / 10.0
   * - spine power at 4.0 GHz (uW)
     - 260
     - 231
     - 295
   * - DCC worst duty error, nominal devices (%)
     - 0.89
     - 0.94
     - 0.97
   * - DCC settling (ns), loop bandwidth (MHz)
     - 11.5, 62
     - 12.9, 78
     - 12.4, 62

A ten-seed DC run of the DCC pump alone at 10 mV of threshold mismatch gave an up/down current imbalance
from -15.9 to +18.4 %, which is about 2.5 % of duty error (1 sigma). The self-biased sources sit near
threshold and each is only three device instances, so the pump must be rebuilt before the duty row can
hold under mismatch.

Loop
----

The loop bench (``make loop``) sets the band as the on-chip search would reach it on the loaded ring,
fits the behavioural ring and divider to the transistor ring at the corner, emulates the trim search
from the launch delays of a short whole-loop run, then runs the settling run (transistor core,
behavioural ring and divider, 16 reference cycles from vctrl 10 mV off its lock value) and the
transistor run (every block in transistors, 12 reference cycles from lock with a 20 ps reference step
at cycle 6). It is not part of the sign-off run yet, because on the first cut's 1,400 devices one corner
takes over an hour.

.. list-table:: Loop bench at tt in the sign-off run of commit 3717322, stopped before its settling run
   :header-rows: 1

   * - Figure
     - Value
     - From
   * - ring in the loop against the ring bench's ring, same band and vctrl
     - 0.968
     - whole-loop run, schematic
   * - band for 4.0 GHz, lock vctrl, Kvco/f at the lock point
     - 28, 0.335 V, 0.51 /V
     - ring runs, schematic
   * - natural-to-injected offset at trim code 32, from the launch delays
     - -23.1 ps
     - whole-loop run, schematic
   * - trim code of the emulated search, offset predicted there
     - 63, -1.3 ps
     - whole-loop run, schematic

The offset at mid-code lies beyond the trim line's +21.7 ps, so the search ends at code 63. At ss the
loaded ring cannot reach 4.0 GHz at vdd/2, and at ff the whole-loop deck does not converge at the
launch; both are in the pending list.

Bench run times
---------------

Run times are wall times on one core of a shared 8-core machine, so they read high.

.. list-table::
   :header-rows: 1

   * - Bench
     - Run time, one corner
   * - ring (about 65 short ring runs)
     - about 4 min
   * - div
     - about 1 min
   * - pfd
     - 4.5 to 5.5 min
   * - trim
     - 6 to 7.5 min
   * - cp, bias
     - 4 to 5.5 min, 2 min
   * - loop: ring search and fit
     - about 10 min
   * - loop: whole-loop run of 10 ns (probe)
     - 8 to 13 min
   * - loop: settling and transistor runs
     - not completed in this landing
