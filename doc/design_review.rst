Design review
=============

This table tracks the findings of the plan's design review, of the second review of the plan and of the review of the offset-storage change, and what the tables and the sizer turned up. Each row names the failing case, the fix we adopted, and the test or run that covers it. A row whose cover is not built yet says so in the last column and has a row in ``signoff/pending``.

Findings 1 and 7 were simulated by the first review. The others were found by arithmetic on the plan's numbers. Both cases of the second review were then simulated by ``make review2`` (``doc/studies/review2.md``), which also turned up R2.3.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 28

   * - #
     - severity
     - failing case
     - fix
     - cover
   * - 1
     - blocker
     - The booster input pairs sit at 1.2 V to 1.9 V of source-to-bulk voltage. A gm/ID grid that stops at 1.0 V raises on every booster query, so the sizer cannot evaluate either booster.
     - VSB from 0 to 2.5 V in 0.25 V steps, VDS every 50 mV below 0.3 V. The sizer exits non-zero and names the rows it misses when no trial is feasible.
     - Covered. The tables span VSB from 0 V to 2.5 V in 0.25 V steps and VDS every 50 mV below 0.3 V. A lookup at VSB 1.9 V succeeds and one at 2.6 V raises, naming the axis (``tests/test_tables_check.py``). Every device of the sized OTA lies inside the grid at every corner (``test_every_sized_device_lies_inside_the_grid_at_every_corner``), and an impossible supply-current limit makes ``gomsa size`` exit 1 naming ``supply_current`` with its figure, corner and limit (``test_impossible_supply_current_fails_and_names_the_row``).
   * - 2
     - blocker
     - The phase-margin row names ``mdac``, but a bench that joins ``ota`` and ``mdac_sc`` itself does not hold that cell and lacks the joining wires.
     - ``mdac_loop`` is a command bench on the extracted ``mdac``. It moves the input-pair gates off the labelled OTA input nets and puts a differential Tian probe there.
     - Not covered yet (``mdac:spec:phase_margin``). Planned: the command bench against a probe on the split cells in schematic simulation, within 2 degrees.
   * - 3
     - blocker
     - About 200 ngspice runs in a whole sign-off run. Library loading, DRC, LVS and extraction with 20 s to 30 s transients put CI on 2 cores at 67 to 78 minutes against 60.
     - CI is budgeted as run count times measured run time, 100 core-minutes at most. The residue transient runs 8 periods at most, Monte Carlo benches use the cheapest method, and the tables are one ngspice run per device and corner.
     - Partly covered. ``doc/ci_budget.md`` holds the CI steps of ``.ci/run``, now with the tables: one ngspice run a device and process, six in all. No bench exists yet, so no bench is timed (``gomsa:ci_budget``).
   * - 4
     - major
     - The sampled noise is ``2kT(Cs+Cf+Cp)/(Cs+Cf)^2``, which gives 178 µV at ss and 85 °C and 189 µV at the low MIM corner. A short transient with unseeded noise would read above 200 µV in a quarter of runs.
     - The judged figure is deterministic, from extracted capacitances and ``.noise``. The planner aims at 170 µV or less at the low MIM corner and 85 °C.
     - Partly covered. The planner holds the three input-referred terms (switches, the OTA's φ1 sample, its φ2 hold) to 170 µV at 85 °C with the MIM at the kit's low corner. ``Cs = Cf`` = 1.076 pF nominal (0.935 pF at the low corner) gives 169.2 µV (``doc/planner.md``, ``make`` at d180923). Each term is held to a hand calculation, and the MIM density and spread to ngspice (``tests/test_planner.py``, ``tests/test_mim.py``). Still open (``mdac:spec:input_noise``, ``gomsa:studies:trnoise``): the deterministic bench, three identical runs at ss_3v0, and a seeded transient of 200 samples within 15 % in power.
   * - 5
     - major
     - The offset budget left out the booster offsets and put the current sources below their saturation voltage. With σ = 1.8 mV, a 40-sample 3σ estimate exceeds 6 mV in 15 % of sample draws.
     - Target σ ≤ 1.5 mV with every term, booster inputs of 30 µm² or more, sources at their saturation voltage plus 0.15 V at ss and 85 °C, area to the sources and sinks.
     - Partly covered. The sizer holds σ with every term to 1.5 mV at every corner: 1.45 mV at ss_3v6 and 1.44 mV at ss_3v0 (pair 0.88 mV, sources 0.90 mV, sinks 0.68 mV, boosters 0.09 mV and 0.05 mV), and the sources and sinks at their saturation voltage plus 0.15 V at ss and 85 °C, 0.20 V at ss_3v0 (``doc/sizing.md``, ``make`` at cbc2035). The booster inputs are not held to 30 µm². The sizer refers a booster's offset through the sources' or sinks' output conductance over ``gm1``, 0.021 (BP) and 0.010 (BN) at ss_3v0 against the plan's 0.15, and 10 mV in series with a booster input moves the input offset by 0.18 mV and 0.09 mV in ngspice (``test_booster_offset_reaches_the_input_as_predicted``). A 30 µm² gate on the folding node made the booster loop underdamped (Sizer, S2). Still open (``mdac:spec:offset``, ``gomsa:studies:monte_carlo``): ``make mc N=1000`` against the sizer's σ within 10 %.
   * - 6
     - major
     - ``booster_tail_halved`` planted in the netlist template leaves the extracted layout at full tail, so it fails only LVS. An unboosted folded cascode of long devices may exceed 72.25 dB anyway.
     - The fault is planted where the sizing record becomes booster sizes, which feeds netlist and layout alike. A second entry is caught by ``gomsa predict``. The sizer predicts the halved-tail gain. The design is never weakened to catch it.
     - Partly covered. The booster sizes reach the netlist only through ``gomsa.sizing.record.booster_sizes`` (``test_netlist_takes_the_booster_sizes_from_their_one_function``). The ``gomsa predict`` entry, ``booster_tail_halved_predict``, halves each tail there, renders the netlist again and is caught by ``make predict`` in ``signoff run``: on the design of commit 17a4132 the gm of the boosters' devices, the gain (10 dB to 18 dB low), the loops' damping and the clocked common mode leave their tolerances (at commit cbc2035 the operating-point guard tripped first). The sizer predicts the least DC gain with both tails halved at 48.5 dB to 55.9 dB at 3.0 V, but ngspice gives 106.9 dB to 121.4 dB for the same netlist in that faults run (``doc/sizing.md``), so on this design the ``dc_gain`` row would not catch the fault and the sizer's halved-tail figure reads far low. The design was not changed to bring either about. Still open (``gomsa:faults:booster_tail_halved``): the ``spec:dc_gain`` entry, which needs the ``ota_dc`` bench.
   * - 7
     - major
     - Reading the ss table at ff moves gm at fixed current density by only 1.30x to 1.50x, so a tolerance set to catch a factor of 2 misses the fault.
     - ``gomsa predict`` tolerances of ±20 % on gm and GBW and ±3 dB on gain.
     - Covered for ``gomsa predict``. Its tolerances are ±20 % on gm and GBW and ±3 dB on gain. The ``ss_read_as_ff`` fault is a patch of the lookup that ``signoff run`` applies to a copy, and ``make predict`` fails under it. Under the patch every predicted NMOS gm at ff_3v0 moves by 1.36 to 1.53 times (``test_ss_read_as_ff_moves_every_nmos_gm``, commit cbc2035). The tables give gm at ff over gm at ss, at the same ID/W and L, of 1.37 to 1.55 for the NMOS (``make table-study`` at 2e830ef), and the PMOS falls to 1.27, so the PMOS devices are not all held to 1.3.
   * - 8
     - major
     - ``ota`` has ports ``PHI1B`` and ``PHI2B`` but ``mdac_sc`` had none, so the PMOS halves of the CMFB switches floated in ``mdac``. LVS cannot see a gate that floats in the schematic too.
     - ``mdac_sc`` exports ``PHI1B`` and ``PHI2B``. ``gomsa erc`` fails when a gate net of ``mdac`` has no driver.
     - Not covered yet (``gomsa:erc``). Planned: ``gomsa erc`` on the built netlists with a case that leaves one gate undriven.
   * - 9
     - major
     - AC and noise benches that tie the summing and CMFB nodes to fixed levels open the DC loops and rail the output.
     - 1 GH inductors across each ``Cf``, an ideal common-mode loop for the CMFB node, operating-point guards (``|Vod| ≤ 10 mV``, common mode within 20 mV of ``VCM``), transients that start with ``PHI1`` high and judge only settled periods.
     - Partly covered. The deck of ``gomsa predict`` has a 1 GH inductor across each ``Cf`` and an ideal common-mode loop on CMC through a 1 GH inductor, prints the differential output and the common mode, and fails outside ``|Vod| ≤ 10 mV`` and 20 mV of ``VCM`` (``test_operating_point_with_an_output_offset_fails``, ``test_operating_point_off_its_common_mode_fails``). At all six corners, ff_3v0 and ss_3v0 among them, it gives 0.000 mV and 1.4992 V to 1.4996 V (``make predict`` at cbc2035). Still open (``mdac:spec:*``): the benches and their transients.
   * - 10
     - major
     - A next-stage load that the φ1 reset clears hides the slewing from the opposite extreme. 0.75 pC per side instead of 0.5 pC, and the error reaches about 0.85 LSB.
     - The benches load the block with a switched copy of the next stage's sampling network, precharged to the opposite extreme. Slew budget 75 µA per side, tail 150 µA.
     - Not covered yet (``mdac:spec:residue_error``). Planned: the residue bench includes the opposite-extreme case and prints ``settle_ns``.

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 28

   * - #
     - severity
     - failing case
     - fix
     - cover
   * - R2.1
     - blocker
     - In φ1 the top plates sit at ``VCM`` and the OTA outputs are only shorted, so the capacitors never store the OTA offset. In φ2 it reaches the output as Vos/β, with β = 0.40. The allowed 6 mV becomes 3.8 LSB at the stage input, and a one-sigma part at 1.5 mV gives 0.95 LSB, against 0.5 LSB. ``mdac_residue`` runs without mismatch and would pass.
     - The OTA of φ1 is closed in unity gain so that ``Cs`` and ``Cf`` store its offset, with that phase's noise and stability in the budget. ``mdac_residue`` also runs over mismatch samples outside CI. This is the rule for the ``ota`` and ``mdac_sc`` cells when they are drawn.
     - Partly covered. The case holds: the behavioural deck of ``make review2`` gives 0.95 LSB at 1.5 mV and 3.8 LSB at 6 mV with the plan's φ1, and 0.001 LSB with the OTA in unity gain. The planner's part is built: the noise budget carries the OTA's φ1 sample, ``(4/3) n kT/(Cs + Cf + Cp)`` referred to the input by ``(Cs + Cf + Cp)/(2 Cf)``, 90.4 µV at 85 °C and the low MIM corner, and that term moves ``Cs = Cf`` to 1.076 pF (``doc/planner.md``, ``make`` at d180923). The sizer's part is built: it predicts the OTA's φ1 noise from its own devices (96.5 µV at ss_3v6), the φ1 loop's crossing and margin, and the damping of every closed-loop pole of the half circuit in φ1 (``doc/sizing.md``, ``make`` at cbc2035). Still open (``mdac:spec:residue_error``, ``gomsa:studies:monte_carlo``): the open-loop gap from 46 ns to 49 ns in simulation and the residue bench over mismatch.
   * - R2.2
     - major
     - Sign-off runs the Monte Carlo rows at the two typical corners only, while the offset budget is set at ss and 85 °C. A σ that is 10 % higher at ss turns a 5.7 mV 3σ at tt into 6.3 mV.
     - ``make mc`` runs both mismatch benches on the extracted netlists at all six corners before a release, holds them to the same limits and lists every miss.
     - Not built yet (``gomsa:studies:monte_carlo``). For the input pair the case does not hold in simulation: the kit's threshold mismatch has no corner or temperature term, and 200 pairs of 100 µm² give σ = 1.171 mV at tt and 1.189 mV at ss and 85 °C with the same seed (``make review2``). The sources, sinks and boosters are referred to the input by gm ratios that do move with the corner, so the six-corner runs are kept. The sizer predicts σ at all six corners, 1.36 mV to 1.45 mV with the highest at ss_3v6 (``doc/sizing.md``, ``make`` at cbc2035).
   * - R2.3
     - major
     - A device simulated with instance ``m`` shares one mismatch draw among its copies, because ``m`` does not reach the model's ``mult``. Its σ then reads √m too high: 1.657 mV against 1.171 mV for the same 100 µm² as m = 2 (``make review2``). The netlists write each finger group with ``m``.
     - The offset and gain-error benches must give each device its true area in the mismatch term, by separate instances or by ``mult``, and the choice is checked against one sample of the extracted netlist.
     - Partly covered. The ``caparray`` schematic writes every MIM unit as its own instance (``test_netlist_has_one_instance_a_unit_top_plate_first``), and Magic's extraction of the cell lists every unit apart (``signoff run`` at d180923). The ``ota`` netlist writes every device as one instance with ``w`` its whole width and ``nf`` fingers, because the kit's subcircuit passes ``w`` and ``nf`` to the model but ``mult`` only to the mismatch term. A first netlist with ``mult`` fingers drew 154 µA from VDDA in ngspice against 0.76 mA predicted. Still open (``mdac:spec:offset``): the offset and gain-error benches, with the check against one sample of the extracted netlist.

Review of the offset-storage change
-----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 28

   * - #
     - severity
     - failing case
     - fix
     - cover
   * - R3.1
     - major
     - With the OTA in unity gain it supplies the whole tracking charge of the new sample. After a +1 V to -1 V sign change the summing nodes are kicked by about 0.6 V, and at ``gm1`` = 0.70 mS with 10/0.5 µm switches the stored charge is still 0.28 LSB off at 46 ns.
     - The φ1 sample gets 0.05 LSB of the residue error. The sizer predicts the sign-change transient with the switch resistances and ``1/gm1`` in the path, and the output excursion, and keeps the output devices saturated over it.
     - Partly covered. The sizer predicts 0.024 LSB at ss_3v0 with 35 µm unity-gain switches and a 0.56 V excursion (``doc/sizing.md``, ``make`` at cbc2035). The ngspice transient of the sized OTA with its switches gives 0.035 LSB, 1.50 times the prediction, at the edge of the test's factor of 1.5 (``test_phi1_sample_matches_ngspice``). Still open (``mdac:spec:residue_error``): the residue bench with the sign-change step.
   * - R3.2
     - major
     - A φ1 switch joining ``OTAP`` and ``OTAN`` with the unity-gain switches closed ties the summing nodes together and stores only 25 % to 38 % of the offset.
     - No output reset in φ1.
     - Not built yet (``mdac:lvs:mdac_sc``: no ``mdac_sc`` netlist exists). Planned: a netlist test of ``mdac_sc`` that fails when any switch joins ``OTAP`` to ``OTAN``.

Review of the two-stage option
------------------------------

The two-stage class A/AB option (``ota_ab``) is sized, netlisted and checked in ngspice (``doc/two_stage.md``). Each row names the case of the review, the fix we built and what covers it. The figures of the last column are from ``make predict`` on the build of the commit that pinned the arithmetic (README, Commands), which gave ``ota_ab`` the design of its present record.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 28

   * - #
     - severity
     - failing case
     - fix
     - cover
   * - R4.1
     - major
     - In φ1 the compensated output is a low impedance at the crossing, so the unity-gain switch's on-resistance and ``Cs + Cf + Cp`` make a loop pole of their own (478 Ω at ss, 85 °C and 3.0 V for a 20/0.5 µm gate, 45° of margin left).
     - ``ota_ab`` has its own unity-gain switch width in the search. Its on-resistance is read from the tables at VCM and at both ends of the φ1 excursion, the loops are solved at both, and the phase-margin and damping rows take the least. Its capacitance is in ``Cp``, β and the noise.
     - ``gomsa predict --topology ota_ab`` runs both loops with the kit's gates at ss_3v0 and ff_3v6 and holds each margin to ±5° and each crossing to ±20 % (the φ1 margin 66.5° in ngspice against 66.2° predicted at ss_3v0 and 69.3° against 68.9° at ff_3v6, the φ2 margin 72.3° against 72.4° and 76.7° against 76.9°, the crossings within 4.1 %).
   * - R4.2
     - major
     - The PMOS half follows ``VDD - VCM`` through its drain voltage while the NMOS half holds, so their difference falls on the output CMFB devices and the output common mode wanders.
     - The sizer solves both halves at every corner, at VCM and both ends of the swing and with the first stage's outputs where its CMFB leaves them, and holds their difference between 0.25 and 4 times ``oc``'s design current (rows ``class_ab_low`` and ``class_ab_high``). The output CMFB refreshes to a replica of one half, trimmed at tt, and the output common mode with both CMFBs' steps is held to 20 mV (``cm_level``), and so is the output common mode with the first stage's common mode 5 mV off its prediction and the PMOS half's current 2 % off (``cm_guard``).
     - The refreshed run of ``gomsa predict`` at six corners holds the drain currents of ``on``, ``op`` and ``oc`` to ±10 % and the output common mode to ±10 mV (the currents within 4.5 % and the output common mode 1.4 mV to 7.7 mV below the sizer's). ``test_a_pmos_mirror_outside_the_range_is_rejected`` draws ``op`` at 0.6 and at 3 times its width, and the sizer names ``class_ab_low`` and ``class_ab_high``.
   * - R4.3
     - major
     - The output stage inverts in common mode through its NMOS device but not through the PMOS mirror path, so the compensation capacitors can return the output common mode to the cascode sources with positive sign, and a weak first-stage CMFB leaves a right-half-plane common-mode pole.
     - The sizer solves the common-mode half circuit with both CMFB loops, the class AB halves and both capacitors in φ1, φ2 and the open interval at every corner, and holds the least damping of its poles to 0 (0.2 in the search), a real pole in the right half-plane counting −1.
     - The common-mode run of ``gomsa predict`` at ff_3v6 fails when ngspice shows a right-half-plane pole that the sizer does not (no pole in the right half-plane, the slowest at −1.1 MHz in ngspice against −33 MHz in the sizer, whose common-mode half circuit holds the bias lines at AC ground). A pole of the fit that a zero of the fit cancels to within a millionth of its size is a Froissart doublet and is left out; the present record's run had one at +0.016 MHz, which ``test_the_doublet_of_the_committed_ota_ab_at_ff_3v6_is_left_out`` holds. ``test_a_weak_first_stage_cmfb_is_rejected`` puts the first-stage CMFB at 40 fF, and the sizer names ``cm_poles``.
   * - R4.4
     - minor
     - ``ota_ab`` has two CMFB nodes, and a bench with one ideal loop leaves the first stage's common mode, and with it the class AB current, at an arbitrary point.
     - Each CMFB node of the ``ota_ab`` decks has its own ideal loop through a 1 GH inductor, and the held run fails when the first stage's common mode is more than 5 mV from VXR.
     - ``test_predict_two_stage.py`` sets the loop's target 10 mV off and the run fails, and at 0 it passes (the held runs put the first stage's common mode within 0.08 mV of VXR at all six corners).

Sizer
-----

The first sizings of the OTA were run in ngspice by ``tests/test_sizing_spice.py``. Rows S1 to S4 are failures of those runs, S6 and S7 failures of the search at other specifications, and S8 and S9 failures of the loop model and of the CMFB that an ngspice check of the MDAC's loops and of the clocked OTA found, each with what we changed (``doc/sizing.md``).

.. list-table::
   :header-rows: 1
   :widths: 4 34 34 28

   * - #
     - finding
     - what we did
     - cover
   * - S1
     - Each booster's CMFB set all of its long PMOS sources through one diode. That node, loaded by the wide gates, sat near 13 MHz, and the boosters' common mode oscillated near 50 MHz.
     - The CMFB sets half of the booster's sinks on 1 µm devices, and the sizer solves each booster's common-mode loop and holds its margin to 63°. This is the sizer's model.
     - The φ1 transient settles to a tenth of the predicted sample error 2 µs after the step (``test_phi1_run_settles``), which does not measure the margin. Probed in ngspice on the record of commit 05a7b86 (outside CI, not committed), booster BN's common-mode loop has far less margin, below 60°.
   * - S2
     - After the sign change the outputs oscillated differentially near 40 MHz. The booster loops were underdamped, with the folding-node pole of long, wide PMOS sources at 160 MHz, and the loop gains at the OTA input did not show it.
     - The sizer finds the closed-loop poles of the differential half circuit with both boosters in φ1 and φ2 and holds their least damping to 0.5 (0.55 in the search).
     - The same transient, and the damping floor of ``gomsa predict`` on the loop gains in ngspice (design review, S8). The sized design of commit 17a4132 has a least damping of 0.84 in the half circuit.
   * - S3
     - The φ1 sample was 38 LSB off at 46 ns against 0.04 LSB predicted. The sources carried less than the tail, so a folding node collapsed by 1.8 V while the pair slewed and the booster railed.
     - The sources carry at least the whole tail.
     - ``test_phi1_sample_matches_ngspice``.
   * - S4
     - S sat 40 mV to 65 mV above its prediction and F up to 50 mV below at 3.6 V. The sizer took mirrored currents as exact, and the booster CMFBs took up the mirrors' errors at their own drain voltages with an offset of their pairs.
     - The CMFB sets half of the sinks' current and its pairs drain into like diodes. The sizer solves each mirror from its diode's gate voltage at its own drain voltage, and each booster's CMFB offset from the current its controlled sinks must carry.
     - ``test_node_matches_ngspice``: S, tail, VGP and VGN within 4.7 mV and F within 38 mV at all six corners (commit cbc2035).
   * - S6
     - Tried as a new user would at commit b7bb951, 11 bits at 10 MS/s and 12 bits at 5 MS/s kept designs with the tail at its fixed 80-unit ceiling and the bottom-plate switch at its fixed 100 µm ceiling, and at 20 MS/s only 2 of 600 runs met every row with that switch on its ceiling.
     - The search box follows from the specification, the plan and the tables: lengths on the table grid, gm/ID within the tables' saturated reach at every process, currents up to the supply row, extra headroom up to the supply and switches from the finger rule up to the width whose own capacitance equals ``Cs + Cf``. The record names every edge that its design touches. The local search doubles a variable's step after a move that improves.
     - ``test_a_20_msps_specification_moves_the_ceiling_and_not_the_verdict`` (more than 2 of 600 trials meet every row, and no switch sits on its ceiling), ``test_every_edge_of_the_kept_design_is_an_edge_of_its_box``, and the box tests of ``tests/test_study.py``. The 11-bit and 12-bit cases were run once outside CI at commit 936f5d0: both met every row, with tails of 70 and 94 units and bottom-plate switches of 216 µm and 325 µm.
   * - S7
     - With the ceilings gone, the start of the 12-bit case asked for a 1.22 mA tail, and at ss_3v6 its output at the low end of the φ1 excursion left the NMOS cascode 29 mV of VDS, below the tables' 50 mV. The evaluation raised, so the start could not be sized and no neighbouring design either.
     - The output cascodes are read at the tables' least VDS where the output runs into them, so such a design keeps its figures and misses the output-headroom row by as much as it is short.
     - ``test_a_design_whose_output_runs_into_its_cascodes_has_figures_and_misses_the_row`` on the 12-bit start, which fails without the change.
   * - S8
     - An ngspice check outside the project, of the design of commit 5ad17d0 in the MDAC's two loops with thick-oxide transmission gates at the record's widths, found the lesser margin 76.5° to 77.5° against 84.6° to 87.5° predicted, crossings 5 % to 12 % above the prediction, and the least damping of the closed-loop complex pair 0.43 to 0.46 in φ1 against 0.55. The loop runs of this change, once outside CI on the record of commit 8fe0694, gave the φ1 margin 84.2° against 91.8° at tt_3v0 and 82.4° to 84.6° against 85.5° to 91.8° over the corners. With the switches as 1 Ω resistors the half circuit and ngspice agreed within 0.1° on that record (79.9° in φ1 at tt_3v0, a run outside CI), so the lag was in the switch model. The loop gains were a one-pole OTA (the folding node) in the switch network, and both they and the half circuit of the damping rule took the bottom-plate and feedback switches at their greatest on-resistance over the swing, whose zero with the array reads phase lead that the loop at VCM does not have (270 Ω against 132 Ω for the bottom-plate switch at tt_3v0 in that record).
     - Both loop gains come from the half circuit with both boosters through a probe at the OTA input, as the benches take them, and the loops and the closed-loop poles are solved with those switches at VCM and at both ends of the swing. The rows take the least over the three levels. The design was sized again.
     - ``gomsa predict`` runs both loops with the thick-oxide gates at every corner and holds each crossing to ±20 %, each margin to ±5° and the least damping of the closed-loop poles fitted to the loop gain to 0.5 (``make predict`` on the build of commit 17a4132: the φ1 margin 85.4° to 86.6° in ngspice against 85.7° to 86.9°, the φ2 margin 88.2° to 89.4° against 87.2° to 87.6°, the crossings within 2.3 %, and the least damping 0.87 in ngspice against 0.85 to 0.95 predicted). ``test_fit_gives_the_least_damping_of_the_half_circuit`` holds the fit to the half circuit's own poles.
   * - S9
     - The same check found the output common mode at 1.58 V to 1.72 V at the end of φ1 and 1.48 V to 1.53 V at the end of φ2 after 40 clocked periods, against 1.5 V, and 1.49 V in both phases with ideal CMFB switches. The clocked run of this change, once outside CI on the design of commit 8fe0694, ended φ1 at 1.589 V and 1.787 V and φ2 at 1.490 V and 1.564 V at ss_3v0 and ff_3v6 after 24 periods. The CMFB's 5 µm gates left their channel and overlap charge on its 50 fF capacitors. A plain replica of the sinks also put VBCM 11 mV to 15 mV off the level that the sinks need in that record.
     - The sizer searches one capacitance for ``Cc`` and ``Cr`` and both halves of the CMFB gates, predicts the common-mode step that the gates' charge leaves at the end of each phase and holds it to 10 mV, and the output common mode with the reference's error to 20 mV. The load of the CMFB capacitors is in both loops and in the noise. The CMFB reference diode is trimmed to the sinks' level at tt.
     - The clocked run of ``gomsa predict`` (24 periods at ss_3v0 and ff_3v6) holds the output common mode within 20 mV of VCM at the end of both phases (``make predict`` on the build of commit 17a4132: −10.0 mV and −6.9 mV at the end of φ1 and φ2 at ss_3v0, +4.6 mV and −0.2 mV at ff_3v6). The planted fault ``cmfb_caps_tenth`` puts both CMFB capacitors at a tenth in the netlist and must fail it. ``test_phi1_step_of_a_small_cmfb_matches_ngspice`` holds the model's φ1 step to ngspice within 30 % with the CMFB at 50 fF.
   * - S10
     - ngspice runs outside CI on the record of commit 05a7b86 read the residue, the output common mode at ss_3v6 and booster BN's common-mode margin far worse than the sizer.
     - The README and ``doc/sizing.md`` say so.
     - Not covered yet (``mdac:spec:residue_error``).

gm/ID tables
------------

The tables of ``gomsa tables`` were checked against fresh ngspice runs by the unit tests (``tests/test_tables_check.py``) and by ``make table-study`` (``doc/studies/tables.md``, commit 2e830ef). Each row is a finding of those runs and what we did about it. Misses stay in ``tests/misses.toml``.

.. list-table::
   :header-rows: 1
   :widths: 4 34 34 28

   * - #
     - finding
     - what we did
     - cover
   * - T1
     - Deep in cut-off at ff and -40 °C the NMOS model returns gm = 0 at 39 grid points and a negative gmb at 780, all at 1.3e-19 A or less, so gm cannot be interpolated in its logarithm.
     - Interpolation runs in log(ID) and in the ratios gm/ID, gds/ID and gmb/ID. The tables must hold ID, gds, the capacitances, vth and vdsat above zero and gm at zero or above.
     - Garbled-input tests on the CSV reader and on the simulator output (``tests/test_tables_csv.py``, ``tests/test_tables_build.py``).
   * - T2
     - Interpolating at fixed VGS between two VSB levels averages gm/ID curves that the body effect shifts, which put ID/W 10.8 % off at gm/ID = 14 S/A (NMOS, ss, 4 µm).
     - Design lookups solve for VGS on each neighbouring grid slice and interpolate the figures at the target gm/ID or current density. The worst ID/W error fell to 3.0 %.
     - ``test_design_lookups_match_a_fine_sweep`` at 0.5 µm, 1 µm and 4 µm: ID/W, fT and gm/gds within 5 %, VGS within 5 mV, all six device and process pairs.
   * - T3
     - The kit's length bins bend log(ID) against L. Between grid lengths below 1 µm no interpolation along L holds 3 % in weak inversion (up to 26 % in ID and 38 % in gds). At the unit tests' point (0.7 µm) the PMOS at ff reads ID 8.2 % and gm 4.1 % high, and design lookups at 0.7 µm miss gm/gds by up to 9 % or VGS by up to 6.2 mV (``make check`` at e806fb7). The other figures come from ``make table-study``.
     - Linear interpolation in log L is kept, since splines, 1/L and 1/L² axes and alignment by overdrive did no better. The sizer takes its lengths from the grid.
     - Listed misses in ``tests/misses.toml``: the two point rows of the PMOS at ff and the 0.7 µm design lookups at all six pairs.
   * - T4
     - A 0.8 µm wide device gives less gm at the same current density than the width-scaled 10 µm table: 9.1 % and 11.0 % for the NMOS and 8.2 % and 11.3 % for the PMOS at tt and ss (``make check`` at e806fb7). 5 µm devices pass the 7 % test at every corner, and the 10 µm control passes 3 %. The plan's 3 % to 7 % holds only for wide fingers.
     - The sizer keeps fingers at 5 µm or wider, or a narrow-device table is added.
     - ``test_width_scaled_table_gives_gm_at_fixed_current_density``. The four misses at 0.8 µm are listed.
   * - T5
     - At ff and -40 °C the NMOS has a gm/ID plateau below threshold, 22.0 S/A to 23.5 S/A from 0.5 V to 0.85 V at 4 µm, with a small hump, so one gm/ID can have more than one VGS. Below 0.1 nA/µm gm/ID climbs on the cut-off flank above q/kT.
     - Design lookups take the highest VGS that meets the target and ignore gate voltages below 0.1 nA/µm.
     - Made-up curves with two humps in both orders, and the floor just above and below (``tests/test_tables_csv.py``).
   * - T6
     - The corner temperature comes with the process, so a table at the wrong temperature or width would give wrong figures without any error.
     - Each table carries its device, process, temperature and width. ``tables.for_corner`` checks the temperature of the limits file, and ``tables.load`` the width and the grid.
     - ``test_table_at_another_temperature_fails``, ``test_table_of_another_width_fails``.
