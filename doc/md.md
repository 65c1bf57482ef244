# Multiplier-divider

The `md` cell is the npn13G2 translinear loop of the plan. It takes Ix at node A (NUM), Iw at node W (DEN) and the trimmed Iy from `cref`, and sources Iout = Ix Iy / Iw at OUT. `frast schematic` draws it (`xschem/md.sch`, netlisted to `cells/md.spice`, and `build/svg/md.svg`). The cell has no layout yet, and its benches do not all meet their rows, so this note records where it stands.

## Ports

| port | function |
|---|---|
| VDD, VSS | supply and substrate |
| NUM | node A, takes Ix from the scalers and gives Iy back to the sink IA of cref |
| DEN | node W, takes Iw from the scalers |
| Y | QY's collector, takes Iy from IY of cref |
| B, E | bases of QY and QO, and of QW; the nMOS follower tails IDYN and IDWN of cref sink here |
| YF, WF | sources of the pMOS followers; IDYP and IDWP of cref feed them |
| OUT | sources Iout |
| VCPO | cascode bias of the output mirror |
| VCN | gate bias of the clamp at QO's collector |
| READY | bias ready of cref; the power-up clamps are on while it is low |

## Circuit

- QX is 84 npn13G2 diodes on node A. QY is 40 instances from A to Y, QW 56 from VSS to W, and QO 60 from E to the clamp. Every instance has Nx = 1, and each position is its count of separate instances. The counts and the follower sizes are those of the sizing table (`doc/sizing.md`), and K_QX K_QY = K_QW K_QO = 3,360.
- DY and DW are a pMOS follower from the collector, in its own NWell, onto the gate of an nMOS follower that drives the base node. DY is 50/0.5 um for both followers, DW 50/0.5 um pMOS and 10/0.5 um nMOS on a 45 uA tail, which also takes QO's emitter current.
- Y and W carry 3 and 7 hv pMOS capacitors of 10/10 um to VDD, the units rounded up from the drivers' need of 1.08 and 2.90 pF.
- The clamp at QO's collector is 5 repeats of VCN's 6/1 um nMOS diode, one for each 5 uA of the largest Iout, so that its Vgs at 25 uA is the diode's.
- The output mirror is the 1:1 wide-swing cascode of the sizing, two units of eight 6 um chains of one 5 um segment under a 1 um cascode, on VCPO.
- Until READY rises, an inverter turns on three 2/0.5 um nMOS switches that hold Y at node A, W at VSS and QO's collector at node E.

## Benches

| bench | what it runs | figures |
|---|---|---|
| md_dc | cref and md at code 8, Ix = 10 to 50 uA at Iw = 10 uA, calibration; then at the chosen code Ix = 10 to 50 uA with OUT at 1.2 V, at VDD - 0.8 V and at 0.5 V | untrimmed_error_pct, calibration_code, error_pct, error_out_high_pct, error_out_low_pct, vce_max_v |
| md_step | cref and md at code 8, the three steps of the md_settle row in one transient, each 1 us long | settle_ns of the worst step, vce_max_v |
| md_ratio_step | the scalers, cref and md at code 8, h3 0 -> 10 -> 0 uA with 1 ns edges, 2 us for each edge | settle_ns of the worse edge, vce_max_v |

Every bench prints the largest Vce of any npn13G2 of md and cref. The calibration in md_dc is the routine of `frast/calibrate.py`, as control-script lines. The settling time comes from `frast/settle.py`, which `tests/test_settle.py` holds to 4.6 time constants of a known single pole on a rising and a falling edge of different time constants.

A DC sweep of cref and md together needed gmin stepping at every point, even for a step of 1 uA in Ix, at about 5 s a point. We tried KLU and the default solver, pivtol, pivrel, rshunt, itl1, itl2, gminsteps and srcsteps. md alone with ideal biases swept with pivtol = 1e-20, and cref alone swept without stepping. md_dc therefore holds its points in two transients, the calibration's five from the operating point at code 8 and the fifteen at the chosen code from a second operating point. The benches set starting guesses (`.nodeset`) for the eight nodes of the loop. Without them the operating point at the slow corner did not converge, and at tt it took about 1,300 iterations.

## Results

The figures come from single runs of the committed benches on the schematic netlists at tt, slow and fast, with ngspice outside signoff and the corner sections of the specification. md_step and md_ratio_step also run in every signoff run. The 40 draws have not been run.

| figure | tt | slow | fast | limit |
|---|---|---|---|---|
| md_dc untrimmed_error_pct, code 8 | 0.654 | 8.15 | 11.59 | 1 (stretch) |
| md_dc chosen code | 8 | 14 | 1 | |
| md_dc error_pct, OUT at 1.2 V | 0.654 | no figure | 0.117 | 1 |
| md_dc error_out_high_pct, OUT at VDD - 0.8 V | 0.427 | no figure | 0.196 | 1 |
| md_dc error_out_low_pct, OUT at 0.5 V | 0.582 | no figure | 0.373 | 1 |
| md_dc vce_max_v | 0.955 | no figure | 0.939 | 1.2 |
| md_step settle_ns | 131 | no figure | 130 | 500 |
| md_step vce_max_v | 0.984 | no figure | 0.966 | 1.2 |
| md_ratio_step settle_ns | 0 | 0 | 0 | 500 |
| md_ratio_step vce_max_v | 0.947 | 0.967 | 0.929 | 1.2 |

- At the slow corner md_dc's second operating point, at code 14, did not converge, and neither did md_step's first, at Ix = 135 uA and Iw = 50 uA.
- md_ratio_step stays within 1 % through both edges at all three corners. With the drivers of the sizing the lag of the DEN path is small enough that T1 of the top-level review does not show at schematic level.
- signoff runs md_ratio_step on the extracted scalers. With them `signoff sim signoff/defuzz.toml md_ratio_step` gave 0 ns at fast, and at the slow corner its operating point did not converge.
- The pwl of an ngspice B source carries its last slope on past its last point. The first runs of md_dc and md_step ended on an edge, so Ix or Iw kept rising after the last point, and the figures of the last point came out far off (81 % with OUT at 0.5 V, and 990 ns for the third step). Both benches now hold the last value.

Run alone on one core of this machine, md_dc took about 105 to 115 s a run, md_step about 70 s and md_ratio_step about 80 s, against the plan's 8 s and 20 s. md_dc is not listed in `signoff/defuzz.toml` yet, because its 43 runs would take about 80 core-minutes, beyond what CI holds. Its rows stay in `signoff/pending`.

## Open

- md_dc is over its budget by a factor of about 14, and fails at the slow corner.
- md_step and md_ratio_step are over their budget by a factor of about 4, and fail at the slow corner.
- Not built yet: the net current into node A (first review, row 1), the geometric-mean study with a test pair on node B, the sweep of OUT over its compliance, the planted fault iy_iw_swapped, and the 40 draws.
