# Multiplier-divider

The `md` cell is the npn13G2 translinear loop of the plan. It takes Ix at node A (NUM), Iw at node W (DEN) and the trimmed Iy from `cref`, and sources Iout = Ix Iy / Iw at OUT. QX and QW are each regulated by a driver, DX and DW, so their collectors carry exactly Ix and Iw. `frast schematic` draws it (`xschem/md.sch`, netlisted to `cells/md.spice`, and `build/svg/md.svg`). The cell has no layout yet, so its rows run on the schematic netlist. Every net of the netlist keeps the name that the device list of `frast/defuzz/md.py` gives it. The schematic labels a net where it leaves its group of devices and gives it a hidden label inside the group.

## Schematic

We draw md as its loop, on one page of about 2,700 x 1,600 px in `build/svg/md.svg`.

- QY stands over QX on the left and QO over QW on the right, the left half drawn as the mirror image of the right. The bases of QY and QO meet on node B, QY's emitter runs down to QX's base at node P and QO's emitter to QW's base at node E, so the loop QX QY = QW QO reads around the middle of the page. The VSS rail under QX and QW is the loop's ground.
- Each position of the loop is one vector instance, for example `QX[1:84]`, which xschem netlists as `XQX[1]` to `XQX[84]`. No instance carries m=.
- The follower DX sits above node A (NUM) and drives P, DY sits above node Y and drives B, and DW sits above node DEN and drives E. Each node has its compensation capacitors beside it, the clamp MCL sits above QO's collector, and each power-up clamp sits beside the HBT that it shorts, with its gate on ready_n or run_n from the two inverters at the lower left.
- The output mirror is drawn under the loop as two banks of eight chains, the diode side PI and the output side PO. The first chain of a bank shows its names and sizes, and the other seven repeat it with their texts hidden.

The sheet writes the instances in the order of the device list of `frast/defuzz/md.py`, wherever it draws them. The kit's mismatch models give each instance the next random draw in the order of the netlist, so this order decides which device gets which draw. The vectors join only devices that follow each other in the device list, and the multi-chain units of the output mirror stay single instances for that reason. `tests/test_md.py` holds the drawn netlist equal to the device list as a graph, and `tests/test_netlist.py` holds it in the device list's order.

## Ports

| port | function |
|---|---|
| VDD, VSS | supply and substrate |
| NUM | node A, takes Ix from the scalers |
| DEN | node W, takes Iw from the scalers |
| Y | QY's collector, takes Iy from IY of cref |
| P, B, E | bases of QX, of QY and QO, and of QW; the nMOS follower tails IDXN, IDYN and IDWN of cref sink here |
| XF, YF, WF | sources of the pMOS followers; IDXP, IDYP and IDWP of cref feed them |
| OUT | sources Iout |
| VCPO | cascode bias of the output mirror |
| VCN | gate bias of the clamp at QO's collector |
| READY | bias ready of cref; the power-up clamp at Y is on while it is low |
| RUN | high once the scalers' outputs carry current; the other power-up clamps are on while it is low |

## Circuit

- QX is 84 npn13G2 from VSS to node A with their bases on P. QY is 40 instances from P to Y, QW 56 from VSS to W, and QO 60 from E to the clamp. Every instance has Nx = 1, and each position is its count of separate instances. The counts and the follower sizes are those of the sizing table (`doc/sizing.md`), and K_QX K_QY = K_QW K_QO = 3,360.
- DX, DY and DW are a pMOS follower from the collector, in its own NWell, onto the gate of an nMOS follower that drives the base node. DX is a 50/0.5 um pMOS on 2 uA and a 20/0.5 um nMOS on a 20 uA tail, which also takes QY's emitter current, Iy. DY is 50/0.5 um for both followers. DW is a 50/0.5 um pMOS and a 10/0.5 um nMOS on a 45 uA tail, which also takes QO's emitter current. `frast size` chose DX as the cheapest driver on its grid that keeps node A 0.1 V below to 0.4 V above P and keeps 5 uA of tail at the largest Iy.
- Node A carries 2 hv pMOS capacitors of 10/10 um to VDD, set from simulation (see "Compensation at node A"). Y and W carry 3 and 7, the units rounded up from the drivers' need of 1.08 and 2.90 pF.
- The clamp at QO's collector is 5 repeats of VCN's 6/1 um nMOS diode, one for each 5 uA of the largest Iout, so that its Vgs at 25 uA is the diode's.
- The output mirror is the 1:1 wide-swing cascode of the sizing, two units of eight 6 um chains of one 5 um segment under a 1 um cascode, on VCPO.
- Four 2/0.5 um nMOS switches hold the HBTs' collectors during power-up. Until READY rises, one ties Y to B, so that QY is a diode, and DY regulates Y from then on. Until RUN rises, the others tie A to P and W to E, so that QX and QW are diodes, and QO's collector to E. See "Start-up".

