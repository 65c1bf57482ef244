# c1 reference, bias and trim

The `cref` cell makes c1 and every bias of the defuzzifier from one self-biased npn13G2 core. It trims c1 with a 4-bit binary-weighted current DAC and hands the trimmed Iy to the multiplier-divider twice, as a source into Y and as a sink at node A, both from the one DAC sum. `frast schematic` draws it (`xschem/cref.sch`, netlisted to `cells/cref.spice`, and `build/svg/cref.svg`). The cell has no layout yet. Every net of the netlist keeps the name that the device list of `frast/defuzz/cref.py` gives it. The schematic labels a net where it leaves its group of devices and gives it a hidden label inside the group.

## Schematic

We draw cref in three columns on one page of about 6,500 x 3,900 px in `build/svg/cref.svg`.

- The first column holds the core, its amplifier and start-up, and the bias circuits: the bias lines and follower sinks, the cascode and clamp biases of md and the scaler cascode biases, and bias ready.
- The second column holds the core mirror PM with its eleven one-chain copies on the gate line pg and the cascode line VCP_IN, each output labelled under its column, then the trim reference, the base cells and the bits T0 and T1.
- The third column holds the trimmed copies of Iy as banks of chains (PS, PY and PX, then the sink NA and NS), the cascodes of the sink's diode and the bits T2 and T3. The first chain of a bank shows its names and sizes, and the others repeat it with their texts hidden.

The parallel devices of a position, such as the DAC's unit cells `MDR_unit[1:67]`, the core's `QA[1:4]` and `QB[1:14]` and the start-up's series stack `MSU_PULL[1:4]` on buses, are each one vector instance. As in md, the instances keep the order of the device list, so each mismatch draw goes to the same device as before, and the multi-chain copies stay single instances (the multiplier-divider's design note, under Schematic).

## Ports

| port | function |
|---|---|
| VDD, VSS | supply and substrate |
| T0 to T3 | trim code at CMOS levels, T3 the MSB |
| IY | trimmed Iy, sourced into QY's collector Y |
| IA | trimmed Iy, sunk from node A |
| VCP_IN | cascode bias of the scalers' input units, about VDD - 2.1 V, biased at all times |
| VCP_OUT | cascode bias of the scalers' output units, held at VDD until bias ready, then released |
| VCPO | cascode bias of the output mirror, about VDD - 1.5 V |
| VCN | gate bias of the clamp at QO's collector, an nMOS diode over two npn13G2 diodes |
| IDYN, IDWN | nMOS follower tails of DY and DW, sunk |
| IDYP, IDWP | pMOS follower currents of DY and DW, sourced |
| READY | bias ready, high once VDD is above the driver stack and the core runs |

## Core

The core is the one that `frast size` chose (`doc/sizing.md`). QA is 4 npn13G2 of Nx = 1 and QB 14 of Nx = 10, each a diode. R1A lies across QA, R1B across R2 in series with QB, all rppd, so the branch current is Vbe/R1 + dVbe/R2. A pMOS pair on A and B with an nMOS mirror load holds the two nodes equal. Its output drives an nMOS that sets the current of the master unit of the core mirror, and the mirror copies that current into A, B, the amplifier's tail and every bias. The mirror units are cascoded from VCP_IN. Four nMOS gate capacitors at the amplifier's output make it the dominant pole. With one of them the loop oscillated in a transient of the first build.

A Banba core also rests where both diodes are off and R1A and R1B carry a small equal current. The start-up therefore watches node A. While A is below about a Vbe, a weak pull-up of four long pMOS in series holds node su high, and su pulls the master's gate, VCP_IN and the bias-ready detector down. Once A reaches its working point, two nMOS on A pull su low and the kick lets go.

## Trim

