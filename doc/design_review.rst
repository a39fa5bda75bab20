Design review
=============

The plan was reviewed before design work by reviewers who had no part in it.
Findings 1 to 13 and the minor findings come from that review, R2-1 and R2-2
from a second reading of the plan. Each row gives the failing case, its
severity, the fix, and the test or run that covers it now. "Not yet run" means
exactly that: the fix is in the plan or the circuit, but no run has shown it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With 0.8 uA full scale the trim step is about 6 mV, five times the 1.2 mV limit.
     - serious
     - Iu near 5 nA, step 2 Iu G / gm in the 1.125 to 1.2 mV window at 27 C.
     - ``trimdac`` bench (rows trim_reach, trim_step, run by make trimdac-bench outside CI); ``pm`` bench runs the bilinear OTA at codes 0 and 31.
   * - 2
     - The 15 to 16 carry exchanges 15 units for 16, so weak-inversion units lose the step to mismatch.
     - serious
     - Units in strong inversion at ten times Iu, summing nodes mirrored down 10:1 and cascoded.
     - ``trimdac`` bench on three mismatch samples at every corner (make trimdac-bench, outside CI).
   * - 3
     - Four OTA offsets reach the output with a gain near 2, 14 mV at 3 sigma before charge injection.
     - serious
     - OTA input offset at most 0.75 mV (1 sigma).
     - ``trim`` bench (trimmed_offset, make trim-bench, outside CI); four of its nine runs were made for this cut. The OTA's own offset from the model's block simulation is not yet run.
   * - 4
     - The high-Q section first overshoots 13% and reaches 1.6 times full scale.
     - serious
     - Order LQ2, HQ, LQ1, BL; largest L1 norm 1.063, step overshoot 1.8% after rounding.
     - ``filter/design.py`` report; ``step`` bench prints the largest swing at each section output; ``sine`` bench.
   * - 5
     - A minimum-length lvt switch is too resistive at ss_cold.
     - serious
     - lvt L of 0.5 um in the transmission gate, sized for on-resistance on the signal side.
     - ``tgate`` design bench (make tgate-bench): 75 kohm at most over vcm +- 0.4 V at ss_cold. The pfet is at L 0.18 um, because at 0.5 um it reached 549 kohm near vcm + 0.2 V.
   * - 6
     - A failed measurement in an ngspice loop keeps its old value and misleads the trim search.
     - serious
     - One measurement name per code; a missing, failed or unparsable value stops the procedure.
     - ``tests/test_trim.py``.
   * - 7
     - A bench that starts with en high leaves the sequencer in an unknown state.
     - serious
     - Every whole-circuit bench holds en low until vdd and vcm have settled; asynchronous reset from en.
     - ``wake`` and ``step`` benches; ``seqreset`` (Icarus reset test).
   * - 8
     - The step comparison had no defined baseline, instants or trim code.
     - serious
     - Baseline at the last end of ph2 before the step, step at 6 ms inside ph1, readings at the end of every ph2, code 16.
     - ``step`` bench (step_gain). The model comparison (model_agreement) is not yet run because the model is not built.
   * - 9
     - Sequencer leakage takes 55 to 100 nA of the 200 nA power-down budget.
     - serious
     - Sequencer budget of 70 to 80 nA, nine kit cells after synthesis.
     - ``pdown`` bench at ff_hot.
   * - 10
     - Clock pins driven straight from the 40 kHz bench clock add about 25 nA in power-down.
     - serious
     - One low-crowbar receiver at the clk pin, every clock pin behind it.
     - ``pdown`` bench at ff_hot, with 10 ns clock edges.
   * - 11
     - The trim bench took 23 CPU minutes a run with generous settling times.
     - serious
     - Settling from the filter's own figures, 44 ms a run.
     - CPU time of each bench recorded in the README. Measured here the whole circuit costs about 60 CPU seconds a simulated millisecond, four times the plan's figure, so the trim runs stay out of CI.
   * - 12
     - Charge injected at vcm and at the virtual ground moves with the supply, so the trim cannot hold it.
     - serious
     - Least-width switches at vcm and virtual ground, opened first on the early phases.
     - ``trim`` bench over supply (outside CI, 1.0 to 1.8 mV at 1.98 V after trim at 1.8 V). The ``offset`` design bench (make offset-bench) is written and not yet run.
   * - 13
     - The DAC's 27 pF gate line slews for 0.6 ms from one unit current.
     - serious
     - A reference of at least 0.5 uA drives the line.
     - ``wake`` bench prints the DAC current's settling time.
   * - m1
     - The scale used the half-power point, not -3.00 dB.
     - minor
     - Scale 439.68 1/s, recomputed by ``filter/design.py``.
     - ``filter/design.py`` report.
   * - m2
     - inv_4 clock drivers leak about 40 nA at ff_hot.
     - minor
     - Long-channel delay cells in the clock generator.
     - ``pdown`` bench at ff_hot.
   * - m3
     - The step bench needs a settled baseline and an 8 ms window.
     - minor
     - 14 ms run, step at 6 ms.
     - ``step`` bench.
   * - m4
     - Area left out the dummy units and the input pairs.
     - minor
     - Included in the estimate.
     - Not yet run: the area is reported once the core is drawn.
   * - m5
     - The plain MIM model's mismatch differs from the combined models'.
     - minor
     - The model reads the combined models' coefficient.
     - Not yet run: the model is not built.
   * - m6
     - OTA supply rejection was not budgeted.
     - minor
     - At least 66 dB, 0.5 mV in the offset budget.
     - ``trim`` bench over supply (outside CI).
   * - R2-1
     - Codes 0, 7, 8, 15, 16, 23, 24 and 31 never separate the three low bits, so exchanged trim[0] and trim[1] would pass.
     - serious
     - The ``trimdac`` bench also reads codes 1 to 4 and includes the steps 0-1, 1-2, 2-3 and 3-4 in its largest step.
     - ``trimdac`` bench; ``tests/test_sampled.py`` (exchanged low bits double the largest step).
   * - R2-2
     - Inner nodes scaled for a sine can leave the OTA range on a full-scale step.
     - serious
     - Inner nodes scaled by their L1 norm from the filter input (1.0), so any input within vcm +- 0.4 V stays within +- 0.4 V.
     - ``filter/design.py`` report (L1 norms); ``step`` bench prints inner-node swings; the full-scale step at ss_cold (make fullstep-bench) settles to -0.009 dB with at most 400 mV at an inner node and 415 mV at a section output.
