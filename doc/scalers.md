# Scalers and adders

The `scalers` cell holds the five scalers of the defuzzifier and the wired adders NUM and DEN. Scaler k is a wide-swing pMOS cascode mirror of equal sg13_hv_pmos units: one input unit, k units to NUM and one unit to DEN, 25 units in all. NUM and DEN are metal joins inside the cell.

## Ports

| port | function |
|---|---|
| VDD | supply, sources of every mirror and the NWell |
| VSS | substrate ring |
| H1 to H5 | current inputs; the block sources h_k out of the pin into the driving sink |
| NUM | sum of k * h_k, towards the multiplier-divider |
| DEN | sum of h_k, towards the multiplier-divider |
| VCP_IN | gate bias of the five input cascodes |
| VCP_OUT | gate bias of the 20 output cascodes |

## Unit

A unit is two parallel chains, each from VDD a mirror of two series segments and then a cascode. The series segments keep every instance inside the kit's stated model range (L up to 10 um) while the unit has the long channel that matching needs. `frast size` picks the smallest gate area that meets the sigma target with a 10 % design margin, from the sg13_hv_pmos matching that `frast fit` fitted to the kit's Monte Carlo runs (`design/matching.toml`), with the input unit's Vsg at 10 uA no higher than 1.75 V (the pin table's "about VDD - 1.7 V"). The sizing table is `design/sizes.toml`, written by `make size`.

| item | value |
|---|---|
| chain | 6.0 um wide, mirror 2 x 9.0 um, cascode 1.0 um |
| mirror gate area of a unit | 216 um2 |
| predicted sigma(dI/I) of one unit at 5 uA | 0.098 % against 0.11 % |
| Vsg of a unit at 10 uA, tt and ss at 3.0 V | 1.725 V and 1.801 V |
| cascode bias | VDD - 2.1 V on both lines |

The prediction weighs the two series segments by their own gate sensitivities and adds the fitted absolute width and length spread. The whole-area Pelgrom formula gives 0.087 % for the same unit, which the Monte Carlo of tests/test_sizing.py (200 pairs, seed 1) shows to be low.

At 1 uA the input cascode leaves saturation at VCP = VDD - 2.1 V, because no single bias keeps both the mirror at 10 uA (ss) and the input cascode at 1 uA (tt) saturated. The nominal ratio error at 1 uA stays small (below), and the row's heights start at 2 uA.

## Schematic

`frast schematic` draws `xschem/scalers.sch` with one group for each scaler, stacked from scaler 1 at the top to scaler 5. A group has a title and a VDD rail on top. Below the rail stand three columns, the input unit, the NUM units and the DEN unit. Each column draws its chains as one vector instance per position, the mirror segments and the cascode, so that a column shows one chain and the caption gives the count of chains (two for each unit). xschem netlists a vector such as `M3_num_mirror1[1:6]` as the separate instances `XM3_num_mirror1[1]` to `XM3_num_mirror1[6]`, so no instance carries m=. The chains' inner nets meet the vectors on buses, each a list of net names in the order of the instances. The gate line runs down the left of the group from the H pin label through both mirror rows and ends at the input unit's output. Each column's cascode gates and outputs are joined under it, with one label for VCP_IN or VCP_OUT and one for NUM or DEN.

Every net keeps its name in `cells/scalers.spice`, so that stored operating points can name each node. The inner nets of a chain carry hidden labels, which xschem netlists but does not draw, since xschem takes no net name from a wire's own `lab` attribute. Each inner net is named after the mirror segment whose drain it is:

| net | joins |
|---|---|
| scalerK_UNIT_SIDE_mirror1 | the drain of mirror segment 1 and the source of segment 2 |
| scalerK_UNIT_SIDE_mirror2 | the drain of mirror segment 2 and the source of the cascode |

K is the scaler, UNIT is in, num1 to numK or den1, and SIDE is left or right. The buses list the chains unit by unit, the left chain before the right.

The writer refuses a schematic in which two symbols or texts overlap. It computes the boxes from the symbols and the texts, with text widths rounded up from xschem's own font, and tests/test_xschem.py holds them against xschem's `instance_bbox` for one instance of each symbol. `make` renders the schematic to `build/svg/scalers.svg` with xschem.

The vector drawing left the netlist equal, as a graph of devices and named nets with the instance names aside, to the netlist of the earlier drawing, which drew every pin with a label (tests/test_netlist.py, against tests/cases/scalers_labels_only.spice). The layout is compared in LVS against this netlist, and its rows run on the extracted netlist, so the order of the instances, which the vectors change, bears on no figure of the scalers.

## Layout

The units sit in one common-centroid array of five rows of five, with a dummy chain at each row end. For every scaler, the centroid of all its units, of its NUM units and of its input unit with its DEN unit lies at the array centre. NWell ties run between the rows, a P+ ring on VSS surrounds the NWell, and the signals run in Metal2 over the devices to Metal3 trunks at the centre of the top edge.

Every net of the schematic has a label of its name in the layout, so that Magic's extraction names each node as the schematic does.

