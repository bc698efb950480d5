# bulrush-clock

bulrush-clock is a multiplying delay-locked loop (MDLL) that generates the fabric clock of a
network-switch die. It multiplies a 250 MHz reference by 16 or 12 to give 4.0 or 3.0 GHz and drives the
clock spine through a duty-cycle corrector. It is designed in ASAP7 low-threshold FinFETs at 0.70 V
±5 % for −40 to 125 °C, pre-layout, on the kit's predictive models.

Each rising reference edge is passed into the ring through a mux in place of the ring's own edge, so
the phase that the ring has accumulated is discarded once per reference cycle. A frequency-tracking
loop (PFD, current-steering pump and a passive filter) trims the ring's natural period until the edge
that is replaced would have arrived together with the reference, and a trim detector at the mux sets
the offset that remains.

```
ref_in ─► refbuf ─ refp/refn ───────────────────────────────┐
             │ ref_pd                                       ▼
             ▼                          ┌──────────────────────────────────┐ phases
         trim_dly ◄ trim[5:0]           │ ring: mux stage and three stages │─────► dcc ─► spine ─► 100 fF
             │ ref_pdd                  │ band[6:0] capacitor bands        │
             ▼                          └──▲────────▲─────────────▲────────┘
 fbg ──► pfd ─ up/dn ─► cp ─► lf ─ vctrl ──┘        │ sel         │ nat, phases
  ▲       │ err_up, err_dn    ▲ icp                 │             │
  │       ▼                  bias               selgen ◄── tc ── div (÷12, ÷16)
  └───────────────── nat gated by the select window ┘
 bbpd: injected edge against the natural edge, as the mux output sees them ─► inj_early
```

## Results

Figures from the schematic (pre-layout) netlists unless the last column says model. Every figure names
its run: "signoff sim BENCH" is a run of one bench at one corner with
`signoff sim signoff/bulrush.toml BENCH --corner C`, and the sign-off run of `.ci/run` on a clean clone
repeats every one of them on the final tree. The loop figures come from the loop bench's two runs (a
settling run with the behavioural ring and divider around the transistor core, and runs of every block
in transistors started in lock), as the specification allows where the single transistor run would
exceed 30 minutes.

| figure | limit of the specification | tt | ss | ff | run | from |
|---|---|---|---|---|---|---|
| 3.0 GHz cover, two adjacent bands, -40 and 125 C (%) | 0 or more | 3.85, 3.50 | 2.84, 2.55 | 4.11, 3.65 | ring bench A | schematic |
| 4.0 GHz cover, two adjacent bands, -40 and 125 C (%) | 0 or more | 3.31, 3.00 | 2.60, 2.21 | 3.55, 3.15 | ring bench A | schematic |
| random jitter (ps rms) | 4 or less at ss | 0.277 | 0.359 | 0.221 | model bench B | model |
| tracking bandwidth (MHz), peaking (dB) | 2 to 5, 1 or less | 3.15, 0 | 2.32, 0 | 3.76, 0.02 | model bench B | model |
| relock from the worst start of the preset band until lock and 5 ps (us) | 2 or less | 1.69 | 1.98 | 0.46 | model bench B | model |
| spine duty error, ten seeds, 40 and 60 % input at 3.0 and 4.0 GHz (%) | 2 or less | 0.91 | | | dcc bench C | schematic |
| control logic: failed cases, unknown outputs after reset | 0, 0 | 0 of 20, 0 | | | logic bench D | RTL |
| control logic through the stock OpenROAD flow: violations, worst slack at the slow and fast libraries with 5 % derate (ps) | 0, 0 or more | 0, 55.5 (slow), 17.5 (fast) | | | flow bench D | layout of the flow |

The loop rows (lock, count, correction, deterministic jitter, spur, power and the model comparison) are
judged at every corner in the sign-off run. With the switched-capacitor bias and the trim line that it
drives (merged from branch bias-start), the loop bench run alone at each corner gives:

| figure | limit | tt | ss | ff |
|---|---|---|---|---|
| lock offset, settling run's last eight cycles (ps) | 5 or less | 0.478 | 2.45 | 0.783 |
| trim code run, of 63 | | 41 | 35 | 43 |
| count errors | 0 | 0 | 0 | 0 |
| correction peak against expected (ps) | right sign, decaying | 1.237, 1.753 | 0.919, 1.445 (decays too slowly) | 1.514, 1.903 |
| deterministic jitter with the worst seed (ps) | 5 or less | 2.677 | 9.65 | 2.154 |
| spur with the worst seed (dBc) | -32 or less | -41.0 | -27.53 | -42.55 |
| power (mW) | 9 or less at tt | 1.049 | 0.787 | 1.474 |
| model comparison (%) | 20 or less | 15.05 | 29.8 | 12.98 |
| bench time (minutes) | | 26 | 27.5 | 58.7 |

