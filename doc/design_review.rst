Design review of the defuzzifier
================================

The plan of the defuzzifier had two reviews before design work began. Both were read against the
plan and the locked specification. We keep one row per finding, with the case that failed, what
changed and the test or signoff row that now covers it. A row whose test does not exist yet says
so and names the open item in ``signoff/pending`` that holds it.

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
     - Still to come with the multiplier-divider and the reference: md_dc and defuzz_dc at slow
       and fast after calibration, and a bench that prints the net current into node A
       (``todo:cell:md``, ``todo:cell:cref``).
   * - 2
     - md_dc over 40 draws. Half a trim step (0.70 %) and the loop terms (0.30 %) already fill the
       1 % row, and the DAC, output mirror and wiring shares were not counted.
     - high
     - A budget per row, 1.00 % exactly for the multiplier-divider, stated as the tightest row
       with its levers and the rule for a row out of reach.
     - The sizing report (``doc/sizing.md``, written by ``frast size``) prints each row's
       budget from the fitted numbers, and says that md_error_mc's does not close. Still to
       come: md_error_mc in every signoff run (``defuzz:spec:md_error_mc*``).
   * - 3
     - The calibration was held only to within one code of an exhaustive search. One code off
       leaves up to 1.5 steps, 2.1 % of full scale, which fails both error rows while the test
       passes.
     - high
     - The routine must pick exactly the code that the exhaustive two-point search picks.
     - Still to come: a unit test against an exhaustive search, and one run on the extracted
       typical netlist (``todo:check:calibration``).
   * - 4
     - Slow corner. With code 8 at the centre the trim spans -11.2 % to +9.8 %, and the slow
       corner already needs about +9.4 %.
     - medium
     - Design centre between codes 7 and 8, with a symmetric range that the sizing sets from the
       corner shift and 3.5 sigma.
     - ``frast size`` sets the design centre between codes 7 and 8 and the range from the larger
       need, and the sizing report prints each need against the range at tt, slow and fast
       (tests/test_trim.py holds a need one step beyond the range as unmet). Still to come:
       md_error_corners and defuzz_error_corners at slow and fast.
   * - 5
     - The trim range left out the reference's own mismatch. A 1:8 core with few instances puts
       about 2.5 % sigma on c1, so 3.5 sigma at tt is about 12 %, beyond the top code.
     - medium
     - The reference core is sized for about 1 % sigma, and the range covers loop and reference
       together.
     - ``frast size`` sizes the core's instances for c1's own sigma of 1 % or less from the fit,
       and the trim range covers loop and reference together. tests/test_reference.py holds the
       predicted sigma against 40 draws of a schematic core and the predicted corner shift
       against corner runs of it. Still to come: md_error_mc and defuzz_error_mc.
   * - 6
     - VDD ramp. DEN and Iy push current into W and Y before DW (about 1.5 V) and DY (about
       2.2 V) regulate, so Vce of QW reaches about 1.4 V and Vce of QY 1.26 to 1.4 V.
     - high
     - Bias-ready sequencing holds the output cascodes and Iy off, and clamps that are off in
       normal operation hold Y, W and the collector of QO within 1.2 V.
     - Still to come: hbt_vce_startup and startup at every corner. The scalers side of the hold
       is built (second review, case 3).
   * - 7
     - DY loop at Ix = 150 uA. Y carries about 0.3 pF, node B about 0.8 pF of bases and the
       follower about 5 uA, so the crossover lies above the follower pole and the phase margin
       is 20 to 35 degrees.
     - medium
     - Compensation at Y as well as W, with follower currents sized from stability at the
       fastest point.
     - ``frast size`` sizes both followers and the collector capacitances from the stability
       rule at each loop's fastest point (sizing report, "Drivers and compensation"). Still to
       come: md_settle, whose steps at Ix = 150 uA and Iw = 50 uA fail a ringing loop.
   * - 8
     - DW loop. Compensating with a 5 to 10 uA follower needs 18 to 40 pF at W, which gives a
       time constant of 60 to 125 ns at Iw = 8 uA and about 690 ns to settle the h3 step.
     - high
     - Followers raised (DW tail about 60 uA, DY about 20 uA) and C_W near 3 pF.
     - ``frast size`` picks the least follower current that keeps the lag of the DEN path over
       the h3 step within 5 ns, with C_Y raised to match part of it (sizing report). Still to
       come: settle_corners, settle_mc and md_settle at Iw = 5 uA.
   * - 9
     - Area as a bounding box. A ring of 76 dummies around 320 HBTs adds about 3,600 um2, and the
       plan's own total became about 40,600 um2.
     - high
     - HBT array capped at 15,000 um2 with dummies and ties, area budget recomputed to about
       34,000 um2.
     - The sizing report prints the area budget with dummies and ties and the first floorplan's
       box, which is over the limit as the parts are sized now. Still to come: the area row once
       the top is laid out (``defuzz:spec:area``). The area of the scalers cell is in the
       README's figure table.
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
     - Still to come with the first full layout. CI's own 60-minute bound holds meanwhile.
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
     - Still to come, widened by the second review, case 2 (``todo:cell:md``).

Second review
-------------

The second review came from reading the plan and the specification. We ran the shortest
simulation that shows a case where the part exists, and wrote the rule into the open item of the
part where it does not.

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
     - not built yet
     - The output mirror gets its own cascode bias and is sized for 0.8 V of headroom at 25 uA,
       and the error is also run with OUT at 0.5 V and at VDD - 0.8 V.
     - ``todo:cell:md`` carries the rule.
   * - 3
     - One cascode line held at VDD during power-up turns the input cascodes off too. The
       external sinks then pull the H pins and mirror gates to VSS, and on release the outputs
       surge far above their settled current.
     - fixed
     - The scalers have two cascode gate lines. VCP_IN biases the input cascodes at all times,
       and only VCP_OUT is held at VDD and released. The reference must release VCP_OUT over
       at least 1 us.
     - The project's row scaler_release (bench scaler_release) at tt, slow and fast, and the
       planted fault shared_cascode_bias, which joins the input cascodes to VCP_OUT in every
       view and must fail that row. ``todo:cell:cref`` carries the release rule.
