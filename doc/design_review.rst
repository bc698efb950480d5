Design review findings
======================

The plan was read three times by reviewers who had only the specification and the plan, and who
worked concrete cases through it: a first review of the plan, a review of the first loop on
transistors, and a second reading of the plan. Each entry below gives the failing case in short, what
was changed, and what in the project now shows it. Where a part is not built or a figure not met, the
entry names its row in the pending list.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 9 34 30 22

   * - Id
     - Severity
     - Failing case
     - Fix, or the reason for none
     - Covered by
   * - R1
     - serious
     - Both error bits sampled at ref_pdd + tau_win read a fast ring as a tie, because DN is cleared by
       the reset before it is sampled.
     - The PFD samples each error bit at the reference edge from a pulse-width threshold of its own
       (about 14 to 25 ps over the corners), so neither bit is read after the reset clears it. This
       departs from the planned replica of the reset delay and gives the same two-sided reading.
     - Bench ``pfd``, row ``pfd_sides``; bench ``selgen``, row ``error_bit_sides``; the logic bench.
   * - R2
     - serious
     - A 6-bit band bank left a 98 ps residual against a 50 to 62 ps select half-window, so injection
       was never captured.
     - band[6:0] with no step above 1.3 %, and a select window that opens at least 0.3 T before the
       natural edge.
     - Bench ``ring`` (largest band step), bench ``selgen``, row ``select_window``.
   * - R3
     - serious
     - Band decisions followed phase rather than frequency after a slow code, and the search ended
       2.7 % fast.
     - Each search step restarts the ring from a reference edge with the PFD cleared, and decides from
       the majority of its 16 readings.
     - The logic bench (band search cases).
   * - R4
     - serious
     - RELOCK turned the pump on with the PFD in UP, a 160 mV kick, and its fallback search took
       2.6 us.
     - PFD reset port, cp_en rising 8 cycles after injection, relock with band, trim and vctrl held.
     - The logic bench (relock cases); the loop bench drives pfd_rst and cp_en in the sequencer's order.
   * - R5
     - serious
     - The bandwidth spread did not fit 2 to 5 MHz at the crossings.
     - Icp tracks C1, and Kvco/f at the lock point stays within 0.42 to 0.62 /V.
     - Bench ``ring`` (Kvco/f), the model bench. Not met yet: pending rows ``icp_track`` and
       ``kvco_window``.
   * - R6
     - serious
     - The trim detector compared edges at the mux inputs and left the mux's own skew untrimmed.
     - bc_bbpd compares p0 with nat, the mux's replica of the natural edge, so the mux's own skew is
       inside the comparison. trim[5:0] with an LSB of 0.5 to 0.8 ps and at least +-15 ps of range.
     - Bench ``bbpd`` (remainder, ten seeds), bench ``trim``. The trim step and range miss at ss and ff
       (pending).
   * - R7
     - serious
     - Trimming on transistors would take hours a corner, and mid-code leaves up to 12 ps.
     - The loop bench sets the trim code as the search would reach it and prints the balance of
       inj_early at that code.
     - Bench ``loop`` (``trim``, ``inj_early_balance``).
   * - R8
     - moderate
     - Outside LOCKED the window walks across the falling edge of refp and passes short pulses.
     - sel opens only on a rising reference edge sampled while n1 falls. The DCC gate holds the spine
       low until LOCKED or clk_force.
     - Bench ``selgen``, row ``select_runts``; bench ``dcc``, row ``dcc_gate_runts``.
   * - R9
     - moderate
     - The first CPU budget had no basis.
     - Every bench's run time is measured and given in the datasheet.
     - The datasheet's bench run times.