One core unit feeds the reference of the DAC, 67 trim cells and one of half the width to length, so that the reference holds base + 7.5 cells and the design centre lies half-way between codes 7 and 8. Each cell is a 0.3/30 um nMOS in moderate inversion at 74 nA with its own 1/1 um cascode on a common cascode bias, and the half cell is 0.3/60 um under a 0.5/1 um cascode. Cells of 1/2 um in weak inversion came first. Their mismatch, about 10 % of a cell's current by a hand estimate from A_VT and gm/ID, moved each code's step away from the designed table and missed md_error_mc (the multiplier-divider's design note). A 0.3/30 um cell spreads by about 1.1 % by the same estimate. The DAC is 60 base cells and 1, 2, 4 and 8 cells for T0 to T3. A cell that is off steers its current to VDD through a second switch, driven by an inverter of its T input, so that no node floats. The whole sum passes an enable switch on READY, and while READY is low the sum goes to VDD too.

The sum flows out of a cascoded pMOS diode of four chains, each of four 6/9 um segments under a 6/1 um cascode. One copy of that unit is the source into Y. A second copy feeds an nMOS diode, and its copy is the sink at A. Node A sits at about 0.65 V, which leaves no room for a cascode under the sink, so the nMOS mirror is eight chains of eight 3/9 um segments in strong inversion, where its Vt spread weighs least. The diode side gets a cascode instead, two 10/1 um nMOS biased from the node between the VCN stack's nMOS and its two HBT diodes, so that the diode's drain sits near a Vbe, as node A does.

The bias and trim devices of the cell come from a rules table of the sizing, `CREF_RULES` in `frast/defuzz/sizing.py`, chosen from operating points at tt, and not from a search. `frast size` writes them into the `[cref]` table of `design/sizes.toml` with the follower outputs from the drivers' table.

## Bias lines and bias ready

- VCP_IN is two diode-connected 10/1.5 um pMOS in series from VDD on a 5 uA sink.
- VCP_OUT is the same stack at a fifth of the width on a 1 uA sink. A pMOS switch on READY holds it at VDD, and eight 10/10 um pMOS capacitors to VDD set its fall when READY rises.
- VCPO is one 2/4 um pMOS diode on 5 uA.
- VCN is a 6/1 um nMOS diode over two npn13G2 diodes of Nx = 1, fed 5 uA from a core unit.
- Bias ready compares VDD with a replica of the driver stack, two 10/1 um nMOS diodes on 1 uA. A 10/1 um pMOS from a 2 uA source, with that stack on its gate, pulls its drain up against a 1 uA sink once VDD is high enough, and two inverters give READY.

## Benches

| bench | what it runs | figures |
|---|---|---|
| cref_dc | the operating point of every trim code from its stored state, codes 0 to 15 | step_pct, step_error_steps, range_low_pct, range_high_pct, correction_pct, need_pct, trim_margin_pct, copy_error_pct |
| cref_copy | the same at codes 0 and 15 | copy_error_pct |
| cref_startup | VDD ramp from 0 V in 10 us at code 8, and the end of the ramp at 40 us against the operating point of the stored state | settle_us, release_us, ready_vdd_v, vce_max_v, op_match_iy_pct, op_match_net_mv |

In all three benches the outputs work into loads that follow VDD up and reach their working voltages from 3.0 V on: Y at 1.6 V, A at 0.65 V, the DY base at 1.3 V, the DW base at 0.65 V and the pMOS follower outputs 1 V below VDD.

The benches start from the operating points stored for cref alone (`design/states/cref.nodeset`), made and checked as the multiplier-divider's design note describes under "Stored operating points". Each code is its own operating point, reached through `alterparam trim_code` and `reset`. The 40 draws of cref_copy_error_mc run cref_copy, which reads the copy alone at the two ends of the code. The step error is the largest difference of a step of the source into Y from the mean step, in mean steps. The need is the larger of the correction of this corner's c1 shift and 3.5 times the gain sigma of the sizing, and the trim margin is the range left beyond it on either side. The benches run gear with KLU at a reltol of 1e-5. The ramp of cref_startup needs 1e-5 to pass the npn13G2 diodes of VCN, and the copy error needs it in the operating points.

## Results

The figures come from one whole `signoff run signoff/defuzz.toml` on the schematic netlist, `cells/cref.spice`, since the cell has no layout yet. The 40 draws run at tt.

| row | tt | slow | fast | 40 draws | limit |
|---|---|---|---|---|---|
| cref_step_error, steps | 0.0001 | 0.0001 | 0.0001 | | 0.1 |
| cref_copy_error, % | 0.031 | 0.058 | 0.009 | | 0.5 |
| cref_copy_error_mc, % | | | | 0.252 worst, mean 0.107 | 0.5 |
| cref_trim_margin, % | 1.138 | 1.138 | 1.138 | | at least 0 |
| cref_startup, us | 11.31 | 12.67 | 10.28 | | 20 |
| cref_release, us | 5.44 | 6.01 | 4.90 | | at least 1 |
| cref_vce, V | 0.708 | 0.712 | 0.705 | | 1.2 |

In the same runs the trim step was 1.481 % at every corner and the range 11.11 % down and 11.11 % up, against a need of 9.97 %, which is 3.5 sigma of the gain spread at tt and lies above the 9.40 % correction of the slow corner's c1 and the 9.76 % of the fast one. The corner shifts of c1 are held against the sizing's prediction in tests/test_cref.py. The log rows of the three benches read 0, bias ready stayed at VDD and the start-up kick under 12 mV, and the end of cref_startup's ramp matched the stored state within 1e-6 % on Iy and 0.004 uV on every net.

The benches of e674fd7 powered the cell up and stepped the code in a transient, holding each code for 3 us. cref_copy_error, cref_startup, cref_release and cref_vce are the same within their printed digits. The step error fell from 0.010 to 0.015 steps to 0.0001 steps, and the trim margin rose from 1.123 to 1.127 % to 1.138 %. The copies settle in about a microsecond and the sink at A more slowly, so the transient read steps that had not settled, and the operating points now read the settled currents.

cref_copy_error_mc took four attempts. Each line gives what the whole cell reached in the 40 draws of a signoff run:

1. The scaler unit's two chains of 6 x 2 x 9 um for the pMOS copies, over a cascoded nMOS sink of four such chains: 12 of 40 draws over 0.5 %, the worst at 1.18 %.
2. The nMOS sink and its diode as eight chains of eight 3/9 um segments without cascode, with four pMOS chains: 1 of 40 over, at 0.617 %. The diode's drain sat at about 1.1 V against 0.65 V at A.
3. The same with the diode's cascode on the VCN stack: 1 of 40 over, at 0.515 %. Monte Carlo runs of the copy path alone then showed that the pMOS pair stays near 0.13 % sigma with 9 um segments whatever the number of chains, and falls to 0.07 % with four segments.
4. The pMOS copies as four chains of four 6/9 um segments: the worst of 40 at 0.253 % with the power-up benches of that time, and 0.252 % in the table.

## Cost

The times come from the run folders of the signoff run of `.ci/run` on a clean clone of 39a6f43, held to 2 cores with taskset, where two runs go side by side on one core each.

| bench | runs | time of one run | plan's budget |
|---|---|---|---|
| cref_dc | 3 | 19.4 to 21.6 s | 6 s |
| cref_copy | 40 | 3.0 s mean, 4.5 s worst | 4 s |
| cref_startup | 3 | 22.5 to 26.3 s | 40 s |

cref_dc is over its budget because each of the 16 codes is its own operating point, and each code after the first needs a reset, which reads the kit's model libraries again. In an own run at tt with time stamps from the control script, a reset took about 1.3 s and an operating point 0.2 to 0.4 s. We tried three changes:

1. The states file cut to the tt condition alone: 22.1 s against 24.4 s, so the length of the stored expressions is not the cause.
2. ngspice's default sparse solver in place of KLU: 27.8 s against 24.4 s.
3. The bench read at its first code and at the stored temperature, so that the first operating point needs no reset: 15 resets in place of 16, as in the table above.

A code change without a reset is what the plan rules out (design review, V1), so cref_dc stays over its budget in `signoff/pending` (`todo:check:bench_speed`). cref_copy, read the same way, fits its budget in the mean of the draws and misses it in the worst one.
