# Multiplier-divider

The `md` cell is the npn13G2 translinear loop of the plan. It takes Ix at node A (NUM), Iw at node W (DEN) and the trimmed Iy from `cref`, and sources Iout = Ix Iy / Iw at OUT. `frast schematic` draws it (`xschem/md.sch`, netlisted to `cells/md.spice`, and `build/svg/md.svg`). The cell has no layout yet, so its rows run on the schematic netlist. Every net of the netlist keeps the name that the device list of `frast/defuzz/md.py` gives it. The schematic labels a net where it leaves its group of devices and gives it a hidden label inside the group.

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
- DY and DW are a pMOS follower from the collector, in its own NWell, onto the gate of an nMOS follower that drives the base node. DY is 50/0.5 um for both followers. DW is a 50/0.5 um pMOS and a 10/0.5 um nMOS on a 45 uA tail, which also takes QO's emitter current.
- Y and W carry 3 and 7 hv pMOS capacitors of 10/10 um to VDD, the units rounded up from the drivers' need of 1.08 and 2.90 pF.
- The clamp at QO's collector is 5 repeats of VCN's 6/1 um nMOS diode, one for each 5 uA of the largest Iout, so that its Vgs at 25 uA is the diode's.
- The output mirror is the 1:1 wide-swing cascode of the sizing, two units of eight 6 um chains of one 5 um segment under a 1 um cascode, on VCPO.
- Until READY rises, an inverter turns on three 2/0.5 um nMOS switches that hold Y at node A, W at VSS and QO's collector at node E.

## Benches

| bench | what it runs | figures |
|---|---|---|
| md_dc | cref and md: Ix = 10 to 50 uA at Iw = 10 uA and code 8, the calibration, then at the chosen code Ix = 10 to 50 uA with OUT at 1.2 V, at VDD - 0.8 V and at 0.5 V | untrimmed_error_pct, calibration_code, error_pct, error_out_high_pct, error_out_low_pct, vce_max_v |
| md_step | cref and md at code 8, the three steps of the md_settle row, 1 us each | settle_ns of the worst step, vce_max_v |
| md_ratio_step | the scalers, cref and md at code 8, h3 0 -> 10 -> 0 uA with 1 ns edges, 2 us for each edge | settle_ns of the worse edge, vce_max_v |

- Every bench prints the largest Vce of any npn13G2 of md and cref.
- The calibration is the routine of `frast/calibrate.py`, as control-script lines. A need beyond the trim's range sets the end code on that side, and the error is measured there. A reading that is no measurement leaves the bench without an error figure.
- The settling time comes from `frast/settle.py`. `tests/test_settle.py` holds it to 4.6 time constants of a known single pole, on a rising and a falling edge of different time constants.
- md_step powers up as md_dc does, starts at md_dc's first point and reaches each step's starting point in 200 ns, 1 us before the step.

A DC sweep of cref and md together needed gmin stepping at every point, even for a step of 1 uA in Ix, at about 5 s a point. We tried KLU and the default solver, pivtol, pivrel, rshunt, itl1, itl2, gminsteps and srcsteps. md alone with ideal biases swept with pivtol = 1e-20, and cref alone swept without stepping. The operating point at full supply converged only with starting guesses (`.nodeset`) for the eight nodes of the loop, and even then not in 4 of 40 draws of md_dc, nor at the slow corner for md_ratio_step with the extracted scalers and for md_step once the trim cells were enlarged. All three benches therefore power the cells up:

- VDD ramps from 0 V in 2 us, at a reltol of 1e-5, because at 1e-4 the ramp stopped on a time step too small in QX at the fast corner and in one draw. The benches set reltol back to 1e-3 at 7.5 us.
- The inputs rise from 5 us on, once bias ready is up, and md_dc's first point starts at 8 us. md_ratio_step's first edge comes at 14 us, after cref has released VCP_OUT and the scalers' outputs have settled.
- md_dc holds each point for 400 ns and reads it 10 ns before the next. After the calibration's five points the control script stops the transient, sets the code and resumes, and the copies of Iy get 4 us to settle at the new code. Errors read with 4 and with 6 us agreed within 0.001 % of full scale.
- A transient that stops early is reported with the time where it stopped, and the bench then prints no error or settling figure.
- vce_max_v covers the points and the steps only. With the 2 us ramp cref's bias ready rose at about 1.6 V, before the drivers can regulate, and Vce reached 1.47 V at QO and 1.45 V at QW during the ramp. The startup rows of the top judge the specification's 10 us ramp.

The pwl of an ngspice B source carries its last slope on past its last point. A first version of md_dc and md_step drove Ix and Iw from B sources that ended on an edge, and their last figures came out far off (81 % with OUT at 0.5 V, and 990 ns for the third step). The benches now use independent PWL sources, which hold their last value and on whose corners the simulator steps.

## Results

The rows come from one whole `signoff run signoff/defuzz.toml` on the schematic netlists of md and cref and the extracted scalers, except md_settle, which comes from runs of the committed md_step outside signoff after it was changed to power up, and md_ratio_settle, from `signoff sim signoff/defuzz.toml md_ratio_step` at each corner. The 40 draws run at tt.

