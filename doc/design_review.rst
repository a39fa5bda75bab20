Design review
=============

The plan was reviewed before design work by reviewers who had no part in it.
Findings 1 to 13 and the minor findings m1 to m6 come from that review, R2-1 and
R2-2 from a second reading of the plan, and findings 14 to 16 with m7 to m9 from a
review of the first transistor cut. Each row gives the failing case, its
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
     - ``trimdac`` bench in CI (rows trim_reach, trim_step); ``pm`` bench runs the bilinear OTA at codes 0 and 31.
   * - 2
     - The 15 to 16 carry exchanges 15 units for 16, so weak-inversion units lose the step to mismatch.
     - serious
     - Units in strong inversion at ten times Iu, summing nodes mirrored down 10:1 and cascoded.
     - ``trimdac`` bench on three mismatch samples at every corner, in CI.
   * - 3
     - Four OTA offsets reach the output with a gain near 2, 14 mV at 3 sigma before charge injection.
     - serious
     - OTA input offset at most 0.75 mV (1 sigma).
     - ``trim`` bench in CI on nine draws (trimmed_offset); ``otaoff`` design bench (0.78 mV, 1 sigma, 20 draws at tt); ``model`` bench in CI, which simulates every OTA's offset under its section load at each corner and adds them at the output with the trim term (0.53 to 0.56 mV at code 16, without mismatch or charge injection).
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
     - ``wake`` and ``step`` benches; ``seqreset`` (Icarus reset test); ``seqbench``, the self-checking bench with en pulses shorter than a clock period and edges 2 and 5 ns from clock edges, on the RTL and the gate netlist.
   * - 8
     - The step comparison had no defined baseline, instants or trim code.
     - serious
     - Baseline at the last end of ph2 before the step, step inside ph1 (at 3.494 ms since finding 16), readings at the end of every ph2 for 8 ms, code 16.
     - ``step`` bench (step_gain, and model_agreement against the model at the same corner: 0.21 to 0.29% of the step in the clean-clone run of commit 855e8b5).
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
     - CPU time of each bench recorded in the README; see also finding 16.
   * - 12
     - Charge injected at vcm and at the virtual ground moves with the supply, so the trim cannot hold it.
     - serious
     - Least-width switches at vcm and virtual ground, opened first on the early phases.
     - ``trim`` bench over supply, in CI, with a fresh transient at each supply. The ``offset`` bench started at each supply: -0.71 and +0.04 mV at 1.62 and 1.98 V after a trim at 1.8 V (tt, mismatch off).
   * - 13
     - The DAC's 27 pF gate line slews for 0.6 ms from one unit current.
     - serious
     - A reference of at least 0.5 uA drives the line.
     - ``wake`` bench prints the DAC current's settling time (25.1 to 29.3 us over the three corners).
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
     - 14 ms run, step at 6 ms; later 11.5 ms with the step at 3.494 ms, where the output sat within 55 uV of its later level.
     - ``step`` bench.
   * - m4
     - Area left out the dummy units and the input pairs.
     - minor
     - Included in the estimate.
     - The drawn core is 64,966 um2 (``signoff run signoff/sec_hq.toml``); the rest is an estimate in the datasheet, about 0.23 mm2 before top-level routing at the drawn core's unit pitch.
   * - m5
     - The plain MIM model's mismatch differs from the combined models'.
     - minor
     - The model reads the combined models' coefficient.
     - ``model`` bench in CI: a block simulation reads sw_mm_cmim (0.0047) from the models in the signoff header at each corner and draws every unit with it, 1,000 draws; ``tests/test_model.py`` checks the spread of the draws.
   * - m6
     - OTA supply rejection was not budgeted.
     - minor
     - At least 66 dB, 0.5 mV in the offset budget.
     - ``trim`` bench over supply, in CI.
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
   * - 14
     - The trim step follows absolute temperature (+19% and -16%), so a near full-scale correction of an offset that holds still leaves about 2.2 mV at 85 C.
     - serious
     - The DAC reference adds Vbe over a res_high_po resistor to copies of the reference unit, so the step holds still over temperature. The random OTA offset holds still too (``otaoff``: 0.794, 0.780, 0.776 mV at -20, 27, 85 C).
     - ``trimref`` design bench (reference over gm within +1.5% of its 27 C value at every corner); ``trimdac`` at tt over temperature (mean step +0.3% and +1.5%); ``trim`` bench in CI on nine draws (trimmed_offset 0.145 to 0.605 mV in the clean-clone runs of commits 6182b0e and 855e8b5); ``trim15`` design case (make trim-offset-case). Supply term: ``offset`` bench started at each supply, -0.71 and +0.04 mV after a trim at 1.8 V, not changed in this cut.
   * - 15
     - Units of 96 um2 match to 0.32 to 0.45%, so the DAC uses its whole step window.
     - serious
     - Units of nine W 1.1 um, L 20 um segments (198 um2), since the kit's models stop at L 20 um; each bit one stack of 2^k units and the reference one stack of sixteen, as kit devices with m and mult both equal to the unit count (the kit scales the mismatch draw by 1/sqrt(mult), so a stack draws as that many separate units); summing diodes of forty and 10:1 output devices of four units the same way; reference copies in the bias four times larger. The ``trimgain`` design bench splits the step's spread over draws by block: about half comes from the beta multiplier, which the drawn core's OTA tails tie to its present size.
     - ``trimdac_cell`` (0.201%, 20 draws at tt, on the separate unit stacks that came before the one-stack bits); ``trimgain`` design bench (make trimgain-bench); ``trimdac`` bench in CI on nine draws (trim_reach, trim_step).
   * - 16
     - A trim draw costs about 95 CPU minutes and a trimdac draw about 20, so the trim rows cannot run in CI.
     - serious
     - The sequencer RTL co-simulated through d_cosim in transients over 2 ms, the trapezoidal rule only where it moves no figure by a tenth of its margin, a fresh transient for each trim check point, a fitted trimdac schedule, the DAC as one stack a bit (421 transistors in the whole circuit instead of 790), the step applied at 3.5 ms instead of 6 ms, and every trim transient started with en already high, so the bias starts at the operating point and the trapezoidal rule runs without the stops that the bias start-up caused at 85 C.
     - CPU per bench in the README (312 minutes of simulation and 50.3 minutes of wall time in the clean-clone run of commit 855e8b5, with the model, the sequencer bench and the flow); every locked row in CI. The trim procedure also showed that supply steps inside one transient ring the filter for more than 4 ms, which was the source of the first cut's 1.0 to 1.8 mV residuals at 1.98 V.
   * - m7
     - The phase margin was 63.2 deg at ff_hot with estimated wiring only.
     - minor
     - The pm rows read the extracted high-Q core.
     - ``pm`` bench with the drawn core: 68.62 deg (HQ OTA 1) at ff_hot; ``pm_core`` in ``signoff/sec_hq.toml``.
   * - m8
     - The comment on the start-up pull-up said about 44 nA.
     - minor
     - Comment now gives about 140 nA at ff_hot and 5 nA at ss_cold.
     - Read in ``cells/bias.spice``.
   * - m9
     - The crossings of the supply, temperature and passive ranges had not been run.
     - minor
     - ``make crossings``: each block's shortest bench at ss_cold, ff at 1.62 V and 85 C, and passives against transistors.
     - ``benches/crossings.toml``, every bench of ``make crossings`` run at the three crossings and ss_cold; figures in the design notes. The wake bench needed gmin 1e-11 to find its operating point at ff, 1.62 V, 85 C.
