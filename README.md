# Frast

Frast is a Python sizing tool for current-mode analog cells on IHP SG13G2. It sizes every device from hand equations and from matching fitted to the kit's own Monte Carlo runs, writes xschem schematics and plain ngspice benches, and draws the layouts with its own klayout.db primitives. Its first design is a five-input height defuzzifier,

    Iout = 5 uA * sum(k * h_k) / sum(h_k),   h_k = 0 to 10 uA,

built from pMOS cascode scalers, wired adders and an npn13G2 translinear multiplier-divider with a trimmed reference. The specification is `signoff/defuzz.limits.toml`, a locked copy that the project does not edit.

## Commands

| command | what it does |
|---|---|
| `make` | sizes the cells, writes schematics, netlists and benches, makes the stored operating points, and draws the layouts into `build/`, with an SVG of every schematic in `build/svg/` |
| `make rules` | runs `frast rules` on every layout in `build/gds/` and prints the margins of LU.b and the wide-line spacing rules |
| `make check` | runs `make`, the unit tests, `make rules` and `signoff run signoff/defuzz.toml` whole, and fails when any of them fails |
| `make fit` | runs the kit's mismatch models through ngspice and fits `design/matching.toml`; not part of `make`, and run again when the kit changes |
| `make studies` | runs the design notes' studies (`frast study`) at tt, slow and fast outside signoff; not part of `make` or `make check` |

`make views` copies the built sizing table, sizing report, schematics, netlists, benches and stored operating points over the committed ones after a design change. The signoff run compares them through its `[[rebuilt]]` entries, so a stale committed view fails CI. `make cell-views` does the same without the stored operating points, for the planted faults of the scalers, whose rows use none.

The benches of cref and md start from operating points stored in `design/states/`, one file for each group of cells that a bench instantiates. `make` powers a group up at tt, slow and fast and steps its trim through every code only when the digest of its netlists and power-up decks differs from the one in the committed file, so a clean clone of an unchanged design runs no power-up. The multiplier-divider's design note, under "Stored operating points", describes the files and the checks on them.

`.ci/run` installs what is missing, runs `make check` with an empty HOME and prints `signoff/pending` at the end.

## Tools

| tool | used for |
|---|---|
| IHP SG13G2 under `PDK_ROOT` | models, layer and rule tables, symbols, DRC and extraction decks |
| Python 3.11 with the klayout and numpy modules | Frast itself |
| ngspice | sizing operating points, benches |
| xschem | netlists and SVG drawings of the generated schematics |
| KLayout | the kit's DRC deck |
| Magic and netgen | extraction and LVS, run by signoff |
| `signoff` | the project's sign-off |

The sign-off is the `signoff` command. Its last line decides: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, which CI prints, and no release is cut while that list holds a row.

## Rule margins

The kit's DRC deck, run by `signoff`, is the sign-off for every rule. `frast rules LAYOUT.gds` measures two of the kit's rules again as margins, so that a designer sees how close a layout comes to them. It reads the layer numbers from the kit's layer table and the values from the rule table of the kit's DRC deck, and it exits with 1 when a margin is negative and with 2 when a layout cannot be read.

- LU.b. Every part of an N+ Activ area outside NWell and PWell.block must lie within 20 um of a substrate tie (P+ Activ outside NWell). The script grows the ties by a 512-corner polygon and searches for the radius that covers all N+ Activ, so it reports the largest distance and the point where it occurs, within 2 nm up to 100 um. The kit's deck only asks that each N+ area come within 20 um of a tie somewhere, so our reading is the stricter one.
- Wide-line spacing. For each of M1.e, M1.f, M2.e to M5.e, M2.f to M5.f and TM2.bR (a recommended rule of the deck), the script finds the lines wider than the rule's width as the kit's deck does, and reports the smallest space to a neighbour over a parallel run above the rule's run, up to 1 um beyond the rule's space. A case with no such line or neighbour says so and has no margin.

## Layout of the repository

| folder | contents |
|---|---|
| `frast/` | the package: kit facts, ngspice and xschem runners, the matching fit, the sizing of mirrors, translinear loops, references, drivers and trims, layout primitives, and the defuzzifier's own generators in `frast/defuzz/` |
| `design/` | the fitted matching `matching.toml` (`frast fit`), the sizing table `sizes.toml` (`frast size`) and the stored operating points in `states/` (`frast states`), all generated and committed |
| `xschem/`, `cells/`, `benches/` | generated schematics and symbols, cell netlists (the LVS reference) and ngspice decks, committed |
| `signoff/` | `defuzz.toml`, the locked limits and `pending` |
| `tests/` | unit tests; `tests/cases/` holds our own inputs, `tests/faults/` the planted faults |
| `doc/` | the design review table, the design notes and the sizing report `sizing.md`, generated by `frast size` |

