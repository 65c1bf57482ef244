Design review of the defuzzifier
================================

The plan's design review records two reviews before design work began and three more during it,
each read against the plan and the locked specification. We keep one row per finding, with the case
that failed, what changed and the test or signoff row that now covers it. A row whose test does not exist yet says
so and names the open item in ``signoff/pending`` that holds it.

Several rows are now covered at schematic level by the c1 reference cref, which holds the
reference core, its bias and the trim, and by the multiplier-divider md. ``frast schematic`` draws
both (``xschem/cref.sch``, ``xschem/md.sch``, netlisted to ``cells/``). The benches cref_dc and
cref_startup run cref, md_dc and md_step run md with cref, and md_ratio_step and md_startup run the
scalers, cref and md. The project's own rows for them are below. Neither cell has a layout yet, so their rows stay in
``signoff/pending`` as not laid out.

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Row
     - Bench
     - Runs
   * - cref_step_error
     - cref_dc
     - tt, slow, fast
   * - cref_trim_margin
     - cref_dc
     - tt, slow, fast
   * - cref_startup
     - cref_startup
     - tt, slow, fast
   * - cref_release
     - cref_startup
     - tt, slow, fast
   * - cref_vce
     - cref_startup
     - tt, slow, fast
   * - md_error_out_low, md_error_out_high
     - md_dc
     - tt, slow, fast
   * - md_ratio_settle
     - md_ratio_step
     - tt, slow, fast
   * - md_vce_startup
     - md_startup
     - tt, slow, fast

