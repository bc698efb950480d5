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

RESULTS_TABLE

The datasheet (`doc/datasheet.rst`) gives the figures of every block bench and the run behind each.

## Commands

`make` netlists every cell from its schematic, runs the loop bench at the typical corner and draws
its plots into `doc/`. `make test` is what CI runs: the unit tests, then `signoff run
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