## Figures

The figures below come from one whole `signoff run signoff/defuzz.toml`, as `make check` runs it, on the extracted netlist of the scalers with parasitics. The run ends SIGNOFF OPEN, because the top is not built, neither the reference nor the multiplier-divider has a layout, and three log rows of the scalers fail, and all of these stand in `signoff/pending`.

| figure | value | limit |
|---|---|---|
| scaler_ratio_tt, worst ratio error at tt | 0.074 % | 0.5 % |
| scaler_ratio_mc (stretch), worst over 40 draws | 0.65 %, 4 of 40 draws over | 0.5 % |
| scaler_release, worst surge over the settled output | 1.250 (fast) | 1.5, the project's own row |
| area of the scalers cell (scalers.area_um2) | 9,344 um2 | none for the cell |
| planted faults caught | ratio4_three_units_drawn (lvs), ratio4_three_units (scaler_ratio_tt), shared_cascode_bias (scaler_release), iy_iw_swapped (md_error_corners) | all |

The rule margins come from `frast rules build/gds/scalers.gds`, as `make rules` runs it in CI. A margin is the measured distance against the kit's value, positive inside the rule.

| rule | what is measured | scalers |
|---|---|---|
| LU.b | largest distance from N+ Activ outside NWell to a substrate tie, against 20 um | nothing to measure, the cell has no N+ Activ outside NWell |
| M2.e | smallest space beside a Metal2 line wider than 0.39 um over a run above 1 um, against 0.24 um | 0.240 um, margin 0.000 um at (119.000, 14.390) |
| M3.e | the same on Metal3 | no neighbour within 1.24 um |
| M1.e, M4.e, M5.e, M1.f to M5.f, TM2.bR | the other wide-line cases | no line wide enough in the cell |

The c1 reference, bias and trim, `cref`, is built at schematic level. The same kind of signoff run holds its schematic netlist to the project's cref rows:

| figure | value | limit |
|---|---|---|
| cref_step_error, worst of tt, slow and fast | 0.0026 steps | 0.1 steps |
| cref_trim_margin, least of tt, slow and fast | 1.143 % | at least 0 |
| cref_startup, cref_release and cref_vce, worst of the three corners | 9.01 us, 1.88 us, 0.711 V | 20 us, at least 1 us, 1.2 V |

The multiplier-divider, `md`, is built at schematic level with QX and QW regulated by their drivers, and md_dc, md_step, md_ratio_step and md_startup hold it, driven by cref, to its rows on the schematic netlists:

| figure | value | limit |
|---|---|---|
| md_error_corners, worst of tt, slow and fast | 0.688 % | 1 % |
| md_error_mc, worst over 40 draws | 0.742 % | 1 % |
| md_error_out_low and md_error_out_high, worst of the three corners | 0.687 % and 0.690 % | 1 % |
| md_vce, worst of the three corners | 0.975 V | 1.2 V |
| md_vce_startup, worst of the three corners over a 10 us ramp of VDD, the project's own row | 1.048 V | 1.2 V |
| md_settle, worst of the three corners | 134 ns | 500 ns |
| md_ratio_settle, worst of the three corners | 0 ns | 500 ns |
| planted fault iy_iw_swapped | caught by md_error_corners | |

The figures of cref and md come from one whole signoff run on 8 cores, at the commit that runs md_step at a largest time step of 2 ns. md_error_mc took a second attempt, with larger trim cells in cref, and the multiplier-divider's design note gives both. The rows cref_copy_error and cref_copy_error_mc went with the sink at node A that they measured, as the c1 reference's design note says. The log_*, state_* and op_match_* rows of cref and md read 0 or held in the same run, and stand in `signoff/pending` only because neither cell is laid out. Three log rows of the scalers fail, as the scalers' design note describes under "Run logs".

The design notes of the scalers, the c1 reference and the multiplier-divider in `doc/` describe the three cells and their figures, and the design review of the defuzzifier lists the review findings and what covers each.

The sizing report in `doc/` is what `frast size` writes beside the sizing table. It gives what the sizing chose for every block of the plan and every budget of the plan recomputed from the fitted matching. Its figures are predictions of the sizing, not signoff figures. In the report as committed, the linear error budget of md_error_mc and the area of the plan's floorplans do not close, and the report says by how much. It also gives the worst of 40 modelled draws for both error rows.

On this machine, `.ci/run` on a clean clone of commit 39a6f43, held to 2 cores with taskset and run with an empty HOME, took 23 min 8 s, against CI's bound of 60 minutes and the plan's 30. In that run the unit tests took 126 s, and the signoff run reported 532 s for spec and 656 s for faults, of which the build of the fault iy_iw_swapped, with its six power-ups, took 407 s. The design notes of cref and md give the time of each bench against the plan's budget.