The rows cref_copy_error and cref_copy_error_mc, with the bench cref_copy, measured the match of the
two copies of Iy, the source into Y and the sink at node A. Once QX is regulated by DX (review of
the regulated QX below), the sink and its copy are gone, and the one copy left is a gain error that
the trim takes out. The rows had nothing left to measure, so they went with the circuit (area review,
A3). md_error and defuzz_error still hold everything that reaches node A, and ``tests/test_md.py``
holds the net current into node A besides Ix (first review, row 1).

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Fast corner, h1 = 5 uA alone. The copy of Iy that sinks at node A came from the untrimmed
       core (5.56 uA) while the trimmed Iy was 5.0 uA, so QX lost 0.56 uA and the output read
       4.50 uA against 5.00 uA, 2 % of full scale.
     - high
     - The source into Y and the sink at A are both mirrored from the one trim DAC output.
     - QX is now regulated by DX, so node A has no sink and QX's collector carries Ix alone
       (review of the regulated QX). md_dc at tt, slow and fast after calibration
       (md_error_corners) and ``tests/test_md.py``, which holds the net current into node A
       besides Ix under 1 % of Iy at the three corners and QX's collector current within 1 % of
       Ix, cover it for md. Still to come: defuzz_dc (``todo:cell:defuzz``).
   * - 2
     - md_dc over 40 draws. Half a trim step (0.70 %) and the loop terms (0.30 %) already fill the
       1 % row, and the DAC, output mirror and wiring shares were not counted.
     - high
     - A budget per row, 1.00 % exactly for the multiplier-divider, stated as the tightest row
       with its levers and the rule for a row out of reach.
     - The sizing report (``doc/sizing.md``, written by ``frast size``) prints each row's
       budget from the fitted numbers, and says that md_error_mc's does not close. md_error_mc
       runs in every signoff run, met on the schematic at 0.742 % at worst over 40 draws. The
       report also gives the worst of 40 modelled draws (area review, A2).
   * - 3
     - The calibration was held only to within one code of an exhaustive search. One code off
       leaves up to 1.5 steps, 2.1 % of full scale, which fails both error rows while the test
       passes.
     - high
     - The routine must pick exactly the code that the exhaustive two-point search picks.
     - ``frast/calibrate.py`` and its ngspice control-script fragment choose the code.
       tests/test_calibrate.py holds them to exactly the code of an exhaustive search of all 16
       codes, on fixed cases in both orders, at the ends and with ties. Still to come: the run on
       the extracted typical netlist, which comes with md_dc and defuzz_dc
       (``todo:check:calibration``).
   * - 4
     - Slow corner. With code 8 at the centre the trim spans -11.2 % to +9.8 %, and the slow
       corner already needs about +9.4 %.
     - medium
     - Design centre between codes 7 and 8, with a symmetric range that the sizing sets from the
       corner shift and 3.5 sigma.
     - ``frast size`` sets the design centre between codes 7 and 8 and the range from the larger
       need, and the sizing report prints each need against the range at tt, slow and fast
       (tests/test_trim.py holds a need one step beyond the range as unmet). In cref the
       reference is base + 7.5 trim cells, one of them of half width, which puts the design
       centre between codes 7 and 8. cref_trim_margin runs at tt, slow and fast. Still to come:
       md_error_corners and defuzz_error_corners, which come with those benches.
   * - 5
     - The trim range left out the reference's own mismatch. A 1:8 core with few instances puts
       about 2.5 % sigma on c1, so 3.5 sigma at tt is about 12 %, beyond the top code.
     - medium
     - The reference core is sized for about 1 % sigma, and the range covers loop and reference
       together.
     - ``frast size`` sizes the core's instances for c1's own sigma of 1 % or less from the fit,
       and the trim range covers loop and reference together. tests/test_reference.py holds the
       predicted sigma against 40 draws of a schematic core and the predicted corner shift
       against corner runs of it. cref draws its core at these sizes, and md_error_mc runs md_dc
       with it over 40 draws in every signoff run. With
       the trim cells of 0.3/30 um it is met on the schematic at 0.742 % at worst, after a
       first attempt with 1/2 um cells missed in 2 draws (the multiplier-divider's design
       note). Still to come: defuzz_error_mc.
   * - 6
     - VDD ramp. DEN and Iy push current into W and Y before DW (about 1.5 V) and DY (about
       2.2 V) regulate, so Vce of QW reaches about 1.4 V and Vce of QY 1.26 to 1.4 V.
     - high
     - Bias-ready sequencing holds the output cascodes and Iy off, and clamps that are off in
       normal operation hold Y, W and the collector of QO within 1.2 V.
     - The bias ready signal of cref holds VCP_OUT at VDD and keeps Iy off until VDD is above
       the driver stack and the core runs. cref_startup, cref_release and cref_vce cover it.
       md has four clamps, the one at Y on bias ready and the others on RUN (review of the
       regulated QX, R3). md_vce_startup reads every HBT's Vce through the 10 us ramp of the
       scalers, cref and md, 1.048 V at worst at slow. Still to come: hbt_vce_startup of the
       top (``defuzz:spec:hbt_vce_startup*``). The scalers side of the hold is built (second
       review, case 3).
   * - 7
     - DY loop at Ix = 150 uA. Y carries about 0.3 pF, node B about 0.8 pF of bases and the
       follower about 5 uA, so the crossover lies above the follower pole and the phase margin
       is 20 to 35 degrees.
     - medium
     - Compensation at Y as well as W, with follower currents sized from stability at the
       fastest point.
     - ``frast size`` sizes both followers and the collector capacitances from the stability
       rule at each loop's fastest point (sizing report, "Drivers and compensation"). md_step
       runs in every signoff run on the schematic of md, and md_settle is met there: the worst
       step settled within 134 ns at every corner. It waits for the layout
       (``defuzz:spec:md_settle``).
   * - 8
     - DW loop. Compensating with a 5 to 10 uA follower needs 18 to 40 pF at W, which gives a
       time constant of 60 to 125 ns at Iw = 8 uA and about 690 ns to settle the h3 step.
     - high
     - Followers raised (DW tail about 60 uA, DY about 20 uA) and C_W near 3 pF.
     - ``frast size`` picks the least follower current that keeps the lag of the DEN path over
       the h3 step within 5 ns, with C_Y raised to match part of it (sizing report). md_step,
       whose third step is Iw 5 -> 6 uA at Ix = 5 uA, settled within 134 ns at every corner
       (md_settle). Still to come: settle_corners and settle_mc.
   * - 9
     - Area as a bounding box. A ring of 76 dummies around 320 HBTs adds about 3,600 um2, and the
       plan's own total became about 40,600 um2.
     - high
     - HBT array capped at 15,000 um2 with dummies and ties, area budget recomputed to about
       34,000 um2.
     - The sizing report prints every part from the footprints of the kit's PCells and our
       primitives, and the boxes of the plan's floorplans, over the limit as the parts are now
       (area review below). Still to come: the area row once the top is laid out
       (``defuzz:spec:area``). The area of the scalers cell is in the README's figure table.
   * - 10
     - h4 = 5 uA alone. gm/ID is about 4.2 /V at 5 uA, so a unit sized at 10 uA has 0.18 %
       sigma, and the untrimmable scaler spread reaches 0.7 to 0.8 % against 0.6 %.
     - medium
     - Units sized for 0.11 % at 5 uA, cascodes small.
     - ``frast size`` with the fitted sg13_hv_pmos matching (design/sizes.toml), the Monte
       Carlo of a unit pair in tests/test_sizing.py, scaler_ratio_tt after extraction and the
       stretch row scaler_ratio_mc in every signoff run. The sizing report gives the scaler
       spread after calibration at the worst code. defuzz_error_mc is still to come.
   * - 11
     - CI time. About 27,000 DC points and 50 transients on netlists with about 250 VBIC HBTs
       leave about 0.1 s a point on 2 cores.
     - medium
     - Grids ordered for warm starts, and one extracted run of each bench timed at the first full
       layout.
     - The benches of cref and md start from stored operating points (review of the
       verification method below), and the design notes of cref and md give the time of each
       bench from the CI run of 39a6f43, which took 23 min 8 s on 2 cores. The timed run of
       each extracted bench is still to come with the first full layout.
   * - 12
     - Extraction gives the wires of an npn13G2 no resistance, so the star ground and emitter
       paths of the loop are not in the extracted netlist.
     - low
     - Frast's own estimate of the loop wiring, compared with a hand calculation, and a 'tool:'
       row if extraction lacks it.
     - Still to come (``todo:check:loop_wiring``), widened by the second review, case 1.
   * - 13
     - The loop HBTs run at Vbe of 0.57 to 0.70 V, below the kit's stated model range of 0.65 to
       0.96 V.
     - low
     - Flagged by the sizing report and stated in the datasheet.
     - The sizing report flags every position below the kit's stated Vbe at each end of its
       current range, the reference core's positions included. The datasheet is still to come.
   * - 14
     - Output mirror. One unit at 25 uA would need about 2.1 V of headroom.
     - low
     - Output mirror sized in units for 25 uA with OUT up to VDD - 0.8 V.
     - md_dc with OUT held at 1.2 V, and the project's rows md_error_out_low and
       md_error_out_high (second review, case 2).

