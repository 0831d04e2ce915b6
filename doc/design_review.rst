Design review
=============

This table tracks the findings of the plan's design review and of the second review of the plan. Each row names the failing case, the fix we adopted, and the test or run that covers it. A row whose cover is not built yet says so in the last column and has a row in ``signoff/pending``.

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
     - Not covered yet (``gomsa:tables``, ``gomsa:sizing``). Planned: lookups at VSB 1.9 V and 2.6 V, every sized device inside the grid at every corner, an impossible current limit that makes ``gomsa size`` fail.
   * - 2
     - blocker
     - The phase-margin row names ``mdac``, but a bench that joins ``ota`` and ``mdac_sc`` itself does not hold that cell and lacks the joining wires.
     - ``mdac_loop`` is a command bench on the extracted ``mdac``. It moves the input-pair gates off the labelled OTA input nets and puts a differential Tian probe there.
     - Not covered yet (``mdac:spec:phase_margin``). Planned: the command bench against a probe on the split cells in schematic simulation, within 2 degrees.
   * - 3
     - blocker
     - About 200 ngspice runs in a whole sign-off run. Library loading, DRC, LVS and extraction with 20 s to 30 s transients put CI on 2 cores at 67 to 78 minutes against 60.
     - CI is budgeted as run count times measured run time, 100 core-minutes at most. The residue transient runs 8 periods at most, Monte Carlo benches use the cheapest method, and the tables are one ngspice run per device and corner.
     - Partly covered. ``doc/ci_budget.md`` holds the CI steps of the first ``.ci/run``. No bench exists yet, so no bench is timed (``gomsa:ci_budget``).
   * - 4
     - major
     - The sampled noise is ``2kT(Cs+Cf+Cp)/(Cs+Cf)^2``, which gives 178 µV at ss and 85 °C and 189 µV at the low MIM corner. A short transient with unseeded noise would read above 200 µV in a quarter of runs.
     - The judged figure is deterministic, from extracted capacitances and ``.noise``. The planner aims at 170 µV or less at the low MIM corner and 85 °C.
     - Not covered yet (``gomsa:planner``, ``mdac:spec:input_noise``, ``gomsa:studies:trnoise``). Planned: three identical runs at ss_3v0, and a seeded transient of 200 samples within 15 % in power.
   * - 5
     - major
     - The offset budget left out the booster offsets and put the current sources below their saturation voltage. With σ = 1.8 mV, a 40-sample 3σ estimate exceeds 6 mV in 15 % of sample draws.
     - Target σ ≤ 1.5 mV with every term, booster inputs of 30 µm² or more, sources at their saturation voltage plus 0.15 V at ss and 85 °C, area to the sources and sinks.
     - Not covered yet (``gomsa:sizing``, ``mdac:spec:offset``, ``gomsa:studies:monte_carlo``). Planned: ``make mc N=1000`` against the sizer's σ within 10 %.
   * - 6
     - major
     - ``booster_tail_halved`` planted in the netlist template leaves the extracted layout at full tail, so it fails only LVS. An unboosted folded cascode of long devices may exceed 72.25 dB anyway.
     - The fault is planted where the sizing record becomes booster sizes, which feeds netlist and layout alike. A second entry is caught by ``gomsa predict``. The sizer predicts the halved-tail gain. The design is never weakened to catch it.
     - Not covered yet (``gomsa:faults:booster_tail_halved``).
   * - 7
     - major
     - Reading the ss table at ff moves gm at fixed current density by only 1.30x to 1.50x, so a tolerance set to catch a factor of 2 misses the fault.
     - ``gomsa predict`` tolerances of ±20 % on gm and GBW and ±3 dB on gain.
     - Not covered yet (``gomsa:predict``, ``gomsa:faults:ss_read_as_ff``). Planned: the patched lookup moves every predicted gm at ff_3v0 by at least 1.3x.
   * - 8
     - major
     - ``ota`` has ports ``PHI1B`` and ``PHI2B`` but ``mdac_sc`` had none, so the PMOS halves of the CMFB switches floated in ``mdac``. LVS cannot see a gate that floats in the schematic too.
     - ``mdac_sc`` exports ``PHI1B`` and ``PHI2B``. ``gomsa erc`` fails when a gate net of ``mdac`` has no driver.
     - Not covered yet (``gomsa:erc``). Planned: ``gomsa erc`` on the built netlists with a case that leaves one gate undriven.
   * - 9
     - major
     - AC and noise benches that tie the summing and CMFB nodes to fixed levels open the DC loops and rail the output.
     - 1 GH inductors across each ``Cf``, an ideal common-mode loop for the CMFB node, operating-point guards (``|Vod| ≤ 10 mV``, common mode within 20 mV of ``VCM``), transients that start with ``PHI1`` high and judge only settled periods.
     - Not covered yet (``mdac:spec:*``). Planned: each bench prints Vod and the common mode, with runs at ff_3v0 and ss_3v0.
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
     - Not built yet (``mdac:spec:residue_error``, ``gomsa:studies:monte_carlo``). The case holds: the behavioural deck of ``make review2`` gives 0.95 LSB at 1.5 mV and 3.8 LSB at 6 mV with the plan's φ1, and 0.001 LSB with the OTA in unity gain. The costs of unity-gain φ1 (sampled OTA noise, φ1 settling, the open-loop gap from 46 ns to 49 ns) are not simulated yet.
   * - R2.2
     - major
     - Sign-off runs the Monte Carlo rows at the two typical corners only, while the offset budget is set at ss and 85 °C. A σ that is 10 % higher at ss turns a 5.7 mV 3σ at tt into 6.3 mV.
     - ``make mc`` runs both mismatch benches on the extracted netlists at all six corners before a release, holds them to the same limits and lists every miss.
     - Not built yet (``gomsa:studies:monte_carlo``). For the input pair the case does not hold in simulation: the kit's threshold mismatch has no corner or temperature term, and 200 pairs of 100 µm² give σ = 1.171 mV at tt and 1.189 mV at ss and 85 °C with the same seed (``make review2``). The sources, sinks and boosters are referred to the input by gm ratios that do move with the corner, so the six-corner runs are kept.
   * - R2.3
     - major
     - A device simulated with instance ``m`` shares one mismatch draw among its copies, because ``m`` does not reach the model's ``mult``. Its σ then reads √m too high: 1.657 mV against 1.171 mV for the same 100 µm² as m = 2 (``make review2``). The netlists write each finger group with ``m``.
     - The offset and gain-error benches must give each device its true area in the mismatch term, by separate instances or by ``mult``, and the choice is checked against one sample of the extracted netlist.
     - Not built yet (``mdac:spec:offset``).
