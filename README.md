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

Figures from the schematic (pre-layout) netlists, all from the sign-off run of commit 6888c89 (`.ci/run`
on a clean clone, 28 minutes on 8 cores, of which `signoff run` took 1,683 s; the same run of commit
52ff342 took 20 minutes, 1,166 s in `signoff run`, on a quieter machine): the ring bench at each
corner and temperature end, and the project's own rows on the block benches. The loop, model and
logic rows are not measured yet; `signoff/pending` says why.

| figure | limit of the specification | tt | ss | ff | run | from |
|---|---|---|---|---|---|---|
| 3.0 GHz cover, two adjacent bands (%) | 0 or more | 4.59 (-40 C), 4.33 (125 C) | 4.11, 4.12 | bench exits at -40 C (range 3.52 to 7.69 GHz), 4.43 at 125 C | ring bench | schematic |
| 4.0 GHz cover, two adjacent bands (%) | 0 or more | 4.25, 4.04 | 3.45, 2.95 | not printed at -40 C, 4.15 at 125 C | ring bench | schematic |
| largest band step (%) | 1.3 or less (plan) | 1.36, 1.26 | 1.68, 1.65 | 1.75, 1.03 | ring bench | schematic |
| reference spur at 4.0 GHz (dBc) | -32 or less | not measured | not measured | not measured | loop bench | |
| deterministic jitter at 4.0 GHz (ps pp) | 5 or less | not measured | not measured | not measured | loop bench | |
| random jitter at ss (ps rms) | 4 or less | | not measured | | model | |
| tracking bandwidth (MHz), peaking (dB) | 2 to 5, 1 or less | not measured | not measured | not measured | model | |
| relock from the preset band (us) | 2 or less | not measured | not measured | not measured | model | |
| spine duty error (%), nominal devices, 40 to 60 % input at 3.0 and 4.0 GHz | 2 or less | 0.89 | 0.94 | deck fails (no operating point) | first-cut DCC deck; the row needs ten mismatch seeds | schematic |
| power at 4.0 GHz (mW) | 9 or less | not measured | | | loop bench | |
| lock, natural-to-injected offset (ps) | 5 or less | not measured | not measured | not measured | loop bench | |
| PFD error bits on the wrong side | 0 | 0 | 0 | 0 | block bench pfd | schematic |
| divider count at 8.0, 1.5 and 3.0 GHz | 16, 16, 12 | 16, 16, 12 | 16, 16, 12 | 16, 16, 12 | block bench div | schematic |
| trim step (ps) | 0.5 to 0.8 (plan) | 0.666 | 1.126 | 0.403 | block bench trim | schematic |

The datasheet (`doc/datasheet.rst`) gives the figures of the block benches recorded so far and the run
behind each. The reference buffer and spine benches are in `benches/` but have no rows and no recorded figures
yet.

## Commands

`make` netlists every cell from its schematic, runs the ring and loop benches at the typical corner
and draws their plots into `doc/`. `make test` is what CI runs: the unit tests, then `signoff run
signoff/bulrush.toml` whole. `.ci/run` installs the Python packages, runs `make test` and prints
`signoff/pending`, the list of everything that is not met or not built yet.

The project needs these tools on the machine: ngspice 45 with the ASAP7 BSIM-CMG model (OSDI), xschem,
GNU make, Python 3 with NumPy, SciPy, Matplotlib and pytest, and `signoff`, the sign-off command. Only a
last line of `SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN` means that every failing
item is on the pending list.

## Layout of the project

| folder | contents |
|---|---|
| `cells/` | xschem leaf schematics, one block a file, and their symbols in `cells/sym/` |
| `netlist/` | hand-written SPICE levels above the cells, and the behavioural ring and divider |
| `benches/` | ngspice decks of the block benches |
| `bulrush/` | bench scripts (ring, loop) and measurement code |
| `tools/` | the netlister and the plot script |
| `signoff/` | sign-off configuration, the specification's limits, and the pending list |
| `tests/` | unit tests; `tests/cases/` holds inputs that the project wrote itself |
| `doc/` | datasheet, design review, design notes and plots |