## Benches

| bench | what it runs | figures |
|---|---|---|
| md_dc | cref and md: Ix = 50 to 10 uA at Iw = 10 uA and code 8, the calibration, then at the chosen code each Ix from 50 to 10 uA with OUT at 1.2 V, at VDD - 0.8 V and at 0.5 V | untrimmed_error_pct, calibration_code, error_pct, error_out_high_pct, error_out_low_pct, vce_max_v |
| md_step | cref and md at code 8, the three steps of the md_settle row, 1 us each | settle_ns of the worst step, vce_max_v |
| md_ratio_step | the scalers, cref and md at code 8, h3 0 -> 10 -> 0 uA with 1 ns edges, 2 us for each edge | settle_ns of the worse edge, vce_max_v |
| md_startup | the scalers, cref and md while VDD ramps from 0 V in 10 us, every h at 5 uA and OUT at 1.2 V, then the operating point of the stored state | vce_max_v over the whole ramp, op_match_iout_pct, op_match_iy_pct, op_match_net_mv |

- Every bench prints the largest Vce of any npn13G2 of md and cref, each HBT read between its own collector and emitter nets as the device lists give them (`devices.hbt_terminals`). `tests/test_vce.py` holds the terms of every bench against the cell netlists, and a swapped pair or QY read from Y to NUM fails it (design review, R4).
- Every bench also prints its state figures and, through its post script, the counts of its run log (see "Stored operating points").
- The calibration is the routine of `frast/calibrate.py`, as control-script lines. A need beyond the trim's range sets the end code on that side, and the error is measured there. A reading that is no measurement leaves the bench without an error figure.
- The settling time comes from `frast/settle.py`. `tests/test_settle.py` holds it to 4.6 time constants of a known single pole, on a rising and a falling edge of different time constants.
- The stored states of cref and md hold md_dc's first point, Ix = 50 uA, and md_dc moves Ix only downwards from there. With Iy and Iw swapped, as in the planted fault iy_iw_swapped, Iout passes DW's tail on the way up and QW saturates. A DC sweep upwards through that point failed every fallback at slow, while a transient ran smoothly through it and a sweep downwards ran through.
- md_step starts at md_dc's first point and reaches each step's starting point in 200 ns, 1 us before the step. md_ratio_step starts with h3 at 0 uA and the other heights at 2 uA, and its first edge comes at 200 ns.
- A transient that stops early is reported with the time where it stopped, and the bench then prints no settling figure.

The pwl of an ngspice B source carries its last slope on past its last point. A first version of md_dc and md_step drove Ix and Iw from B sources that ended on an edge, and their last figures came out far off (81 % with OUT at 0.5 V, and 990 ns for the third step). The step benches use independent PWL sources, which hold their last value and on whose corners the simulator steps. md_dc moves its inputs as pwl functions of an index source that one DC sweep steps.

## Stored operating points

An operating point of cref and md at full supply does not converge from scratch, and the first benches therefore powered the cells up from 0 V in every run, at a cost of about 34 s of md_dc's 53 s. The benches now start from operating points stored at the end of power-ups, as the plan's section "Verification cost" lays down.

