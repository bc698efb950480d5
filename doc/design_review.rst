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
