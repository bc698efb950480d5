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
its run: "sign-off run" is the `signoff run` of `.ci/run` on a clean clone, and "signoff sim BENCH" a
run of one bench at one corner with `signoff sim signoff/bulrush.toml BENCH --corner C`. The loop
figures come from the loop bench's two runs (a settling run with the behavioural ring and divider
around the transistor core, and a run of every block in transistors started in lock), as the
specification allows where the single transistor run would exceed 30 minutes.

| figure | limit of the specification | tt | ss | ff | run | from |
|---|---|---|---|---|---|---|
| lock: natural-to-injected offset, last 8 cycles of the settling run (ps) | 5 or less | 0.55 | bench stops: no band reaches 4.145 GHz on the loaded ring | bench stops: transistor run fails to converge | loop bench A | schematic, behavioural ring and divider |
| ring cycles between injections, off 16 | 0 | 0 | | | loop bench A | schematic |
| correction after a 20 ps reference step: change of N T_nat, peak and 16 cycles on (ps) | right sign, at least half of 1.66, letting go | +0.99, +0.43 | | | loop bench A | schematic |
| deterministic jitter at 4.0 GHz with the detector's worst seed (ps pp) | 5 or less | 3.91 (3.63 without the seed) | | | loop bench A | schematic |
| reference spur at 4.0 GHz with the detector's worst seed (dBc) | -32 or less | -33.8 (-36.9 without) | | | loop bench A | schematic |
| power at 4.0 GHz, whole loop with DCC and spine (mW) | 9 or less | 0.98 | | | loop bench A | schematic |
| random jitter (ps rms) | 4 or less at ss | 0.310 | 0.404 | 0.244 | model bench B | model |
| tracking bandwidth (MHz), peaking (dB) | 2 to 5, 1 or less | 3.30, 0 | 2.34, 0 | 4.38, 0 | model bench B | model |
| relock from the preset band (us) | 2 or less | 0.288 | 0.288 | 0.288 | model bench B | model |
| spine duty error, ten seeds, 40 and 60 % input at 3.0 and 4.0 GHz (%) | 2 or less | 0.94 | 1.15 | 0.89 | dcc bench C | schematic |
| 3.0 GHz cover, two adjacent bands (%) | 0 or more | 4.59 (-40 C), 4.33 (125 C) | 4.11, 4.12 | bench exits at -40 C, 4.43 at 125 C | ring bench D | schematic |
| 4.0 GHz cover, two adjacent bands (%) | 0 or more | 4.25, 4.04 | 3.45, 2.95 | not printed at -40 C, 4.15 at 125 C | ring bench D | schematic |
| control logic: failed cases, unknown outputs after reset | 0, 0 | 0 of 18, 0 | | | logic bench E | RTL |
| control logic through the stock OpenROAD flow: violations, worst slack at the slow and fast libraries with 5 % derate (ps) | 0, 0 or more | 0, 56.0 (slow), 17.9 (fast) | | | flow bench F | layout of the flow |

Runs: A is the loop bench at tt with `signoff sim` on the sources of commit 181399b (46.5 minutes, with
other runs sharing the machine); B is the model bench
at each corner on the branch merged as 3079156; C the dcc bench on the branch merged as 5b5d0dc; D the
ring bench in the sign-off run of commit 6888c89; E the logic bench on the branch merged as 3079156; F the
flow bench with `signoff sim` on the sources of commit 82a1879.
The sign-off run in CI repeats every one of these on the final tree. The loop's model comparison
misses at tt (32.62 %: the model's first-cycle change is 0.55 ps where the transistor runs show 0.22), and
the trim detector's nominal remainder and the select generator at ff are in the pending list with the
rest.

The datasheet (`doc/datasheet.rst`) gives each block's figures and the run behind each, the design
review (`doc/design_review.rst`) the faults found in the plan and how each is covered, and the design
notes (`doc/design_notes.rst`) each failure met on the way, with its cause and fix.

## Commands

`make` netlists every cell from its schematic, runs the ring and loop benches at the typical corner
and the model bench at the slow corner, and draws their plots into `doc/`. `make test` is what CI
runs: the unit tests, then `signoff run signoff/bulrush.toml` whole. `.ci/run` installs the Python
packages (and Icarus Verilog where it is missing), runs `make test` and prints `signoff/pending`, the
list of everything that is not met or not built yet. `make flow` takes the control logic through the
stock OpenROAD flow alone.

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
