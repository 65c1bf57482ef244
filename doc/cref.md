# c1 reference, bias and trim

The `cref` cell makes c1 and every bias of the defuzzifier from one self-biased npn13G2 core. It trims c1 with a 4-bit binary-weighted current DAC and hands the trimmed Iy to the multiplier-divider once, as a source into Y. With QX regulated by its driver DX, QY's emitter current flows into DX's follower tail, so node A needs no sink. `frast schematic` draws it (`xschem/cref.sch`, netlisted to `cells/cref.spice`, and `build/svg/cref.svg`). The cell has no layout yet. Every net of the netlist keeps the name that the device list of `frast/defuzz/cref.py` gives it. The schematic labels a net where it leaves its group of devices and gives it a hidden label inside the group.

## Schematic

We draw cref in three columns on one page of about 6,500 x 3,900 px in `build/svg/cref.svg`.

- The first column holds the core, its amplifier and start-up, and the bias circuits: the bias lines and follower sinks, the cascode and clamp biases of md and the scaler cascode biases, bias ready and RUN.
- The second column holds the core mirror PM with its twelve one-chain copies on the gate line pg and the cascode line VCP_IN, each output labelled under its column, then the trim reference, the base cells and the bits T0 and T1.
- The third column holds the DAC's sum PS and the copy PY into Y as banks of chains, and the bits T2 and T3. The first chain of a bank shows its names and sizes, and the others repeat it with their texts hidden.

The parallel devices of a position, such as the DAC's unit cells `MDR_unit[1:67]`, the core's `QA[1:4]` and `QB[1:14]` and the start-up's series stack `MSU_PULL[1:4]` on buses, are each one vector instance. As in md, the instances keep the order of the device list, so each mismatch draw goes to the same device as before, and the multi-chain copies stay single instances (the multiplier-divider's design note, under Schematic).

## Ports

| port | function |
|---|---|
| VDD, VSS | supply and substrate |
| T0 to T3 | trim code at CMOS levels, T3 the MSB |
| IY | trimmed Iy, sourced into QY's collector Y |
| VCP_IN | cascode bias of the scalers' input units, about VDD - 2.1 V, biased at all times |
| VCP_OUT | cascode bias of the scalers' output units, held at VDD until bias ready, then released |
| VCPO | cascode bias of the output mirror, about VDD - 1.5 V |
| VCN | gate bias of the clamp at QO's collector, an nMOS diode over two npn13G2 diodes |
| IDXN, IDYN, IDWN | nMOS follower tails of DX, DY and DW, sunk |
| IDXP, IDYP, IDWP | pMOS follower currents of DX, DY and DW, sourced |
| READY | bias ready, high once VDD is above the driver stack and the core runs |
| RUN | high once VCP_OUT has fallen far enough for the scalers' outputs to carry current |

## Core

The core is the one that `frast size` chose (`doc/sizing.md`). QA is 4 npn13G2 of Nx = 1 and QB 14 of Nx = 10, each a diode. R1A lies across QA, R1B across R2 in series with QB, all rppd, so the branch current is Vbe/R1 + dVbe/R2. A pMOS pair on A and B with an nMOS mirror load holds the two nodes equal. Its output drives an nMOS that sets the current of the master unit of the core mirror, and the mirror copies that current into A, B, the amplifier's tail and every bias. The mirror units are cascoded from VCP_IN. Four nMOS gate capacitors at the amplifier's output make it the dominant pole. With one of them the loop oscillated in a transient of the first build.

A Banba core also rests where both diodes are off and R1A and R1B carry a small equal current. The start-up therefore watches node A. While A is below about a Vbe, a weak pull-up of four long pMOS in series holds node su high, and su pulls the master's gate, VCP_IN and the bias-ready detector down. Once A reaches its working point, two nMOS on A pull su low and the kick lets go.

## Trim

One core unit feeds the reference of the DAC, 67 trim cells and one of half the width to length, so that the reference holds base + 7.5 cells and the design centre lies half-way between codes 7 and 8. Each cell is a 0.3/30 um nMOS in moderate inversion at 74 nA. The cells of a group (the reference, the base, each bit) share one cascode of the group's width on a common cascode bias, as the layout will draw a group as 0.3 um Activ stripes under one gate (design review, A2), and the half cell is 0.3/60 um under a 0.5/1 um cascode. Cells of 1/2 um in weak inversion came first. Their mismatch, about 10 % of a cell's current by a hand estimate from A_VT and gm/ID, moved each code's step away from the designed table and missed md_error_mc (the multiplier-divider's design note). A 0.3/30 um cell spreads by about 1.1 % by the same estimate. The DAC is 60 base cells and 1, 2, 4 and 8 cells for T0 to T3. A cell that is off steers its current to VDD through a second switch, driven by an inverter of its T input, so that no node floats. The whole sum passes an enable switch on READY, and while READY is low the sum goes to VDD too.

