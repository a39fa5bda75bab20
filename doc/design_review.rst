Design review
=============

The plan was reviewed before design work by reviewers who had no part in it.
Findings 1 to 13 and the minor findings m1 to m6 come from that review, R2-1 and
R2-2 from a second reading of the plan, findings 14 to 16 with m7 to m9 from a
review of the first transistor cut, and findings 17 to 21 with m10 to m13 from a
review of the second and third cuts. The trim chain set by counts, which replaced
the fix of finding 14, was reviewed again before it landed: R3-1 to R3-5. Compensation
inside the OTA and a 3.5 um unit capacitor, proposed to remove the phase-margin loads and
shrink the arrays, were reviewed before any section was drawn with them: findings 22 to 30.
Neither has landed. Each row gives the failing case, its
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
     - Replaced by the fix of finding 17. The Vbe-over-R reference held the step still over temperature (``trimref``: within +1.5% from -20 to 85 C) but did not follow the beta multiplier's mismatch or the process, so the reach missed at two corners without mismatch. The step now follows absolute temperature again (-10.1% and +14.1% at tt), which the offset budget carries as about 1.3 mV at 85 C on a 10 mV correction.
     - ``trim`` bench in CI on nine draws (trimmed_offset); ``trim15`` design case at three corners (make trim-offset-case), figures in the design notes, Trim step by count. The ``trimref`` bench went with the Vbe cell.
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
   * - 17
     - The trim step is not set by ratios: the model's mean step is 1.066, 1.107 and 1.147 mV at ss_cold, tt and ff_hot, so the reach misses at two corners with no mismatch; the Vbe-over-R part does not follow the beta multiplier's mismatch (about 2% of the step, 1 sigma) and the DAC reference left 0.15 V at ss_cold and 1.62 V (2.4% over supply).
     - serious
     - The output OTA's tail (40 strings of ten reference units under an lvt top device) and the DAC reference copy (10 such strings) are counted copies of the bias reference unit; the DAC's reference diode is 16 stacks of its own unit; 34:8 summing mirrors; no Vbe part. The copy cannot sit at the tail's drain voltage (the long pfet units leave ``dref`` at 0.25 V at ss_cold, 27 C), so its top device holds the ratio within 0.04% over supply instead.
     - ``make trimgain-bench``: mean step 1.1434 mV at tt, 1.1361 to 1.1533 mV over ss_cold and ff_hot at 1.62 and 1.98 V (+-0.75%), 0.53% (1 sigma) over 30 draws. ``trimdac`` bench on nine draws: reach 18.095 mV and largest step 1.1902 mV at worst (``signoff sim``), and in CI; ``trim`` bench in CI (trimmed_offset).
   * - 18
     - Drawing the core moved C1 against C3 by 0.8% (+0.07 dB), and step_gain went from 0.013 to 0.086 dB at tt.
     - serious
     - Paired capacitors wired alike in ``layout/sec_hq.tcl`` (every top net along every channel, vss next to the plates, bottom plates on metal1 under their columns, a metal4 vss shield in each row gap).
     - ``make ratios``: every extracted ratio within 0.2% (least margin C1/CA, -0.171%; with the packed arrays of 39581c7, CF/CB +0.066%); step_gain 0.0031, 0.0036 and -0.0016 dB at tt, ss_cold and ff_hot in the clean-clone CI run of 49b6995.
   * - 19
     - pm_core biased the drawn core from the bias schematic and loaded it with lq1's schematic, so the row was held to the schematic.
     - moderate
     - Bench currents into kit diodes of the bias's own geometry, with the nt line's measured source resistance (216.5 kohm at tt, twice the 110 kohm estimated) and every other gate on the lines; lq1's input in ph1 as kit devices with its virtual ground as a resistance.
     - ``signoff run signoff/sec_hq.toml`` in CI, the row labelled extracted; side by side with the old bench within 0.23 deg at three corners.
   * - 20
     - The trim chain drew 3.95 uA to deliver 0.14 uA, and the enabled power rose to 41.35 uW.
     - moderate
     - The chain set by counts draws 0.98 uA at tt (reference copy 317 nA, 31 units, two keep-alive sources). The pb line stays at four units: at a quarter of a folding source it slewed 45 pF of gates for about 80 us and bias_startup reached 83.6 us at ss_cold.
     - ``power`` bench: 36.02 uW at tt (``signoff sim``), and in CI; operating point of the trimgain deck for the branch currents.
   * - 21
     - CI took 327 CPU minutes as reported (246 of user and system time), about 125 to 165 minutes on 2 cores, over the 120-minute limit.
     - serious for landing
     - Tried: the trim checks as one transient a temperature with the supply stepped in place (moved readings by up to 0.65 mV and saved 1 to 2%, so not kept); sign-only search decisions and a shorter enable settle for the check transients; the trapezoidal rule for the trimdac bench (moved the largest step by more than a tenth of its margin, not kept). Kept: check transients read after 3.5 ms instead of 4 ms (8.6% fewer iterations a draw, figures moved by at most 0.053 of a margin), and sign-only search decisions, which saved nothing on draws that end near mid-scale.
     - README CPU table from the clean-clone run of 49b6995: 356.5 CPU minutes, trim 218.2 of them (21.4 to 26.5 a draw). Simulator options side by side on one check transient (reltol, chgtol, xtrtol, bypass) saved 9 to 40% of the iterations but moved the reading by up to 0.16 mV against a tenth of a margin of 0.08 mV, so none was kept; the 72 check transients alone take about 150 CPU minutes because each must wait for the filter to settle from its reset (design notes, CI against 200 CPU minutes). Not met; on the pending list.
   * - m10
     - The input pairs of the drawn core had no end dummies.
     - minor
     - End dummies, every terminal on vss.
     - LVS in ``signoff run signoff/sec_hq.toml`` (the dummies drop out).
   * - m11
     - The model takes the drawn core's two OTAs from the schematic OTA's block simulation.
     - minor
     - Said in the datasheet; to be replaced by the drawn OTA's parameters once every section is drawn.
     - Not yet run.
   * - m12
     - The Vbe cell was a second self-biased loop with no start-up probe.
     - minor
     - Removed with finding 17.
     - Read in ``cells/bias.spice``.
   * - m13
     - 232 of 1,036 units are phase-margin loads and the drawn core places a unit every 10.5 by 6.6 um; the macro estimate is about 0.23 mm2 against 0.12.
     - minor
     - Compensation inside the OTA, a tighter array and a unit chosen from the noise and mismatch margins, before the other sections are drawn. The tighter array is in: the core's arrays are packed at 1.93 to 1.99 times the unit's area and the core is 58,888 um2. The OTA and the unit are not yet in.
     - ``signoff run signoff/sec_hq.toml`` in the clean-clone CI run of 49b6995 (SIGNOFF PASS, area 58,888 um2); ``make ratios`` (worst 0.066%). The phase-margin loads are still drawn.
   * - R3-1
     - The step follows absolute temperature (-10.1% at -20 C, +14.1% at 85 C), so a near full-scale correction made at 27 C is off at 85 C: the 15 mV held-input case at ff_hot without mismatch read 2.80 mV over temperature and supply and 2.62 mV at 1.8 V, over the 2 mV stretch row; at code 0 or 31 about 3.6 mV is estimated against 4.
     - moderate
     - None in the circuit: the plan accepts a step that follows absolute temperature in exchange for one set by counts. The binding row is shown on nine draws in CI; the stretch row is printed and gates nothing.
     - ``trim15`` at three corners (make trim-offset-case), figures in the design notes; ``trim`` in CI.
   * - R3-2
     - trim_step passed at ff_hot by 1.8 uV on one draw, inside the trimdac bench's own reading error (single steps up to 1.5% from the follower's DC transfer at tt without mismatch).
     - moderate
     - Cause not found: holding codes 3 ms moved two steps by -0.2% and -0.9%, and the DAC's nodes settle in 150 us. The step was lowered 1.2% by count, so the largest step of nine draws is 1.1902 mV and the least reach 18.095 mV.
     - ``trimdac`` bench in CI; design notes, Trim step by count.
   * - R3-3
     - The DAC settled 190 to 270 us after enable, long after the OTA tails (22 to 43 us).
     - moderate
     - Power-down clamps on ``dref`` and the summing nodes (they also fixed the whole-filter benches' start). A boost gated by rst broke the operating point at ss_cold and was taken out, so the DAC settles 292, 354 and 241 us after enable at tt, ss_cold and ff_hot, inside the filter's own settling from reset. No locked row covers it.
     - ``wake`` bench prints wake_dac_us.
   * - R3-4
     - The trim chain drew 1.015 uA at tt against 1 uA.
     - minor
     - Sixteen reference stacks (units at 19.8 nA) and six-segment keep-alive sources: 0.98 uA.
     - Operating point of the trimgain deck at tt.
   * - R3-5
     - The mean step at tt sat at 1.1511 mV, under its 1.155 mV floor.
     - minor
     - Sixteen stacks and 21:5 mirrors by count gave 1.1563 mV (trimgain). The carry of one ff_hot draw then read 1.204 mV, so the step now sits 1.2% lower by count (34:8): 1.1434 mV at tt, under the 1.155 mV floor planned, with both rows met on all nine draws.
     - ``make trimgain-bench``.
   * - 22
     - The 3.5 um unit raises the trim step: at ff_hot, 27 C, sample 1 the largest step (15-16 carry) is 1.2119 mV against the 1.2 mV limit (1.1902 on the landed circuit, same draw); the mean step rises about 1.8% at ff_hot and 1.3% at ss_cold. By calculation the fixed plate parasitics weigh twice as much on the halved CF of the bilinear section (offset gain 2.024 to 2.047).
     - serious
     - Keep the bilinear section's unit, or re-centre the DAC mirror counts for the new gain.
     - Reviewer's ``trimdac`` runs at ff_hot and ss_cold, two samples, side by side with the landed circuit. The unit has not landed; the fix is not yet run.
   * - 23
     - With the compensated OTA the 0-1 step at ss_cold, sample 1, moves from 1.1783 to 1.2079 mV and the trimdac fit residual from 0.42 to 2.75 uV, so the output no longer settles on the bilinear pole alone. Cause not traced.
     - serious
     - Find why code 0 to 1 settles differently with the W 4 L 16 output mirror and no output load, then re-centre.
     - Traced on a branch, no circuit change: with 5 um units and no loads the compensated OTA reads within 0.0005 mV of the landed circuit on every trimdac figure (ss_cold and ff_hot, two samples each). On the 3.5 um merge the jump is the simulator's: at reltol 1e-4 the same draw gives 1.1742 mV and 0.23 uV rms, while another draw picks up 1.30 uV of residual. So a single step read by the ``trimdac`` bench carries numerical error of the size of trim_step's margin; not yet covered.
   * - 24
     - The drawn core keeps the old amplifier, so with the compensated OTA its LVS fails (two MIM and two poly resistors missing) and every bench that reads the extracted core loses it.
     - serious for landing
     - Draw the amplifier from the cell's own sizes, with the 1.2 pF and 37 kohm placed, and land it with the OTA.
     - Not yet run.
   * - 25
     - ``benches/wake.py`` probes four tail units (xmtail4), so with three the wake bench cannot measure wake_up.
     - serious for landing
     - Read the tail count from the cell; pm_core's tail count likewise.
     - Not yet run.
   * - 26
     - At ff with 1.62 V and 85 C the W 32 L 0.5 cascode keeps 59 mV of drain (vdsat 58 mV) and the plain OTA's gain at vcm + 0.4 V falls to 54.2 dB against 70 (71.7 dB with the landed OTA), because the pc line was set for the W 16 L 1 cascode.
     - moderate
     - Re-centre pc for the new cascode, or keep W 16 L 1, so both devices keep 0.1 V beyond vdsat there.
     - Not yet run; ``make crossings`` ota_open will show it.
   * - 27
     - The 3.5 um unit packs at 2.51 to 2.61 times its area with the packed script, against at most twice, and three biquads drawn with scratch counts (no loads) already take 0.130 to 0.137 mm2 against 0.12 for the macro; the two-amplifier row, 395.6 um wide, sets each biquad's width.
     - moderate
     - Keep a unit of about 5 um with this packing, and take the area from the amplifier row and the bus.
     - Not yet run.
   * - 28
     - pm_core still types the next section's 5 um units and the old OTA's devices on the bias lines; corrected for a 3.5 um lq1, hq2 falls by about 4.9 deg (the row stays, set by hq1).
     - minor
     - Read the unit and device sizes from the cells and rerun the line bench.
     - Not yet run.
   * - 29
     - Without the output load units the model's block simulation loads the output OTA with 0.12 to 0.25 pF, not the 2 pF pin, so its unity frequency reads 1.21 MHz against the pm bench's 549 to 607 kHz (ss_cold).
     - minor
     - Put the pin load on the output OTA in the block simulations.
     - Not yet run.
   * - 30
     - The least OTA unity frequency under its section load falls to 177.5 kHz at ss_cold (model), against the plan's 300 kHz; the loop still crosses at 147.7 kHz with the extracted parasitics and settles to about 1e-5 within the phase. No row fails.
     - minor
     - State the target as a loop crossing at ss_cold (about 120 kHz at least), or meet 300 kHz.
     - Not yet run.

The review of findings 22 to 30 also worked these cases without a fault, on scratch merges
of both changes with zero load units: every pm row at least 65.1 deg at ff_hot and 62.2 deg
at the thinnest crossing (ss with passives low), 68.2 deg for the core's first OTA with the
extracted node capacitances; a full-scale input step slews well under 1 us (calculation);
step_gain 0.0115 dB and model_agreement 0.205% at ss_cold; 29.68 uW at tt; OTA offset
0.68 to 0.71 mV (1 sigma, 140 followers, -20 and 85 C) against 0.75; gain at least 73.8 dB
at the corners and passive crossings and supply rejection at least 103.7 dB; headroom at
ss_cold and 1.62 V; charge injection with the 3.5 um unit at tt within 0.26 mV a section.
It did not run fullstep, sine, the trim procedure, wake, pdown or startup with the new OTA.