- `make` runs `frast states`. For each group of cells that a bench instantiates (cref; cref and md; the scalers, cref and md with h3 at 0 uA and the other heights at 2 uA for md_ratio_step; the same with every h at 5 uA for md_startup) it runs one power-up at tt, slow and fast at 27 C. The groups of md hold md_dc's first point, Ix = 50 uA at Iw = 10 uA. VDD ramps from 0 V in 2 us at a reltol of 1e-5, the inputs follow from 5 us on, and from 14 us the trim walks through its 16 codes in a Gray cycle, one bit at a time, each code held 3 us.
- `design/states/GROUP.nodeset` holds the voltage of every cell-level net at the end of each code's hold, 77 nets for cref, 100 for cref and md and 205 with the scalers. A net that moves by less than 0.1 mV over the codes is one value, and any other is a table on the code parameter `trim_code`. The conditions are told apart by vdd and by `state_temperature`. A bench assumes 27 C, the temperature of every stored condition today, when ngspice reads it, and a run at another temperature sets `state_temperature` from `$temp` with `alterparam` and resets. A run whose conditions have no stored state stops with a message and gives no figure.
- Each file carries a sha256 of the normalized netlists, power-up decks and ngspice settings that made it. `make` powers a group up again only when that digest changes, so a clean clone of an unchanged design runs no power-up. The files are generated views, and signoff compares them with the built ones.
- A bench makes its operating point from the stored state, and its inputs move inside one DC sweep of an index source. A code change goes through `alterparam trim_code` and `reset`, and a new operating point from that code's state. Each reset reads the kit's model libraries again, 1.3 to 2 s of the run, so a bench is read at the first code that it needs. The trim inputs are functions of `trim_code`, so no trim bit is ever swept through mid-rail. A step starts from the operating point, without uic.
- The post script `python3 -m frast.runlog` counts, in each run log, nodeset warnings, gmin stepping, source stepping, singular-matrix warnings and transient operating points, and prints each count as a figure that an own row (log_*) holds to 0. A log without the bench's last line "run complete" fails it.
- Each bench keeps, over all of its analyses, the least share of VDD on bias ready, the highest voltage of cref's start-up kick and the highest gate voltage of md's power-up clamps, held by own rows (state_*) to at least 0.9 of VDD and at most 0.2 V.
- md_startup and cref_startup keep the ramp from 0 V, and at its end compare Iout, Iy and every stored net with the operating point of the stored state in the same run, held by own rows (op_match_*) to 0.05 % and 1 mV, also in 3 fixed draws of md_startup. The ramp runs before a stored state is chosen, when every nodeset is 0 V. With the state of the run's conditions chosen first, ngspice also applied the nodesets to the uic transient, and cref_startup's settling time came out 10.85 us against 11.31 us at tt.

A name in a states file that the netlist does not hold makes ngspice warn, which the log rows count, and where the bench resets, ngspice then stops with a syntax error and the run gives no figure (`tests/test_cref.py`, on a copy of cref_dc). Every layout labels its nets with their schematic names, so the states apply after extraction. In the signoff run below, md_ratio_step ran on the extracted scalers with no nodeset warning.

The DC benches run at a reltol of 1e-5, since at the default of 1e-3 Newton stopped up to 0.07 % of full scale short of the answer at 1e-4 and below, and at 1e-4 md_dc's error at slow came out 0.044 % of full scale high. The step benches run at 1e-3.

- md_dc and md_step use ngspice's default sparse solver, which ran md_dc in 6.2 s against 10.1 s with KLU, with the same figures to six digits. With KLU the operating point of the planted fault iy_iw_swapped failed every fallback, and signoff voids a run with an ngspice error.
- md_step runs with a largest time step of 2 ns, which is also the grid on which its settling times are read. Its slowest step decays with a time constant of about 33 ns, and a largest step of 20 ns damped that decay in the solver.
- md_ratio_step runs with KLU and a largest time step of 5 ns. With 20 ns, the h3 step on the extracted scalers stopped at tt about 240 ns after the rising edge, as scaler 3's input unit turns on, on a time step too small in QCN2 of cref. Whether it stopped changed with the order of the nodes between two extractions of the same layout, with KLU at 1e-3 and 1e-4 and with the default solver at 1e-4. With 5 ns both extractions ran through at tt and fast.
- md_startup runs with KLU, which ran its ramp in 46.7 s against 53.9 s.

## Start-up

The power-up clamps keep every HBT within 1.2 V from collector to emitter while VDD ramps from 0 V in 10 us or more slowly. A 1 us ramp takes QW and QY over 1.2 V at the temperature crossings. The clamps let go in an order that keeps the loop in regulation (design review, R3).

- Until bias ready rises, MHY ties Y to B, so QY is a diode. Iy is off until then. From bias ready on, DY regulates Y.
- Until RUN rises, MHA ties A to P and MHW ties W to E, so QX and QW are diodes, and MHO ties QO's collector to E. cref raises RUN once VCP_OUT has fallen far enough for the scalers' outputs to carry current, so NUM and DEN already flow into the diodes QX and QW when they are let go, and A and W start from about a Vbe.
- The compensation capacitors are gates to VDD, so the ramp lifts A, Y and W through them unless a clamp holds them. RUN must therefore be low while VDD is low, which a weak pull-down in cref's detector sees to.