Review of the first loop
------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 9 34 30 22

   * - Id
     - Severity
     - Failing case
     - Fix, or the reason for none
     - Covered by
   * - L1, L9
     - serious
     - fbg was nat gated by the select window, so a natural edge outside the window gave the PFD no fbg
       edge and UP latched. In BAND with injection off a fast ring drifted out of any reference-timed
       gate.
     - fbg is a flop that takes the divider's terminal count on the rising nat, so it is the N-th
       natural edge in ring time at any offset and in every mode. The window gates injection only.
     - Bench ``selgen``: cases 20 ps outside the window on each side, at 0.71 T and in BAND 1.4 % fast
       with injection off; rows ``feedback_count`` and ``error_bit_sides``.
   * - L2
     - serious
     - The ring cycle after each injection was 11.2 ps longer than the others, because the mux's ring
       branch was enabled after its input had already switched.
     - The cycle after an injection within 0.5 ps of the others. The window now closes on the rising
       p2, and the mux's ring branch is to stay live for the falling edge.
     - Not met yet: pending row ``post_injection``.
   * - L3
     - serious
     - The transistor run started 7 mV off the loop's own lock point with only vctrl and cp_out preset.
     - Every filter node and the pump's replica and dump nodes are preset together, and the loop
       bench finds its lock point on the loop's own loads.
     - Bench ``loop`` (``load_ratio``, the natural offset of every cycle).
   * - L4, L10
     - serious
     - The whole transistor loop cost 15 s of CPU per simulated ns, far over the 3 s/ns that a single
       run of 80 cycles within 30 minutes needs.
     - Every kit cell was replaced by own gates and flops, and the pump, trim line and PFD shrank: the
       loop has about 840 own devices and no kit cell. It still costs about 15 s/ns at tt, so the
       single run would take about 80 minutes, and the specification's two runs stand in for it.
     - Bench ``loop``; pending row ``loop_cost``.
   * - L5, L12
     - serious
     - 3.0 GHz was out of the ring's reach at ff and -40 C, and 4.0 GHz at ss and 125 C held only at
       band code 1 on a light load.
     - Stage drive switched with n16, and the ring bench loads every phase as the loop does.
     - Bench ``ring``, rows ``bands_3g0`` and ``bands_4g0``.
   * - L6
     - moderate
     - The loop analysis stopped on the launch cycle, whose natural edge has no injected partner.
     - The analysis starts at the first injected cycle.
     - Unit test with a launch cycle in its input.
   * - L7
     - moderate
     - At ff the DCC deck found no start and printed a duty error of 0 from empty measures.
     - A failed measure fails the deck, which starts from power-up at every corner.
     - Bench ``dcc`` at ff.
   * - L8
     - moderate
     - Several block benches had no rows, so the sign-off run skipped them.
     - A row of the project's own on each bench's key figure.
     - The sign-off run: rows ``cp_mismatch``, ``refbuf_edge``, ``select_window``, ``bbpd_remainder``,
       ``spine_*``. The bias bench has rows on its start (``bias_start``) and on Icp over cscale (``icp_track``), which is pending at ff.
   * - L11
     - serious
     - A ten-cycle run met its step with the pump still off and had no spine edges.
     - The settling run raises cp_en as the sequencer does. The transistor runs, started at the
       predicted lock point, have the pump on as in LOCKED, and clk_force runs the spine.
     - Bench ``loop``; the logic bench's clk_force case.
   * - L13
     - serious
     - The DJ budget left no room for a 2 ps post-injection term and a 1 ps detector remainder.
     - Post-injection difference 0.5 ps and detector remainder 0.7 ps (1 sigma).
     - Bench ``loop`` (DJ and spur with the detector's worst seed). The detector misses 0.7 ps at tt
       and ss (pending ``bbpd_sigma``).

Second reading of the plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 36 34 25

   * - Case
     - Failing case
     - Disposition
     - Covered by
   * - 1
     - The launching reference edge sets UP with no fbg edge to pair with, so every later cycle reads
       slow and a fast ring is driven further fast.
     - Fixed. The sequencer holds pfd_rst through the launching edge and releases it on the falling
       ref_clk after it, before the first fbg edge.
     - The logic bench case on the launch order; the loop bench drives the same order.
   * - 2
     - A natural edge just before the window closes gives a runt fbg that the PFD can miss, and UP
       then latches for a whole cycle.
     - Fixed. fbg is a full-width flop output in ring time, independent of the window, the PFD is
       cleared in mid-cycle while injection is on, and LOCKING has a time-out back to BAND.
     - Bench ``selgen``; the logic bench's time-out case.
   * - 3
     - Injection removes a reference step whatever the pump does, so a run with the pump cut still
       shows lock and a correction.
     - Fixed. Correction and the model comparison are judged on the change of N T_nat after the step,
       which only the pump makes, against its own peak; the settling run starts 20 ps off.
     - Bench ``loop`` (``correction_ok``, ``model_err_pct``); unit tests with the pump cut, the sign
       swapped and the change held.
   * - 4
     - Nothing drew mismatch on the trim detector, whose remainder stays in the output as deterministic
       jitter and spur.
     - Built. Ten fixed seeds on the detector and the mux paths it compares, at every corner; the
       worst remainder is added to DJ and spur. The 0.7 ps (1 sigma) target is missed at tt and ss.
     - Bench ``bbpd`` and bench ``loop``; pending row ``bbpd_sigma``.
   * - 5
     - A code 6.25 % slow can read no error bit in the last cycle of a band step, and the search can
       take the wrong half.
     - Fixed. Each band step is decided from the majority of its 16 readings.
     - The logic bench's 15/16-frequency case.
   * - 6
     - The DCC needs most correction at 3.0 GHz, which its bench did not run.
     - Fixed. The DCC bench runs 40 % and 60 % inputs at 3.0 and 4.0 GHz over ten seeds.
     - Bench ``dcc``, row ``duty``.
   * - 7
     - The select window as planned closes 3T/8 after the injected edge, the instant at which the
       ring's own edge reaches the mux, so the generator's delay stretches the first ring cycle.
     - The window closes on the rising p2.
     - Bench ``selgen``.

Review of the lock at tt
------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 9 34 30 22

   * - Id
     - Severity
     - Failing case
     - Fix, or the reason for none
     - Covered by
   * - T1
     - serious
     - Relock read 0.288 us at every corner whatever the pump did, because the preset band left the
       natural edge inside the PFD's 20 ps window and the figure was the lock count alone.
     - Relock runs from the worst start that the preset band leaves (one band step slow and one fast at
       vmid, and a 3 % frequency step either way once locked, with the band free) until lock is asserted
       and the natural offset stays within 5 ps for 32 cycles.
     - Unit tests: the pump at 1/1000 from 12 ps off never relocks, half the current relocks later than
       the nominal; bench ``model``, row ``relock``, at every corner.
   * - T2
     - serious
     - At ff and -40 C one Newton iterate of the compiled BSIM-CMG model runs away at a 2.5 ps step and
       the select generator and loop benches stop.
     - Each bench takes the largest step at which its figures stop moving, by corner: 1.25 ps for the
       loop's transistor decks and the select generator at ff, 2.5 ps at tt and ss; the ring bench
       1.75 ps everywhere; the block benches from their figures at two steps.
     - Bench ``selgen`` at ff ran to its end at 1.25 ps with 0 count errors, wrong bits and runts in
       38 minutes (signoff sim selgen at ff on the sources of commit 7d16ab5). Bench ``loop`` at ff:
       its transistor pair at 1.25 ps had not ended within the bench's 90 minutes on a loaded machine
       (pending rows) in the sign-off runs, and ran to its end in 42.5 minutes in signoff sim loop at ff
       on commit 30cba76 (design notes). The datasheet's time-step tables. The loop bench at tt and at ss at 2.5 and 1.25 ps kept
       every row's verdict at both, but its lock offset moved by 1.0 and 0.9 ps (datasheet, section on
       time steps; pending ``loop_step``); at ff it ran out of its minutes at 0.625 ps, and its run
       without the step, finished by hand, moved the trim code by three and DJ by 1.1 ps, every row keeping its verdict. At tt the select generator's early_far case stopped at 2.5 ps in the sign-off run
       of commit 0f10f4c; a case that stops so now runs once more at half the step (design notes).
   * - T3
     - serious
     - model_match 32.6 % at tt: the model's first-cycle change after the step is 2.5 times the
       transistors'.
     - The model takes the PFD and pump's net charge per cycle from their measured table against the
       input time difference. That moved the model's change by less than 2 %, so the term is elsewhere;
       the loop bench now prints cp_out and vctrl after the step against the run without it.
     - Bench ``loop``, row ``model_match`` (pending).
   * - T4
     - serious
     - The ring with n16 stage drive, the tracking trim line, the switched-capacitor bias and the cheaper
       pump bench were on branches that CI never judged.
     - Each was rebuilt. The ring with n16 stage drive and the loop's loads is merged. The
       switched-capacitor bias, the pump bench in two decks and the trim line on a current from that bias
       collapsed at the start of the loop decks and were taken off main once; they are merged from
       branch bias-start, whose decks hold the bias's nodes until just before the first ref_clk edge
       (design notes). Branch rerun was not at hand and was redone from its design note as branch
       trim-rerun, which is not merged.
     - The sign-off run on main; signoff sim loop at tt, ss and ff on branch bias-start; pending
       ``branch_trim_rerun``.
   * - T5
     - moderate
     - The 3 s/ns target for the whole loop had no basis, and CI ran four loop simulations a corner on 8
       cores.
     - The specification's two runs stand. The loop bench runs at most 3, 2 and 3 simulations at once at
       tt, ss and ff, all at full priority, simulates the trim search's likely codes side by side and,
       with three slots, starts its detector and model seeds when the settling run ends; the sign-off
       starts nine jobs, so that the loop bench at ff starts at once; the select generator and pump
       benches were cut to about a third of their CPU.
     - The CI time with every corner's loop bench, in the README: 78.3 minutes for commit 73268b9,
       with the loop bench run to its end at tt, ss and ff (design notes; pending ``ci_time``).
   * - T6
     - serious
     - The trim code came from the behavioural runs, and the transistor loop settled two to four LSBs
       from the detector's balance.
     - The loop bench fits the settled level of the transistor run's own offsets and prints the code the
       search would end on beside the code run. Branch trim-rerun runs once more without the step at
       that code and reads DJ and spur there. The run there points the search back to the code run at
       ss and ff, since neither run settles within its cycles; the branch is not merged, because the
       run takes the bench at ff past 70 of its 90 minutes (design notes).
     - Bench ``loop`` (``transistor_settled_ps``, ``bbpd_balance_ps``, ``trim_search_end``,
       ``trim_run``); pending ``trim_rerun`` and ``branch_trim_rerun``.
   * - T7
     - moderate
     - The cycle after an injection is 3.0 to 4.9 ps longer than the free cycles in the loop at tt.
     - As L2; the ring bench prints it at every corner with the loop's loads.
     - Bench ``ring``, row ``post_injection``.
   * - T8
     - minor
     - cells/sym held thirteen kit-cell symbols that no schematic used.
     - Removed.
     - ``make netlist``.
   * - T9
     - serious
     - Lock and loss of lock read the 20 ps window, so a temperature ramp past the fine range kept lock
       asserted with the offset up to 20 ps.
     - bc_vrange flags vctrl at about 0.66 and 0.35 vdd, inside the range where the loop still
       tracks. A flag blocks lock, and in LOCKED four readings of one flag drop lock and enter RELOCK
       with the band one code toward the flag and vctrl held. BAND and RELOCK read the 20 ps pair.
     - Bench ``vrange`` (rows ``vrange_*``); the logic bench's ``temperature_ramp`` case.
   * - T10
     - serious
     - ``make`` stopped at the loop target because ``signoff sim`` exits 1 on a missed row, so no plot
       was drawn.
     - A missed row is printed and the build goes on; a row without a figure stops it, and the plot step
       fails on missing data.
     - Unit tests of tools/rows.py; ``make`` on a fresh clone of commit 30cba76 ran to its plots in
       29.1 minutes and exited 0, with its missed rows printed (design notes).
   * - T11
     - moderate
     - The period shortened by 0.9 ps where refp fell mid-cycle, because the reference branch's data
       devices sat on the ring's nodes with their enables at the rails.
     - The data devices sit at the rails and the enables next to the output.
     - Bench ``ring``, row ``ref_fall_step`` (0.14 ps or less, against 1.63 ps on the old branch at tt
       and 125 C).
