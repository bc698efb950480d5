Design review findings
======================

The plan was read by reviewers who had only the specification and the plan, and who worked concrete
cases through it. Each finding below had its failing case recomputed before the plan was changed. The
second table holds the cases of a second reading of the plan, each answered by the shortest simulation
that shows it or, for a part not built yet, by a rule in that part's description and a row in the
pending list.

.. list-table:: First review
   :header-rows: 1
   :widths: 5 9 36 30 20

   * - Id
     - Severity
     - Failing case
     - Fix, or the reason for none
     - Covered by
   * - R1
     - serious
     - Both error bits sampled at ref_pdd + tau_win read a fast ring as a tie, because DN is cleared by
       the reset before it is sampled.
     - err_up samples up at ref_pdd + tau_win and err_dn samples dn at fbg + tau_win, with tau_win a
       replica of the reset delay plus 20 ps.
     - Bench ``pfd``: fbg leading and lagging by tau_win - 10 ps and tau_win + 10 ps, row
       ``pfd_sides``. The logic bench cases are not built yet.
   * - R2
     - serious
     - A 6-bit band bank left a 98 ps residual against a 50 to 62 ps select half-window, so injection
       was never captured.
     - band[6:0] with no step above 1.3 %, a select window of +-3/8 T (at least 0.3 T).
     - Bench ``ring`` prints the largest band step, bench ``selgen`` measures the window. The model
       capture cases are not built yet.
   * - R3
     - serious
     - Band decisions followed phase rather than frequency after a slow code, and the search ended
       2.7 % fast.
     - Each search step restarts the ring from a reference edge with the PFD cleared.
     - Not built yet (logic bench and model band search).
   * - R4
     - serious
     - RELOCK turned the pump on with the PFD in UP, a 160 mV kick, and its fallback search took
       2.6 us.
     - PFD reset port, cp_en rising 8 cycles after injection, relock with band, trim and vctrl held.
     - Not built yet (model relock cases, logic relock sequence). The loop bench drives pfd_rst and
       cp_en in this order.
   * - R5
     - serious
     - The bandwidth spread did not fit 2 to 5 MHz at the crossings.
     - Icp tracks C1, Kvco/f at the lock point within 0.42 to 0.62 /V.
     - Bench ``ring`` prints Kvco/f at the lock points. Icp tracking C1 and the model rows are not
       built yet.
   * - R6
     - serious
     - The trim detector compared edges at the mux inputs and left the mux's own skew untrimmed.
     - bc_bbpd compares the edges through replicas of the mux's two paths. trim[5:0] with an LSB of
       0.5 to 0.8 ps and at least +-15 ps of range.
     - Bench ``bbpd`` prints the remainder at each corner, bench ``trim`` the LSB and range. The
       mismatch seeds are not built yet.
   * - R7
     - serious
     - Trimming on transistors would take hours a corner, and mid-code leaves up to 12 ps.
     - The loop bench sets the trim code as the search would reach it and prints the balance of
       inj_early at that code.
     - Bench ``loop`` prints ``trim`` and ``inj_early_balance``.
   * - R8
     - moderate
     - Outside LOCKED the window walks across the falling edge of refp and passes short pulses.
     - sel opens only while refp is low. The DCC gate holds the spine low until LOCKED.
     - Bench ``selgen`` (``falling_pass``), bench ``dcc`` (``gate_runt``).
   * - R9
     - moderate
     - The first CPU budget had no basis.
     - Behavioural ring and divider for the settling run, 40 transistor cycles, faults on short
       benches.
     - Each bench's run time is in the datasheet.

.. list-table:: Second reading of the plan
   :header-rows: 1
   :widths: 5 40 30 25

   * - Case
     - Failing case
     - Disposition
     - Covered by
   * - 1
     - The launching reference edge sets UP with no fbg edge to pair with, so every later cycle reads
       slow and a fast ring is driven further fast.
     - pfd_rst is held through the launch and released 1 ns later, before the first fbg edge. The
       sequencer that owns pfd_rst is not built yet, and the rule goes into its description.
     - Loop bench stimulus; pending row ``case_launch_pfd_rst``.
   * - 2
     - A natural edge just before the window closes gives a runt fbg that the PFD can miss, and UP
       then latches for a whole cycle.
     - The select generator holds fbg high until nat falls once it has risen. The mid-cycle PFD clear
       and the LOCKING time-out belong to the logic, not built yet.
     - Bench ``selgen`` (``fbg_min_pulse_ps``); pending row ``case_locking_timeout``.
   * - 3
     - Injection removes a reference step whatever the pump does, so a run with the pump cut still
       shows lock and a correction.
     - Correction is judged on the change of the natural duration N T_nat after the step against the
       change that the measured Kvco/f and the nominal pump predict. The settling run starts with
       vctrl 10 mV off its lock value. The model comparison is not built yet.
     - Bench ``loop`` (``natural_change_ps``, ``correction_ok``).
   * - 4
     - Nothing draws mismatch on the trim detector, whose remainder stays in the output as
       deterministic jitter and spur.
     - Not built yet.
     - Pending row ``bbpd_seeds``.
   * - 5
     - A code 6.25 % slow can read no error bit in the last cycle of a band step, and the search can
       take the wrong half.
     - Not built yet: the band search must decide each step from the majority of its 16 readings.
     - Pending row ``case_band_majority``.
   * - 6
     - The DCC needs most correction at 3.0 GHz, which its bench did not run.
     - Not built yet: the DCC bench must run 40 % and 60 % inputs at 3.0 and 4.0 GHz.
     - Pending row ``dcc_seeds``.
   * - 7
     - The select window as planned closes 3T/8 after the injected edge, the instant at which the
       ring's own edge reaches the mux, so the generator's delay stretches the first ring cycle after
       every injection (27 ps in the settling run).
     - The window closes on the rising p2, 2T/8 after the injected edge plus the generator's delay.
     - Bench ``loop`` (run a).
