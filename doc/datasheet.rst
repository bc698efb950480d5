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

BLOCK_TABLE

Loop
----

LOOP_TABLE

Bench run times
---------------

RUNTIME_TABLE