These are schematic figures from `signoff sim loop` at each corner on branch bias-start, on a machine
shared with other bench runs (ff at a load of 6 to 11), and the sign-off run of commit b3fa814, the
merge, gave the same figures at every corner with the bench run to its end at tt, ss and ff. At ss the injection stretches the ring's
following cycles by 7 to 11 ps in the loop, which sets the jitter and the spur there (design notes).
Before the merge, main's capacitive trim line ended at code 63 at ff and left the loop 14.45 ps off,
with 14.24 ps of jitter (`signoff sim loop` at ff on commit 30cba76).

Runs: A is the ring bench with `signoff sim` on the sources of commit 6c69c92 at tt and ff and 56bf121
at ss (cells as merged), at a 3.5 ps step at tt and ss, against the 1.75 ps that the bench now takes;
B is the model bench at each corner in the sign-off run of commit b3fa814; C the dcc bench at tt on the
sources of commit fc3025a at its 1.25 ps step; D the logic and flow benches on the sources of commit
8d33ce6. The sign-off run prints every row at every corner, and signoff/pending lists each one that is
not met, with its figure and reason.

The datasheet (`doc/datasheet.rst`) gives each block's figures and the run behind each, the design
review (`doc/design_review.rst`) the faults found in the plan and how each is covered, and the design
notes (`doc/design_notes.rst`) each failure met on the way, with its cause and fix.

## Commands

`make` netlists every cell from its schematic, runs the ring and loop benches at the typical corner
and the model bench at the slow corner, and draws their plots into `doc/`. A row that a bench misses is
printed and the build goes on to the plots; a row that has no figure, because a simulation failed,
stops it, and so does a plot whose data is missing. `make test` is what CI runs: the unit tests, then
`signoff run -j 9 signoff/bulrush.toml` whole (nine jobs, so that the loop bench's three corners start
with the ring bench's six points; the Makefile says why). `.ci/run` installs the Python packages (and Icarus Verilog
where it is missing), runs `make test` and prints `signoff/pending`, the list of everything that is
not met or not built yet. `make flow` takes the control logic through the stock OpenROAD flow alone.

`.ci/run` on a clean clone of commit 73268b9 with an empty HOME took 78.3 minutes (4699 s, 4668 s in
the sign-off) and ended in `SIGNOFF OPEN`, 59 of 68 items passed, with every failing row on the pending
list. The loop bench ran to its end at every corner, at tt 61 minutes after the start of `.ci/run`, at ss
78 and at ff 78, and the select generator bench at ff at 71; the machine's load was 12 to 14 for the
first hour.
`make` on a fresh clone of
commit 117023c, the merged design, ran to its plots in 43.2 minutes (2591 s) and exited 0, beside three
other loop bench runs on the machine (load 7 to 11): the ring bench in 6.8 minutes, the loop bench at tt
in 31.8 and the model bench at ss in 4.5, each printing the rows it missed. The plots in `doc/` are from
that run.

The project needs these tools on the machine: ngspice 45 with the ASAP7 BSIM-CMG model (OSDI), xschem,
GNU make, Icarus Verilog, OpenROAD and Yosys with OpenROAD-flow-scripts under `$FLOW_HOME`, Python 3
with NumPy, SciPy, Matplotlib, pytest and cocotb, and `signoff`,
the sign-off command. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF
OPEN` means that every failing item is on the pending list.

## Layout of the project

| folder | contents |
|---|---|
| `cells/` | xschem leaf schematics, one block a file, and their symbols in `cells/sym/` |
| `netlist/` | hand-written SPICE levels above the cells, and the behavioural ring and divider |
| `benches/` | ngspice decks of the block benches |
| `bulrush/` | bench scripts (ring, loop, select generator, DCC, logic, model) and measurement code |
| `rtl/` | control logic bc_ctrl in SystemVerilog |
| `model/` | phase-domain model of the loop, its fits and noise |
| `tools/` | the netlister and the plot script |
| `signoff/` | sign-off configuration, the specification's limits, and the pending list |
| `tests/` | unit tests; `tests/cases/` holds inputs that the project wrote itself |
| `doc/` | datasheet, design review, design notes and plots |