md_startup runs the scalers, cref and md through the specification's 10 us ramp with every h at 5 uA and OUT at 1.2 V, and reads every HBT's Vce over the whole run (project row md_vce_startup, 1.2 V at tt, slow and fast). The attempts, each a run of md_startup at tt, slow and fast:

1. The clamps of the first build, all released at bias ready, with W held at VSS: Vce of QO reached 1.50 V at tt in the review of the regulated QX (R3).
2. All four clamps released at RUN, with A and W held at VSS and Y at P: 1.58, 1.57 and 1.61 V, QO at the release. W starts from VSS, and while it charges DW pulls E down under QO's collector.
3. The clamps as diodes (A to P, Y to B, W to E) and QO's collector at E, all released at RUN: 1.13, 1.20 and 1.08 V. At slow QO reached 1.204 V, since B was still low when RUN came and QO's collector rose to the clamp's idle level. Before that, RUN was high below about 1.4 V of VDD, and QW reached 1.20 V from the coupling of C_W to VDD, which the weak pull-down in cref's detector removed.
4. As attempt 3 with Y released at bias ready: see the results below.

`make studies` runs md_startup's ramp alone also at the four crossings, which have no stored states. From `frast study` on the committed netlists:

| condition | largest Vce through the ramp, V |
|---|---|
| tt | 0.993 |
| slow | 1.049 |
| fast | 0.945 |
| slow_cold | 1.197 |
| fast_hot_low | 0.882 |
| slow_mos_low_res | 1.071 |
| fast_mos_high_res | 0.949 |

At slow_cold the margin is 3 mV. QW reaches it at about 1.4 V of VDD, before bias ready, where the clamps' gates at VDD hardly turn the 2/0.5 um switches on at -40 C and C_W lifts W. QY comes next at 1.18 V, the same way. This is a crossing outside CI, and it is the first thing to improve in this cell, for example with the compensation capacitors as gates to VSS in accumulation, which the ramp does not lift.

## Compensation at node A

The stability rule of the plan asks 14.2 pF at node A, which makes the NUM path lag the DEN path in the h3 step (design review, R2). C_A is set from simulation between two bounds instead: the DX step of md_step (Ix 135 -> 150 uA at Iw = 50 uA, DX's fastest point) must settle without ringing, and the h3 step through the built scalers (md_ratio_step) must settle within 500 ns. `make studies` runs both with other numbers of 10/10 um capacitor units at A, at tt, slow and fast (settling in ns, the DX step alone and md_ratio_step's worse edge):

| units at A | DX step | h3 step, tt | slow | fast |
|---|---|---|---|---|
| 1 | 50 to 52 | 0 | 0 | 0 |
| 2 | 50 to 52 | 0 | 0 | 0 |
| 4 | 50 to 52 | 0 | 90 | 0 |
| 8 | 50 to 52 | 110 | 295 | 0 |
| 33, the rule's ask | 50 to 52 | 645 | 660 | 630 |

At the four crossings `make studies` makes stored states of the step benches' groups at that crossing alone, since slow_mos_low_res shares vdd and temperature with slow, and runs md_step and md_ratio_step with the committed two units:

| crossing | DX step | md_step, worst step | md_ratio_step, worse edge |
|---|---|---|---|
| slow_cold | 42 | 112 | no figure |
| fast_hot_low | 62 | 180 | no figure |
| slow_mos_low_res | 48 | 126 | 0 |
| fast_mos_high_res | 54 | 138 | 0 |