Second review
-------------

The second review came from reading the plan and the specification. We ran the shortest
simulation that shows a case where the part exists, and wrote the rule into the open item of the
part where it does not. Cases T1 to T3 concern the top level. For T1 the review ran short
ngspice decks on the committed scaler netlist.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 24 32

   * - #
     - Failing case
     - Status
     - Fix
     - Covered by
   * - 1
     - The error rows run without the wire resistance of the HBT loop, and the stand-in check
       limits only the shared ground. With 3 ohm in node A, Ix = 150 uA drops 300 uV more than
       the calibration sees at Ix = 50 uA, about 0.7 % of full scale against 0.15 % budgeted
       for wiring.
     - not built yet
     - The estimated resistances of nodes A, B, E and every emitter path go into own copies of
       the md_dc and defuzz_dc netlists, held to the same 1 % and 2 % limits.
     - ``todo:check:loop_wiring`` carries the rule.
   * - 2
     - OUT cannot reach its compliance of VDD - 0.8 V when the output mirror uses the scaler
       unit and the shared cascode bias. At VDD = 3.0 V with OUT at 2.2 V the mirror device
       leaves saturation, while every bench holds OUT at 1.2 V and passes.
     - fixed
     - The output mirror gets its own cascode bias and is sized for 0.8 V of headroom at 25 uA,
       and the error is also run with OUT at 0.5 V and at VDD - 0.8 V.
     - md's output mirror runs on VCPO from cref. md_dc holds the error with OUT at 0.5 V and
       at VDD - 0.8 V in the project's rows md_error_out_low and md_error_out_high, met on the
       schematic at tt, slow and fast, and md_compliance (``make studies``) sweeps OUT over the
       compliance.
   * - 3
     - One cascode line held at VDD during power-up turns the input cascodes off too. The
       external sinks then pull the H pins and mirror gates to VSS, and on release the outputs
       surge far above their settled current.
     - fixed
     - The scalers have two cascode gate lines. VCP_IN biases the input cascodes at all times,
       and only VCP_OUT is held at VDD and released. The reference must release VCP_OUT over
       at least 1 us.
     - In cref VCP_IN comes from its own line, biased at all times. A switch on bias ready
       holds VCP_OUT at VDD, and its bias current into a capacitor releases it. cref_release
       holds the release to at least 1 us. On the scalers side, the project's row
       scaler_release (bench scaler_release) at tt, slow and fast and the planted fault
       shared_cascode_bias, which joins the input cascodes to VCP_OUT in every view and must
       fail that row, cover it.
   * - T1
     - h3 step from 0 to 10 uA with the other heights at 2 uA. The input unit of scaler 3 is
       fully off with its gate at VDD, so DEN reaches 1 % of its step only after about 250 ns
       and 99 % after 1.26 us. With tau_w = 10 ns the lag of DEN behind NUM keeps Iout outside
       1 % until about 560 ns at tt, slow and fast, while the falling edge settles in about
       260 ns.
     - not built yet
     - On the extracted scalers at tt, with NUM and DEN held at 0.6 and 0.8 V and the lag
       applied to DEN afterwards, Iout settled in 576 ns rising and 266 ns falling with a
       10 ns lag, 271 ns and 83 ns with 5 ns, and 253 ns and 0 ns with 2 ns. DEN reached 1 %,
       50 % and 99 % of its step at 248, 475 and 1,287 ns. The lag of the DEN path behind the
       NUM path must stay under about 5 ns at Iw = 8 to 18 uA, through a faster DW loop with
       C_W near 1.5 pF or a matched lag in the NUM path. The settling budget comes from the
       rising edge of the built scalers.
     - md_ratio_step runs in every signoff run, with the project's row md_ratio_settle: the
       extracted scalers drive cref and md through the h3 step. Iout settled within 100 ns
       on the worse edge at tt, slow and fast (the multiplier-divider's design note, "Results"),
       so the lag of the DEN path is small enough at schematic level. Still to come:
       defuzz_step at tt, slow, fast and 40 draws (settle_corners, settle_mc), judged on the
       worse edge (``defuzz:spec:settle_corners*``, ``defuzz:spec:settle_mc*``).
   * - T2
     - CI time. 49 runs of defuzz_dc at 244 points and 0.5 s a point cost about 6,000
       core-seconds, 50 minutes on 2 cores, before the transients, the wiring copy and the
       faults.
     - not built yet
     - A time budget per bench and run, measured on the extracted netlist, with 0.2 s a point
       for defuzz_dc and about 4,800 core-seconds in all. The wiring copy runs at the three
       corners only, and the compliance ends run in md_dc only. A bench over its budget is made
       faster before the next block, and nothing is dropped to fit.
     - Still to come: the cost table of the design note of the top from a whole signoff run,
       and ``.ci/run`` timed on 2 cores at every layout.
   * - T3
     - Floorplan. The plan gave 14 x 22 sites at 7.1 x 7.5 um as 99 x 156 um. They are
       156.2 x 105.0 um, 16,400 um2 before ties, which is over the 15,000 um2 HBT line. Read
       the other way round the box is 242 x 204 um, or 49,300 um2.
     - not built yet
     - Two floorplans worked with the right pitch, one of 22 x 12 sites above the scalers
       (about 34,800 um2) and one with folded scalers (about 29,600 um2). The HBT line of the
       budget is 14,100 to 16,400 um2, and the target is 36,000 um2 with channels and rings.
     - Still to come: the budget table of the floorplan in the design note of the top, and the
       area row once the top is drawn (``defuzz:spec:area``).

Review of the verification method
---------------------------------

The third review read the benches from stored operating points (plan, "Verification cost")
against the specification and ran them on the schematic netlists of cref and md. Its five
findings changed the plan, and the benches follow the changed plan. The runs named below are
those of the multiplier-divider's design note ("Stored operating points", "Results").

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - Every ``op``, ``dc`` or ``tran`` without uic starts again from the nodesets, so an
       operating point at another trim code than the stored one failed every fallback.
     - high
     - The states hold every net at every trim code, as a table on ``trim_code``. A code
       change goes through ``alterparam`` and ``reset`` to a new operating point. Inputs move
       inside one DC sweep, and no trim bit is swept.
     - md_dc at slow and fast, where the calibration picks codes 14 and 1, in every signoff
       run, and cref_dc at all 16 codes. The error of md_dc at tt and slow against the power-up
       bench of e674fd7, once, in the multiplier-divider's design note.
   * - V2
     - States stored at 27 C failed at -40 C and needed gmin stepping at 125 C.
     - medium
     - One state for each set of conditions that runs, told apart by vdd and a temperature
       parameter. A run whose conditions have no state stops and gives no figure.
     - ``tests/test_states.py``, which evaluates a states file in ngspice at two conditions and
       stops a run at a third. The temperature rows and the crossings are not built yet
       (``todo:study:crossings``).
   * - V3
     - Nine power-ups of about 97 s in every ``make`` and in each fault build were missing
       from the budget.
     - medium
     - The states are committed generated views with a digest of what made them, and
       ``make`` powers a group up only when the digest changes. The faults of the scalers
       build with ``make cell-views``, which makes no states.
     - ``tests/test_states.py`` (a changed device changes the digest, a changed comment does
       not). The times of the benches and of the power-ups in the design notes of cref and
       md, and the CI time in the README.
   * - V4
     - The start-up comparison passed by construction, no group of cref and md had a
       start-up bench, and 10 mV is a factor of 1.47 in a translinear current.
     - medium
     - Every bench prints its state figures (bias ready, start-up kick, power-up clamps),
       held by the state_* rows. cref_startup and md_startup compare the end of a ramp from
       0 V with the operating point of the stored state, on Iout and Iy to 0.05 % and on
       every stored net to 1 mV, md_startup also in 3 draws.
     - The op_match_* and state_* rows in every signoff run; ``tests/test_control.py``
       against a hand calculation. The ramps now run before a state is chosen, since the
       nodesets otherwise acted on the uic transient.
   * - V5
     - ngspice only warns on a nodeset for a missing net, and signoff judges neither that
       warning nor gmin stepping, singular matrices or a transient operating point.
     - medium
     - The post script ``python3 -m frast.runlog`` counts those messages in each run log and
       prints each count, held to 0 by the log_* rows. A log cut short fails it.
     - ``tests/test_runlog.py``, with one log for each message, a clean log and a cut one;
       ``tests/test_cref.py``, where a wrong net name in a copy of the states stops
       cref_dc. The log rows in every signoff run, of which three rows of the scalers
       still fail (``signoff/pending``).

Review of the area against the error budgets
--------------------------------------------

The rows below are those of the plan's design review, "Review of the area against the error
budgets", with the test or run that now covers each. The levers and their effects are in the c1
reference's design note, under Area.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - A1
     - The parts added to about 47,700 um2 before any channel, against 40,000 um2 for the box.
     - high
     - QX regulated by DX, so that the sink at A and the third copy go, and the other levers
       weighed before drawing.
     - The sizing report's area table, with every part from the footprints of the kit's PCells
       and our primitives and the scalers from their drawn outline; ``tests/test_area.py``
       holds the scalers' line to their GDS and fails on a missing part. The parts now add to
       39,818 um2 and the least box is 53,278 um2, so the box does not close on paper; the
       attempts are in the c1 reference's design note. The area row stays open with the top.
   * - A2
     - The DAC cells spread by 1.3 to 1.5 % each, and a linear sum of 3.5 sigma lines overstated
       the error rows, which are judged on the worst of 40 draws.
     - high
     - The random lines of both error rows modelled over 40 draws; the DAC drawn as stripes under
       one gate with one cascode for each group.
     - The sizing report's modelled draws (a median worst of 0.77 % for md_error_mc and
       0.80 % for defuzz_error_mc over 500 sets), held by ``tests/test_budget.py`` to a direct
       count on a fixed set of draws. md_error_mc in every signoff run, 0.742 % at worst. cref
       has one cascode for each group of cells, and cref_step_error reads 0.0026 steps.
   * - A3
     - The copy rows cost 6,120 um2 of gate for an error that moves Iout by at most 0.18 % of
       full scale per 1 %.
     - high
     - Not eased. The sink and its copy went with the regulated QX, and the copy rows with
       them.
     - The rows cref_copy_error and cref_copy_error_mc and the bench cref_copy are removed
       (top of this note and the c1 reference's design note). md_error and defuzz_error hold
       node A; ``tests/test_md.py`` holds the net current into it besides Ix.
   * - A4
     - The scaler unit of 216 um2 is sized for 0.11 % sigma, where smaller units would save
       4,000 to 6,300 um2.
     - medium
     - A lever weighed against defuzz_error_mc and scaler_ratio_mc.
     - The sizing report models 108 and 54 um2 units: defuzz_error_mc's median worst of 40
       rises from 0.80 to 0.86 and 0.95 %, and scaler_ratio_mc's stretch row would fail in
       465 and 500 of 500 sets against 31. The unit is kept.
   * - A5
     - Eight VCP_OUT capacitors gave a release of 4.9 to 6.0 us against the row's 1 us.
     - low
     - Three capacitors.
     - cref has three; cref_release reads 1.88 to 2.32 us and scaler_release 1.25.

Review of the regulated QX
--------------------------

The rows below are those of the plan's design review, "Review of the regulated QX", with the
test or run that now covers each.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With the sink removed and DX added, cref and md came to about 13,500 um2 drawn and the
       first floorplan's box to about 40,700 um2.
     - high
     - The area recomputed from footprints, and the DAC sum diode and copy, the capacitors and
       the scaler unit cut next.
     - The sizing report's area table and floorplans (A1). The copy pair is a quarter of its
       size, VCP_OUT has three capacitors and node A two units; the scaler unit is kept (A4).
       The least box is 53,278 um2, over the target, recorded in the c1 reference's design note.
   * - R2
     - The stability rule asks about 16 pF at A, and 37 units broke the h3 step.
     - high
     - C_A set from simulation between the DX step and the h3 step; the lag model takes the
       NUM path as C_A over QX's gm times the follower gain.
     - ``make studies`` runs md_step and md_ratio_step with 1 to 33 units at A (the
       multiplier-divider's design note, Compensation at node A): 33 units fail the h3 step
       at 630 to 660 ns, and the DX step settles alike from 0 to 33 units. md has two units, and
       the DX step settles in 42 to 62 ns at the four crossings; the h3 step gives no figure at
       slow_cold and fast_hot_low (``todo:study:crossings``).
       ``tests/test_md.py`` holds the lag model to a simulated step (8.9 against 9.9 ns).
       md_step, md_ratio_step and md_settle in every signoff run.
   * - R3
     - The clamps at W and QO's collector opened at bias ready while DEN carried no current,
       and Vce of QO reached 1.50 V at tt.
     - high
     - The clamps of A, W and QO's collector stay on until RUN, which rises once VCP_OUT lets
       the scalers' outputs carry current; a start-up bench of the scalers, cref and md reads
       every Vce over the whole ramp.
     - md_startup and the project row md_vce_startup at tt, slow and fast, 0.992, 1.048 and
       0.942 V over the specification's 10 us ramp. The crossings, run once with ``make
       studies``, read up to 1.197 V at slow_cold. A 1 us ramp takes QW and QY over 1.2 V at
       the temperature crossings (the multiplier-divider's design note, Start-up). Still to
       come: hbt_vce_startup of the top.
   * - R4
     - With QY's emitter on P the benches still read QY's Vce from Y to NUM.
     - low
     - Each HBT's Vce read between its own collector and emitter nets, from the netlist.
     - The benches take the terms from the device lists; ``tests/test_vce.py`` holds every
       bench's terms against the cell netlists, and a swapped pair fails.