The sum flows out of a cascoded pMOS diode of two chains, each of two 6/9 um segments under a 6/1 um cascode, and one copy of that unit is the source into Y. The copy's mismatch is a gain error, which the trim takes out with the loop's, so the pair is a quarter of the four chains of four segments that matched it to the sink at node A before QX was regulated.

The bias and trim devices of the cell come from a rules table of the sizing, `CREF_RULES` in `frast/defuzz/sizing.py`, chosen from operating points at tt, and not from a search. `frast size` writes them into the `[cref]` table of `design/sizes.toml` with the follower outputs from the drivers' table.

## Bias lines and bias ready

- VCP_IN is two diode-connected 10/1.5 um pMOS in series from VDD on a 5 uA sink.
- VCP_OUT is the same stack at a fifth of the width on a 1 uA sink. A pMOS switch on READY holds it at VDD, and three 10/10 um pMOS capacitors to VDD set its fall when READY rises (design review, A5; eight gave a release of 4.9 to 6.0 us).
- VCPO is one 2/4 um pMOS diode on 5 uA.
- VCN is a 6/1 um nMOS diode over two npn13G2 diodes of Nx = 1, fed 5 uA from a core unit.
- Bias ready compares VDD with a replica of the driver stack, two 10/1 um nMOS diodes on 1 uA. A 10/1 um pMOS from a 2 uA source, with that stack on its gate, pulls its drain up against a 1 uA sink once VDD is high enough, and two inverters give READY.
- RUN tells md that NUM and DEN carry current (design review, R3). Two 10/1 um pMOS in series from VDD, the lower one with its gate on VCP_OUT, pull a node up against a 1 uA sink once VCP_OUT has fallen about two thresholds below VDD, where the scalers' output cascodes conduct, and two inverters give RUN. A 0.3/30 um nMOS with its gate on VDD holds that node low while VDD is too low for the bias sink. Without it RUN came out high below about 1.4 V of VDD in a first version, the clamps of md were off there, and the compensation capacitors to VDD lifted DEN to 1.2 V over VSS.

## Benches

| bench | what it runs | figures |
|---|---|---|
| cref_dc | the operating point of every trim code from its stored state, codes 0 to 15 | step_pct, step_error_steps, range_low_pct, range_high_pct, correction_pct, need_pct, trim_margin_pct |
| cref_startup | VDD ramp from 0 V in 10 us at code 8, and the end of the ramp at 40 us against the operating point of the stored state | settle_us, release_us, ready_vdd_v, vce_max_v, op_match_iy_pct, op_match_net_mv |

In both benches the outputs work into loads that follow VDD up and reach their working voltages from 3.0 V on: Y at 1.6 V, the DX base P at 0.65 V, the DY base at 1.3 V, the DW base at 0.65 V and the pMOS follower outputs 1 V below VDD.

The benches start from the operating points stored for cref alone (`design/states/cref.nodeset`), made and checked as the multiplier-divider's design note describes under "Stored operating points". Each code is its own operating point, reached through `alterparam trim_code` and `reset`. The step error is the largest difference of a step of the source into Y from the mean step, in mean steps. The need is the larger of the correction of this corner's c1 shift and 3.5 times the gain sigma of the sizing, and the trim margin is the range left beyond it on either side. The benches run gear with KLU at a reltol of 1e-5. The ramp of cref_startup needs 1e-5 to pass the npn13G2 diodes of VCN.

## Results

The figures come from one whole `signoff run signoff/defuzz.toml` on the schematic netlist, `cells/cref.spice`, at the commit that regulates QX, since the cell has no layout yet.

| row | tt | slow | fast | limit |
|---|---|---|---|---|
| cref_step_error, steps | 0.0026 | 0.0025 | 0.0024 | 0.1 |
| cref_trim_margin, % | 1.145 | 1.145 | 1.143 | at least 0 |
| cref_startup, us | 7.78 | 9.01 | 6.86 | 20 |
| cref_release, us | 2.10 | 2.32 | 1.88 | at least 1 |
| cref_vce, V | 0.708 | 0.711 | 0.705 | 1.2 |