At slow_cold and fast_hot_low the operating point of md_ratio_step from its stored state failed every fallback of ngspice (singular matrices at DEN, E and QW's base), while md_step's converged from the same kind of state. The h3 step at the two temperature crossings is therefore not measured yet, and `todo:study:crossings` stays open for it.

The figures of both tables come from the step studies of `frast study` alone, run at the commit that runs md_step at a largest time step of 2 ns.

The DX step settles in 50 to 52 ns with 1 to 33 units alike, and at tt it reaches its final value without overshoot with 0 to 33 units, so neither bound of the DX step binds on the schematic. We take two units, 0.85 pF, which keeps room for the capacitance that the drawn node P will add to the follower's pole. With 33 units the h3 step failed as the review found with 37. Frast's lag model takes the NUM path as C_A over QX's gm times the gain of DX's follower chain, and then C_Y over QY's degenerated gm. `tests/test_md.py` holds it to the Elmore delay of node B after a 1 % step of Ix at Ix = 30 uA (8.9 ns from the model against 9.9 ns simulated).

## Results

The rows come from one whole `signoff run signoff/defuzz.toml` on the schematic netlists of md and cref and the extracted scalers, with the benches from stored operating points, at the commit that runs md_step at a largest time step of 2 ns. The 40 draws run at tt.

| row | tt | slow | fast | 40 draws | limit |
|---|---|---|---|---|---|
| md_error_corners, error_pct | 0.688 | 0.192 | 0.168 | | 1 % of 25 uA |
| md_error_mc, error_pct | | | | 0.742 worst, mean 0.386 | 1 % of 25 uA |
| md_error_out_low, OUT at 0.5 V | 0.687 | 0.193 | 0.170 | | 1 % of 25 uA |
| md_error_out_high, OUT at VDD - 0.8 V | 0.690 | 0.189 | 0.165 | | 1 % of 25 uA |
| md_error_untrimmed (stretch), code 8 | 0.790 | 7.926 | 11.650 | | 1 % of 25 uA |
| md_vce, vce_max_v | 0.955 | 0.975 | 0.939 | | 1.2 V |
| md_vce_startup, vce_max_v over the whole ramp | 0.992 | 1.048 | 0.942 | | 1.2 V |
| md_settle, settle_ns | 132 | 134 | 130 | | 500 ns |
| md_ratio_settle, settle_ns | 0 | 0 | 0 | | 500 ns |

- The calibration chose code 7 at tt, 14 at slow and 1 at fast, so one code is left to each end at the extreme corners. cref_dc gives a range of 11.12 % down and up against a need of 9.97 %, 3.5 sigma of the sizing's gain spread. At slow and fast the untrimmed error of 7.9 and 11.7 % of full scale is the corner shift of c1, which the trim takes to 0.19 and 0.17 %.
- The third step of md_step, Iw 5 -> 6 uA at Ix = 5 uA, is the slowest, since QW's transconductance is least there.
- md_ratio_step stays within 1 % on both edges at every corner.
- In every bench of cref and md the log rows read 0 and the state rows held, at the corners and in the draws. The end of md_startup's ramp matched the stored state within 3e-7 % on Iout and Iy and within 0.07 uV on every net, in the draws as well.
- The planted fault iy_iw_swapped, which swaps Y and DEN on md's pins, read 123 to 139 % of full scale in md_dc at the three corners (own run of the fault's views) and failed md_error_corners in the signoff run.
- md_error_mc took two attempts with the sink at node A, each with the 40 draws of a whole signoff run:
  1. Trim cells of 1/2 um nMOS in weak inversion at 74 nA: 2 of 40 draws over 1 %, the worst at 1.343 % (draw 2, code 5). The error at the chosen code exceeded the calibration's prediction, which uses the designed step table, by more as the code lay further from 8, so the excess was the mismatch of the DAC's bit cells against the table.
  2. Trim cells of 0.3/30 um in moderate inversion: the worst of 40 at 0.821 %.
  With QX regulated, one cascode for each group of DAC cells and the one copy into Y, the worst of the 40 draws is 0.742 %. The sizing report gives the worst of 40 modelled draws beside its linear budget (design review, A2): a median worst of 0.77 %.

With QX regulated, QX's collector carries Ix and nothing else reaches node A but the gates of DX and of the capacitors and the switch MHA, which is off. `tests/test_md.py` reads the collector currents of the schematic's QX instances at md_dc's first point after calibration (Ix = 50 uA) from a copy of the netlist that names them without brackets, since ngspice reads no device vector whose name holds brackets. The net current into node A besides Ix is 0.0018 to 0.0019 % of Iy at tt, slow and fast, and QX's collectors carry Ix within 2e-6. Before QX was regulated, the same test read 0.09 to 0.23 %, mostly QY's base current.

### Against the power-up benches

This comparison was made before QX was regulated, on the cells of its time. The signoff run of e674fd7 ran the same rows with benches that powered the cells up in every run. The rows of md moved by at most 0.004 % of full scale (md_error_out_high at tt, 0.738 to 0.741), the worst of the 40 draws by 0.002 %, and md_vce not at all in its printed digits. md_settle moved by 5 ns, one step of the settling reader, and md_ratio_settle at slow from 100 to 80 ns, with the largest time step now 5 ns against 20 ns.