- The ports have pins on Metal3 at the top edge, and VSS on Metal1 at the ring.
- The inner nets of a chain are bare diffusion between two gates, with no contact to carry a metal label. Each takes a text on Activ.drawing (GDS 1/0) at the middle of its diffusion. The kit's Magic rules read a text on that layer onto the diffusion under it, and it makes no port. The kit's DRC deck reads only the shapes of that layer.
- In a unit, the chain between the left supply column and the output column takes the left names and the other chain the right names. The NUM units of a scaler are numbered in row order from the bottom left, since parallel units are alike.
- The dummy chains and dummy units are VDD throughout and carry no labels of their own.

tests/test_names.py reads the labels of the drawn GDS with klayout.db and holds them against the nets of `cells/scalers.spice`.

The cell is 241.8 x 38.6 um, 9,344 um2. The plan budgeted 8,500 um2 for it, and the 6.0 um by 2 x 9.0 um chains of the final sizing make it larger. The layout generator estimates the VDD drop at 250 uA as 0.58 mV with the worst-case sheet resistance (`python3 -m frast.defuzz.scalers_layout -v`).

The kit's full DRC deck also reports the chip-level density rules on the bare cell. Run through run_drc.py on its default settings, outside signoff, it reports the minimum metal densities, which need fill, and AFil.g1, the 55 % maximum of Activ. Activ covers 83 % of the cell's bounding box (klayout.db on build/gds/scalers.gds). The signoff run leaves density to cells marked `density = true`, and this cell is not a finished tile. The Activ density of the top level has to be planned with the floorplan.

## Results

Figures of `signoff run signoff/defuzz.toml` on the extracted netlist with parasitics (`make check`):

| row | figure | limit |
|---|---|---|
| scaler_ratio_tt | 0.074 % at tt | 0.5 % |
| scaler_ratio_mc (stretch) | 0.17 to 0.65 % over 40 draws, 4 draws over the limit | 0.5 % |
| scaler_release | 1.243 at tt, 1.235 at slow, 1.250 at fast | 1.5 |

The worst ratio error at 1 uA, which the bench prints apart as ratio_error_1ua_pct, is 0.031 % at tt in the same run.

The stretch row misses in 4 of 40 draws. In the worst draw the largest error is the DEN copy of scaler 1 at 2 uA, the lowest height of the row, where gm/ID is highest. The untrimmable part of the scaler spread is judged where it matters, in defuzz_error_mc, once the top is built.

## Run logs

The post script of every bench counts gmin stepping, source stepping, singular-matrix warnings and transient operating points in the run log, and own rows hold each count to 0 (the multiplier-divider's design note, "Stored operating points"). On the extracted scalers two of those rows still fail, and they stand in `signoff/pending`:

- scaler_dc at tt needs one dynamic gmin stepping at the first point of each of its five sweeps, after singular-matrix warnings at `xdut.scaler4_num3_right_mirror1`, 4 or 5 of them as the order of the extracted nodes changed between two extractions of the same layout. The 40 draws need none.
- scaler_release needs one gmin stepping at tt, slow and fast, in the operating point with the output cascodes held off, where the chains to NUM and DEN carry no current.

In both, gmin stepping completed and the figures are those of a converged operating point. We tried three changes on the scaler_dc deck of the signoff run at tt, run once with ngspice outside signoff:

1. The default sparse solver in place of KLU: the same 5 gmin steppings, and the ratio error 0.0747 % against 0.0744 %.
2. `rshunt = 1e12`: the same 5 gmin steppings, and the ratio error rose to 0.140 %, so the option changes the measurement.
3. One DC sweep of an index source over all five scalers, with a first point where every scaler carries 1 uA: still 5 gmin steppings, at the first point and again at each step from one scaler to the next.

Stored operating points for the scalers alone, as the other groups have, are the change still to try.

## Power-up of the cascode bias

The reference holds the cascodes off until the drivers of the multiplier-divider can regulate. With one shared cascode line the input cascodes go off too, the external sinks pull the H pins and mirror gates to VSS, and on release the outputs surge. We therefore split the line. VCP_IN stays biased, and only VCP_OUT is held at VDD and then released. The bench scaler_release holds VCP_OUT at VDD for 10 us, releases it over 1 us with every height at 5 uA, and prints the peak of NUM or DEN over its settled value.

| lines | release_peak_ratio on the schematic (tt, slow, fast) |
|---|---|
| VCP_IN and VCP_OUT apart | 1.25, 1.24, 1.26 |
| one shared line (planted fault shared_cascode_bias) | 4.44, 3.75, 5.15 |

The first row comes from `signoff sim signoff/defuzz.toml scaler_release --schematic --samples 0` at each corner. The second comes from the same command in a copy of the project with tests/faults/shared_cascode_bias.patch applied and `make views` run. A faster release raises the surge. The same deck with a 100 ns release, run once through frast's ngspice runner on the schematic at tt, gave 1.76. The reference must therefore release VCP_OUT over at least 1 us.