In the same runs the trim step was 1.482 % and the range 11.12 % down and up, against a need of 9.97 %, which is 3.5 sigma of the gain spread at tt. The corner shifts of c1 are held against the sizing's prediction in tests/test_cref.py. The log rows of both benches read 0, bias ready stayed at VDD and the start-up kick under 12 mV, and the end of cref_startup's ramp matched the stored state within 3e-7 % on Iy and 0.001 uV on every net.

- With one cascode for each group of DAC cells in place of one for each cell, the step error rose from 0.0001 to 0.0026 steps, against a limit of 0.1.
- With three VCP_OUT capacitors in place of eight, the release fell from 4.90 to 6.01 us to 1.88 to 2.32 us, against at least 1 us, and the scalers' surge row scaler_release stayed at 1.25 (limit 1.5).
- cref_startup fell from 10.3 to 12.7 us to 6.9 to 9.0 us, mostly from the shorter release.

### Copy rows removed

The own rows cref_copy_error and cref_copy_error_mc, and the bench cref_copy, measured the match of the two copies of Iy, the source into Y and the sink at node A, to 0.5 %. Before QX was regulated they read 0.058 % at worst over the corners and 0.252 % at worst over 40 draws, after four attempts on the copy path. With QX regulated there is no sink and no second copy, and the one copy left is a gain error, which the trim takes out. The rows had nothing left to measure, so they went with the circuit (design review, A3). md_error and defuzz_error still hold everything that reaches node A.

## Area

`frast size` counts every part as it is drawn or as its generator will draw it (`doc/sizing.md`, section Area). The levers of the area review (design review, A1 to A5, and R1), each with its effect:

| lever | gate area | effect on the rows |
|---|---|---|
| QX regulated by DX: the sink at A (NA, NS and the cascodes MNC) and the copy PX removed | 4,364 um2 less | copy rows removed (above); md_error_corners 0.688 % at worst, md_error_mc 0.742 % at worst over 40 draws |
| DX's followers, tail and clamp, two capacitor units at A, and the RUN detector | 512 um2 more | md_settle and md_ratio_settle met (the multiplier-divider's design note) |
| the DAC drawn as 0.3 um stripes under one gate, one cascode for each group | the same, in 7 cascodes in place of 143 | step error 0.0026 steps |
| three VCP_OUT capacitors in place of eight | 500 um2 less | release 1.88 to 2.32 us |
| the copy pair into Y at a quarter of its size | 1,320 um2 less | a gain error, trimmed out |
| the scaler unit at 108 or 54 um2 in place of 216 um2 | modelled only | defuzz_error_mc's median worst of 40 from 0.80 to 0.86 or 0.95 %, and scaler_ratio_mc over 0.5 % in 465 or 500 of 500 modelled sets against 31; not taken |
| the reference core's branch current | not tried | |

The MOS gate of cref and md together fell from 11,951 to 6,278 um2 (counted from the netlists of 4befc6d and of this commit). The parts then add to 39,818 um2, of which cref and md take 15,271 um2, and the least box of the plan's floorplans is the stacked one at 358.1 x 148.8 um, 53,278 um2. The parts alone exceed the plan's target of 36,000 um2, so no floorplan closes it with these parts. The area row stays open with the top (`defuzz:spec:area`). The largest parts are the HBT array (15,203 um2), the scalers (9,344 um2) and cref's core (3,464 um2). We did not try the reference core's branch current: it sets the unit of every bias copy, and the core's own mismatch sets how many HBTs it needs, so it is a redesign of the core, not a cut.

## Cost

The times come from the run folders of the same signoff run, on 8 cores with up to eight runs side by side.

| bench | runs | time of one run | plan's budget |
|---|---|---|---|
| cref_dc | 3 | 17.0 to 19.9 s | 6 s |
| cref_startup | 3 | 21.3 to 23.7 s | 40 s |

cref_dc is over its budget because each of the 16 codes is its own operating point, and each code after the first needs a reset, which reads the kit's model libraries again. In an own run at tt with time stamps from the control script, a reset took about 1.3 s and an operating point 0.2 to 0.4 s. We tried three changes:

1. The states file cut to the tt condition alone: 22.1 s against 24.4 s, so the length of the stored expressions is not the cause.
2. ngspice's default sparse solver in place of KLU: 27.8 s against 24.4 s.
3. The bench read at its first code and at the stored temperature, so that the first operating point needs no reset: 15 resets in place of 16.

A code change without a reset is what the plan rules out (design review, V1), so cref_dc stays over its budget in `signoff/pending` (`todo:check:bench_speed`).