md_dc was also run once at tt and at slow outside signoff, each bench with the netlists of its own commit: the bench of e674fd7 (`git show e674fd7:benches/md_dc.sp`) with the cells of e674fd7, and the committed bench with the committed cells and states, both through `frast.ngspice.run` after `frast.defuzz.studies.at_corner`.

| run | chosen code | error_pct | untrimmed_error_pct, code 8 |
|---|---|---|---|
| tt, e674fd7 power-up bench | 8 | 0.7397 | 0.7401 |
| tt, stored states | 7 | 0.7385 | 0.7411 |
| slow, e674fd7 power-up bench | 14 | 0.0467 | 8.0593 |
| slow, stored states | 14 | 0.0472 | 8.0601 |

At tt the errors at the chosen codes differ by 0.0012 % of full scale, and the errors at code 8 by 0.0010 %. The calibration's predicted errors at codes 7 and 8 lie within 0.001 % of each other there, so the two benches chose neighbouring codes. At slow both chose code 14, and the errors differ by 0.0005 %.

## Studies

`make studies` (`frast study`) runs two decks outside signoff at tt, slow and fast, with the netlists of `build/cells` and the stored states of `build/design/states`. It also runs the compensation and start-up studies above, md_startup's ramp at the crossings and the step benches at the crossings from states of their own.

- md_mean hangs a test pair from node B, 56 instances with their collectors at 1.6 V over 60 diode instances, so that it carries Iz = sqrt(Ix Iy), as in the published geometric-mean circuit (Design of an analog defuzzifier in CMOS technology, section 2.3). It holds Ix at 5, 10, 20, 50, 100 and 150 uA with Iw = 50 uA.
- md_compliance holds OUT at 1.2, 1.0, 0.5, 1.5 and 2.0 V and at VDD - 0.8 V, at Ix = 10 and 50 uA with Iw = 10 uA and code 8, and gives the shift of Iout from its value at 1.2 V.

The figures come from one `make studies` at commit eb4dbde.

| study | tt | slow | fast |
|---|---|---|---|
| md_mean, worst Iz - sqrt(Ix Iy), % of sqrt(150 uA x 5 uA) | 0.022 | 0.058 | 0.022 |
| md_compliance, worst shift of Iout from OUT at 1.2 V, % of 25 uA | 0.002 | 0.002 | 0.003 |

The published circuit gives an error under 0.4 % of full scale for its geometric mean (the same paper, section 3). The loop of npn13G2 follows the geometric mean far closer, as the exponential law makes it exact, and the output mirror keeps Iout within 0.01 % of full scale over the whole compliance.

## Cost

The times come from the run folders of one whole `signoff run` at the commit that regulates QX, on 8 cores with up to eight runs side by side, so they are not the 2-core CI times of the plan's budget table. md_step's times come from the run at the commit that sets its largest time step to 2 ns. A run's time is from the writing of its deck to the last line of its log.

| bench | runs | time of one run | plan's budget |
|---|---|---|---|
| md_dc | 43 | 2.7 to 3.7 s at the corners, 4.3 s mean and 6.7 s worst over the 40 draws | 6 s |
| md_step | 3 | 25.3 to 30.3 s | 15 s |
| md_ratio_step | 3 | 15.9 to 20.8 s | 15 s |
| md_startup | 6 | 61.7 to 63.1 s at the corners, 58.7 s mean over the 3 draws | none; cref_startup has 40 s |
| build of the fault iy_iw_swapped, with nine power-ups | 1 | 237 s | 100 s a power-up |

- md_startup now ramps the scalers with cref and md, which took it from about 42 s to about 60 s a run. The plan's table has no line for it.
- The fault iy_iw_swapped changes md's netlist, so its build powers up the three groups that hold md, at three corners each. Before the start-up bench took the scalers, that was six power-ups.
- md_step needs its largest time step of 2 ns to resolve its slowest step (see "Stored operating points"). With 20 ns it took 6.1 to 8.0 s a run in the signoff run at the commit that regulates QX.
- md_ratio_step needs its largest time step of 5 ns to run through the turn-on of scaler 3's input unit (see "Stored operating points"). With 20 ns it stopped in one of two extractions at tt and at fast.
- In the CI run of 39a6f43 on 2 cores md_dc took 8.1 to 13.9 s at the corners and 4.9 s mean over the draws. md_dc reads the kit's model libraries twice, once with the deck and once at the reset for the chosen code, at 1.3 to 2 s each.

md_step, md_ratio_step and the power-ups stay over the plan's budget, and `signoff/pending` holds them in `todo:check:bench_speed`.