| row | tt | slow | fast | 40 draws | limit |
|---|---|---|---|---|---|
| md_error_corners, error_pct | 0.740 | 0.047 | 0.177 | | 1 % of 25 uA |
| md_error_mc, error_pct | | | | 0.819 worst, mean 0.419 | 1 % of 25 uA |
| md_error_out_low, OUT at 0.5 V | 0.741 | 0.047 | 0.179 | | 1 % of 25 uA |
| md_error_out_high, OUT at VDD - 0.8 V | 0.738 | 0.047 | 0.175 | | 1 % of 25 uA |
| md_error_untrimmed (stretch), code 8 | 0.740 | 8.059 | 11.656 | | 1 % of 25 uA |
| md_vce, vce_max_v | 0.955 | 0.975 | 0.939 | | 1.2 V |
| md_settle, settle_ns | 120 | 125 | 120 | | 500 ns |
| md_ratio_settle, settle_ns | 0 | 100 | 0 | | 500 ns |

- The calibration chose code 8 at tt, 14 at slow and 1 at fast, so one code is left to each end at the extreme corners. cref_dc gives a range of 11.09 % down and 11.11 % up against a need of 9.97 %, 3.5 sigma of the sizing's gain spread. At slow and fast the untrimmed error of 8.1 and 11.7 % of full scale is the corner shift of c1, which the trim takes to 0.047 and 0.177 %.
- In md_step the three steps settled in 50, 40 and 130 ns at tt in the signoff run of d1c4346, before md_step powered up; the third set the figure. The third, Iw 5 -> 6 uA at Ix = 5 uA, is the slowest, since QW's transconductance is least there.
- md_ratio_step stays within 1 % on the rising edge at every corner. With the drivers of the sizing the lag of the DEN path is small enough that T1 of the top-level review does not show at schematic level.
- md_error_mc took two attempts, each with the 40 draws of a whole signoff run:
  1. Trim cells of 1/2 um nMOS in weak inversion at 74 nA: 2 of 40 draws over 1 %, the worst at 1.343 % (draw 2, code 5). The error at the chosen code exceeded the calibration's prediction, which uses the designed step table, by more as the code lay further from 8: by 0.00 % at code 8, by 0.13 % on average two codes away and by 0.31 % four codes away, up to 0.91 %. A gain trim takes out everything that scales the output, so the excess was the mismatch of the DAC's bit cells against the table. A hand estimate (A_VT of 7 mV um over the root of 2 um2, times a gm/ID near 21 /V from an operating point) puts the spread of one cell's current near 10 %.
  2. Trim cells of 0.3/30 um in moderate inversion, about 1.1 % by the same estimate: the worst of 40 at 0.819 %, as in the table. The step error and the trim margin of cref stayed as they were (cref's design note).

The net current into node A besides Ix, QY's emitter current less the sink, is 0.135 % of Iy at tt, 0.222 % at slow and 0.086 % at fast at md_dc's last point after calibration (`tests/test_md.py`, which reads the emitter currents of the schematic's QY instances). About 0.14 % of it is QY's base current at a current gain near 730.

## Studies

`make studies` (`frast study`) runs two decks outside signoff at tt, slow and fast, with the netlists of `build/cells`.

- md_mean hangs a test pair from node B, 56 instances with their collectors at 1.6 V over 60 diode instances, so that it carries Iz = sqrt(Ix Iy), as in the published geometric-mean circuit (Design of an analog defuzzifier in CMOS technology, section 2.3). It holds Ix at 5, 10, 20, 50, 100 and 150 uA with Iw = 50 uA.
- md_compliance holds OUT at 1.2, 1.0, 0.5, 1.5 and 2.0 V and at VDD - 0.8 V, at Ix = 10 and 50 uA with Iw = 10 uA and code 8, and gives the shift of Iout from its value at 1.2 V.

| study | tt | slow | fast |
|---|---|---|---|
| md_mean, worst Iz - sqrt(Ix Iy), % of sqrt(150 uA x 5 uA) | 0.023 | 0.059 | 0.022 |
| md_compliance, worst shift of Iout from OUT at 1.2 V, % of 25 uA | 0.004 | 0.002 | 0.007 |

The published circuit gives an error under 0.4 % of full scale for its geometric mean (the same paper, section 3). The loop of npn13G2 follows the geometric mean far closer, as the exponential law makes it exact, and the output mirror keeps Iout within 0.01 % of full scale over the whole compliance.

## Cost

One run at tt on one core of this machine (taskset), with ngspice outside signoff and the schematic netlists:

| bench | time of one run | plan's budget |
|---|---|---|
| md_dc | 46 s | 8 s |
| md_step | 26 s, before it powered up; about 50 s since, in three runs side by side | 20 s |
| md_ratio_step | 59 s | 20 s |

All three are over the plan's budget ("Verification cost"), md_dc by a factor of about 6. md_dc simulates 8 us of power-up, 2 us of calibration points, the 4 us wait after the code change and 6 us of points, and md_ratio_step 14 us of power-up before 4 us of steps. We have not timed the parts apart. A signoff run spends about 40 core-minutes on the md benches (43 runs of md_dc, 3 each of md_step and md_ratio_step, and the fault iy_iw_swapped). The plan asks for benches within budget before the next block; the faster bench is still to come.
