# Design notes

Failures met while building livbessel, each with its cause and fix. Figures name the
bench and corner that gave them. Up to the section on the drawn core they are schematic
simulations with estimated wire loads; after it the high-Q biquad is its extracted
layout wherever a bench runs the whole filter or the phase-margin decks.

## Filter capacitors

- The first rounding search allowed one-unit capacitors and ended at 1,122 units, with
  LQ1 alone at 572, because its tolerances (0.2% on f0 and zero, 0.4% on Q) forced large
  integrating capacitors. We set the least capacitor to two units and the tolerances to
  0.4%, 0.8% and 0.4%. The rounded cascade then gives -2.946 dB at 160 Hz, 61.6 dB of
  least stopband attenuation and 0.37% group-delay deviation with 804 signal units
  (`filter/design.txt`).
- The bilinear section is realised as a damped inverting integrator, H(z) = -CN z / ((CI +
  CF) z - CI), whose pole is the prewarped bilinear pole. Its zero sits at z = 0 rather
  than at z = -1, because a single integrator whose charge all moves in ph2 has no
  inverting delayed branch. The stopband figure above includes that choice.

## Phase margin

- With the section netlists as first generated, the `pm` bench at tt gave 23 to 48 deg
  for the first OTA of every biquad and 54 deg for the bilinear OTA. The first
  integrator drives only its own CA and wiring, so its loop crossed at 2 to 3.7 MHz, near
  the folding-node and mirror poles. Shrinking the NMOS mirror (W 2, L 8) moved the
  crossing to 5.9 MHz and made it worse (down to -11 deg), so the mirror was kept.
- Fix: a load of 64 units at every inner node and 40 units at the bilinear output. The
  `pm` bench then gives at least 63.2 deg at ff_hot, 65.4 deg at tt and 67.4 deg at
  ss_cold. It costs 232 units, so the array is 1,036 units, above the 500 to 900 planned.
- One ngspice deck holding all eighteen opened loops failed its operating point (gmin
  stepping). Each opened loop now runs in its own deck.

## OTA and bias

- With folding sources of W 20 um and L 20 um, the OTA gain at the high output end fell
  to 49 to 61 dB at 85 C and 1.62 V. W 28 um and L 14 um restored at least 77 dB at every
  corner and raised the input offset from 0.61 to 0.67 mV (1 sigma, 300 draws at tt).
- The bias currents follow the beta multiplier's reference, which rises with temperature:
  the tail is 0.92, 1.19 and 1.58 uA at ss_cold, tt and ff_hot. In weak inversion the
  input gm follows I/(n UT), so bandwidth and the trim step move less than the current.

## Trim DAC

- The 10:1 output mirror compressed (2.8% step error) because its output device had only
  30 to 70 mV across it under a regular-Vt cascode. A wide lvt cascode (W 8 um) on the
  OTA's nc line and mirror devices of W 2 um, L 8 um give it 0.15 to 0.3 V.
- Regular pfet steering switches with their gate at vss act as cascodes near 1.1 V of
  threshold and left the units 0.46 V at ss_cold. pfet_01v8_lvt switches restore the
  headroom; the off switch has its gate driven past its source, so it does not leak.
- The gate line first settled in 47 us. Eight reference stacks at half W and half L, and
  units of 96 um2, bring it to about 40 us from an ideal 0.5 uA step.
- The step between codes is set by the DAC reference (`xmdref2` in the bias, beside one
  reference unit) against the bilinear OTA's gm. The `trimdac` bench on the bilinear
  section, with the output read at the end of ph2:

  | attempt | xmdref2 L (um) | run | mean step (mV) | largest step (mV) | reach (mV) |
  |---|---|---|---|---|---|
  | 1 | 4 | tt, 3 samples | 1.238 to 1.262 | 1.276 to 1.296 | 19.78 to 20.15 |
  | 2 | 5.5 | tt, nominal | 1.186 | 1.196 | 18.96 |
  | 3 | 6.5 | 3 corners, 3 samples | 1.086 to 1.127 | 1.122 to 1.139 | 17.36 to 18.03 |
  | 4 | 5.9 | 3 corners, 3 samples | 1.116 to 1.156 | 1.151 to 1.168 | 17.83 to 18.48 |

  The mean step tracks within 1.5% across the corners at 27 C, so the window of 1.125 to
  1.2 mV is wide enough, but only just: the largest carry lies up to 3% above the mean.
  L 5.9 um, the interpolated centre, is the one committed. trim_step then holds in all
  nine runs, but two draws (the third, at tt and at ff_hot) reach only 17.91 and 17.83 mV: the unit mismatch moves the mean step by about
  1.5% and the carries by up to 3%, which is the whole window. Better unit matching (the
  0.2% planned, or NMOS units at a third of the area for the same match) is the remedy,
  not another reference length, so trim_reach stays pending.
- Units of 96 um2 match to about 0.32 to 0.45% (1 sigma, from 20 draws at tt), not the
  0.2% planned. Reaching 0.2% needs about 270 um2 a unit.

### Second cut: matched units

- A single unit device of about 270 um2 is not possible in the kit's models, whose bins stop
  at L 20 um. At W 13.5 um and L 20 um the unit sits in moderate inversion at 47 nA and
  matched to 0.60% (60 copies at tt, operating point). Matching at a fixed current follows
  the total length, so each unit is nine pfet_01v8 segments of W 1.1 um and L 20 um in
  series (198 um2). The inner shared diffusions carry nrd and nrs of zero, which drops two
  equations a segment. Units of 8 segments reached 0.217%, of 9 segments 0.201%.
- `trimdac_cell`, 20 draws at tt: the 31 unit currents spread by 0.201% (1 sigma, pooled),
  0.163 to 0.234% a draw, against 0.36% for the first cut's units.
- The reference stacks first took W 0.575 um, which lies in another width bin of the model,
  and the step moved 16% when their width changed. They now use the unit's bin (W 1.55 um).
- The units' gate area doubled, so the gate line settled in about 105 us from the 0.5 uA
  reference (`trimdac_cell`, tt) and `wake` printed wake_dac_us of 87.7 us at tt, over the
  40 us that the plan gives the lines.
- With the matched units the nine trimdac draws still spread the mean step by about +-4%
  (tt: 1.091, 1.181, 1.177 mV; ff_hot: 1.122, 1.213 mV), more than the 6% window. The
  carries lie within about 2% of the mean, so the spread is in the gain path: the DAC's own
  reference and 10:1 mirrors give 1.4% (1 sigma, with an ideal reference), and the small
  reference copies in the bias add the rest against the bilinear OTA's tail.
- Fix tried for both: the reference copies in the bias are four times larger (four
  reference units and twelve Vbe copies, about 2 uA at tt), and the DAC takes sixteen
  reference stacks, so the unit current is unchanged and the gate line is driven four
  times harder. Figures under Trim reach below.
- The trimdac bench as rewritten holds each code for 0.8 ms (codes 0, 1 and 31 longer) and
  `benches/sampled.py` takes each level from a first-order fit with one time constant for
  all windows; the fit fails above 10 uV rms or outside 0.2 to 1.5 ms. The trapezoidal rule
  with this schedule cost 332 CPU s a draw against 1,077 s for the first cut's bench
  (289,393 against 1,534,508 iterations, run side by side), and moved the mean step, the
  carries and the reach by less than a tenth of their margin. Some mismatch draws then
  stopped with a timestep too small on a trim pin 0 to 5 us after the enable edge. Gear
  with gmin 1e-11 S gets past it at tt and ff_hot (544 to 619 CPU s a draw) and shifts the
  mean step by 0.34%, more than a tenth of its margin. The ss_cold draws still stopped.

## Offset over supply and temperature

- `offset` bench at tt, mismatch off, code 16, at -20, 27 and 85 C. At 1.8 V the output
  sits 0.62, 0.68 and 0.74 mV above vcm, of which about 0.58 mV is code 16's own half step,
  so the systematic offset hardly moves with temperature. LQ2, HQ and LQ1 each stay within
  0.05 mV at 1.8 V.
- That bench steps the supply with `alter` on vsup, vref and vin alone, so clk, en and the
  trim pins stay at the starting supply. It showed HQ moving -0.63 and +1.24 mV at 1.62 and
  1.98 V. Started fresh at each supply (`--at vdd=1.62,1.98`, every pin at the supply), the
  output sits -0.03 mV above vcm at 1.62 V and 0.71 mV at 1.98 V, so after a trim at 1.8 V
  the supply moves the output by -0.71 and +0.04 mV. At 1.62 V each section adds about
  +1.45 mV of its own (LQ2 +1.48, then HQ, LQ1 and BL each invert at DC and add the same),
  and the alternating signs cancel at the output. The OTA's own systematic offset is flat
  (`otaoff`, mismatch off: -0.014, -0.022 and -0.029 mV at 1.62, 1.8 and 1.98 V), so this
  is charge injected at mid-rail, where the transmission gate's pfet stops conducting. It
  was not changed in this cut.
- `otaoff`, 20 draws at tt: the input offset of one OTA follower is 0.794, 0.780 and 0.776
  mV (1 sigma) at -20, 27 and 85 C. The random offset holds still over temperature, so the
  trim step should too. One sigma of 0.78 mV over 20 draws is just above the plan's 0.75 mV
  (300 draws of the first cut gave 0.67 mV).

## Trim reference

The input pair's gm follows the beta multiplier's current over its resistor, so a trim unit
copied from that current made a step that followed absolute temperature. The DAC reference
now adds a current of Vbe over a res_high_po resistor (a vertical pnp, an equal-Vgs lvt pair
and an lvt mirror, with its own start-up and clamps) to copies of the reference unit. The
`trimref` design bench prints the reference current over the input pair's gm (mV) at -20,
27 and 85 C:

| attempt | reference | tt | ss_cold | ff_hot | 27 C, ss_cold to ff_hot |
|---|---|---|---|---|---|
| first cut | one unit plus W 4 L 5.9 copy | 28.43, 30.49, 33.61 | | | 30.19 to 30.83 |
| 1 | unit plus 3/4 of Vbe/R, L 2 mirrors | 28.4 to 31.3 (-0.7, +2.7%) | 28.6 to 30.1 | 31.1 to 31.8 | 29.07 to 31.13 |
| 2 | mirrors at L 6 and 8 | -0.6, +2.8% | -1.0, +3.2% | -0.3, +2.6% | 28.29 to 29.34 |
| 3 | resistor 3.3 to 2.5 Mohm | 31.76, 31.41, 31.46 | 31.13, 30.90, 31.05 | 32.42, 31.96, 31.93 | 30.90 to 31.96 |
| 4 (committed) | as 3, every copy four times larger | 124.93, 123.59, 123.81 | 122.35, 121.50, 122.14 | 127.55, 125.75, 125.71 | 121.50 to 125.75 |

- Attempt 4 reads about four times attempt 3, because the reference current is four times
  larger (see Trim DAC). Over temperature it stays within +1.2% of its 27 C value at every corner.
- Attempt 1 spread +-3.5% over process at 27 C because the L 2 mirrors' output conductance
  met drain voltages from 0.50 V (ss_cold) to 0.86 V (ff_hot). Longer mirrors fixed it.
- The trimdac bench at tt with attempt 3 gave a mean step of 1.1673, 1.1638 and 1.1817 mV
  at -20, 27 and 85 C (+0.3% and +1.5%), against +19% and -16% for the first cut.
- The new cell adds about 0.5 uA at tt. `pdown` at ff_hot rose from 10.2 to 18.8 nA, and
  `wake` at ss_cold gave 17.4 us with the reference settled at 33.5 us.

## Drawn high-Q core

- With `units microns` set before the devices were generated, the kit's transistor generator
  drew a device without first metal. Units are set only at the end of the script.
- Metal fragments of the guard ring were read as source and drain strips, so pins collided.
  Parts are sorted by the extent of their diffusion.
- Magic's DRC first gave 981 errors: the MIM layer must clear unrelated metal3 by 1.34 um
  (capm.11), and wide metal3 needs 0.4 um spacing (met3.3d). Wider channels fixed both.
- vg1 to v1 coupled 250 fF (about 15% of CA) through side-by-side tracks. Reordered tracks
  bring it to 105 fF, the units' own fringe, which is the same on every capacitor.
- l1 to vg1 coupled 4.6 fF through neighbouring switch pins, and r1 to v1 40 fF. Moving the
  left-plate switches and running r1 and r2 between their virtual ground and vss brought
  them to 0.9, 3.8 and 3.3 fF.
- The area went from 118,347 um2 to 91,035 and then 64,966 um2 (`signoff run
  signoff/sec_hq.toml`), by reshaping the first array, turning the mirror devices and
  running the second-plate tracks under the plates. The unit pitch is about 10.5 um by
  6.6 um, against the 6.2 um the plan assumed.
- The extracted core moved step_gain at tt from 0.009 to 0.082 dB. The plate wiring of C1
  and C3 differs slightly (6.7 and 5.8 fF to r1), which accounts for about 0.06 dB; the
  layout was not changed for it.
- Extracted, the HQ phase margins are 70.80/86.32, 72.77/87.56 and 68.62/84.75 deg at tt,
  ss_cold and ff_hot (`pm_core`), against 66.63 deg for OTA 1 on the schematic without
  estimated loads.
- The wake bench probed the HQ tail devices by their schematic names, which the flat
  extracted netlist does not have.

- Paired capacitors are now wired alike: every channel carries every top net over the full
  height with vss next to the plates, the virtual ground and switched plate join above the
  array, bottom plates drop to metal1 under their columns, and a metal4 vss shield runs in
  every row gap. `make ratios` (extracted netlist, coupling between a capacitor's own two
  nets counted) gives every ratio within 0.2%: C1/C3 -0.020% (was +0.808%), C3/CA -0.151%
  (-1.022%), CF/CB -0.070% (-0.529%), the least margin C1/CA at -0.171%. step_gain came to
  0.0118, 0.0118 and 0.0111 dB at tt, ss_cold and ff_hot (`signoff sim ... step`, one run
  each), and the core grew from about 65,000 to 69,624 um2. Both input pairs have end dummies
  with every terminal on vss, and the script writes only the cells it drew.
- The first ratios bench counted coupling from a left plate to its virtual ground as part of
  that capacitor. That charge returns in the next phase, so it leaves the DC gain alone; only
  coupling between a capacitor's own two nets counts.
- Tracks two apart on the bus still coupled: l1 carried 1.5 fF a unit more than l3, because r1
  and l1 sat two tracks apart over about 90 um with no track between. Full-width tracks (vdd,
  v1) now lie between top-plate and left-plate tracks, and the left-plate switches sit ahead
  of the top-plate and reset switches.
- CA sat 0.19 fF a unit above C1 and C3 from top-plate coupling to CC in the rows above and
  below (0.17 fF a pair). The metal4 shield removes it. Turning CC's units brought a MIM edge
  within 1.34 um of a far track (capm.11), so that channel is 0.7 um wider, and the bottom
  plate's via2 keeps 0.1 um off the MIM layer (capm.8).
- pm_core now judges the drawn core alone: bench currents into kit diodes of the bias's own
  geometry (xmref, xmpbd, the pc and nc self-cascodes), the gate load of the four biquad OTAs,
  the output OTA's strings and the DAC's cascodes as kit devices, and lq1's input in ph1 as a
  kit switch and capacitor. The bias line currents and impedances come from
  `signoff sim benches/pm_core_lines.toml lines`. Side by side with the earlier bench (which
  used the bias and lq1 schematics) the margins moved by 0.13, 0.23 and 0.21 deg at tt,
  ss_cold and ff_hot, and signoff labels the row extracted.
- The nt line's source resistance is 216.5 kohm at 10 Hz at tt (235.5 at ss_cold, 197.7 at
  ff_hot), about twice the 110 kohm first estimated, because the beta multiplier's loop raises
  it above the diode's 146 kohm; a series resistor in the bench makes up the difference.
- Tied to vcm, the far plate of lq1's unswitched feed-in cost the output OTA 5.6 deg at tt:
  near 250 kHz lq1's second virtual ground is a resistance of about 1/(k gm), 70.3 kohm at tt,
  so the bench puts that resistance there.

### Packed arrays

- The script now reads the unit's W and L and every capacitor's unit count from
  `cells/sec_hq.spice`, so a change of counts or unit redraws without edits. Each unit has
  its own metal3 plate. Columns are paired so that bottom-plate strips face strips and MIM
  edges face MIM edges (capm.11, 1.34 um, and met3.3d, 0.4 um), rows sit every 6.54 um, and
  columns alternate 8.72 and 6.54 um. Top plates reach metal5 tracks over each column, one a
  top net, which join on metal4 above the array, and bottom plates drop by via2 to metal1
  lines under every column. The loads form an array of their own, so they can go without
  edits. Area per unit is 1.93 to 1.99 times the unit's own (2.9 to 3.2 before).
- The core went from 69,624 to 58,888 um2 and is now as wide as the two amplifiers side by
  side (395.6 um), so further area must come from the amplifier row and the bus.
  `signoff run signoff/sec_hq.toml` on the packed script (39581c7): SIGNOFF PASS, pm_core
  70.86, 72.88 and 68.59 deg at tt, ss_cold and ff_hot (71.63, 73.52 and 69.49 before).
  `make ratios`: worst ratio CF/CB +0.066% (C1/CA -0.171% before), 2.96 to 3.00 fF of
  coupling a unit beyond the 53.0 fF unit.
- Drawn from scratch copies of the netlist, the script also drew DRC- and LVS-clean cores
  without the load array (52,497 um2) and with a 4 um unit (49,609 um2). At 4 um the fixed
  1.66 um strip and the 1.34 um spacing put the area per unit at 2.23 to 2.27 times the
  unit's own, so this geometry holds the factor of two only for units of about 5 um and up.
- Magic refuses a via4 on a top plate, where it overlaps the generated unit's MIM contact
  across the hierarchy. The via4 sits in the row gap on a metal4 strap from the plate.
- A Tcl proc named `snap` replaced Magic's own command of that name, which the kit's
  generator uses, and was renamed.
- A script error left the previous GDS in place, so `make ratios` extracted a stale layout.
  The script deletes old GDS and `.mag` files first, and the layout target checks that the
  GDS exists.
- Loads in the same array as CA would have run a v1 track over vg1 plates, so they form
  their own array.
- The first packed cut gave C1/CA -0.146% and C3/CA -0.225%: C1's two units sat in the
  centre column, which is its own mirror image, so both had the r1 track beside their strip.
  Turning that column below the centre row brought C1/C3 from +0.079% to +0.015%.
- With the first array 13 units wide, CA ran 0.1 fF a unit above C1 and C3, because in the
  centre column of an odd-width array the strips face the next column's plates at 1.34 um
  (metal4 shields there changed nothing, widening the gap by 6 um removed 2 fF). Arrays
  without an odd count now take an even column count, and small capacitors are dealt off
  the centre column (worst ratio 0.100%).
- A metal4 widening of each top plate over its own metal3 edge added 0.55 fF a unit and no
  matching. Without it the worst ratio is 0.066%.
- The whole-circuit rows were not run on the packed core before the clean-clone CI run that
  the README cites.

## Compensation inside the OTA and a smaller unit (first cuts, not landed)

Two first cuts toward removing the 232 phase-margin load units and shrinking the arrays were
made on branches and reviewed before any section is drawn with them (design review,
findings 22 to 30). Neither is in the product yet.

- An operating point at tt put the mirror node near 1 MHz (W 5 L 20 mirror, 7.6 uS across
  1.1 pF of gate) and the folding nodes near 4 MHz (the W 28 L 14 folding source, with only
  0.21 V across it, put 0.29 pF on the node). With an ideal 3 pF at the output the light
  loops reached 65 deg at tt only near 600 kHz, and the loaded HQ OTA slowed to 187 kHz.
- The cut on branch ota13 gives each OTA 1.2 pF of MIM in series with 37 kohm of poly from
  its output to vss. The resistor's zero sits near the light loops' crossing and adds about
  30 deg there, while the loaded loops cross far below it. The plain OTA takes a W 2.5 L 16
  mirror, W 32 L 0.5 cascodes (the folding source's gate-drain capacitance fell from 103 to
  16 fF), three tail units and W 24 L 16 folding sources; the output OTA keeps its input
  pair, strings and cascodes and takes a W 4 L 16 mirror. With no load units and the core as
  a schematic, every pm row held at least 65.8 deg at the three corners, the least crossing
  was 141 kHz at ss_cold, and the macro drew 29.7 uW at tt against 35.8 (`pm` and `power`
  through a scratch configuration, 82db7b0). The pooled OTA offset rose from 0.62 to
  0.70-0.71 mV (280 followers at tt) against 0.75, and the trim step stayed at 1.1434 mV.
- Failures met there: a narrower mirror alone (W 1.4 L 20) raised the crossings and made the
  margin worse (10.8 deg); a W 3.5 L 14 mirror stopped lq2's opened loop at its operating
  point at ss_cold; an lvt device used as the capacitor read 0.53 pF in `.op` but 10 fF from
  its AC gate current, so the compensation uses MIM; cutting the folding current by width
  (W 21 L 14) raised the offset to 0.72-0.82 mV; and `filter/sections.py` writes `m=0`
  when a count is zero, which ngspice refuses.
- The cut on branch unit13 takes a 3.5 um unit for LQ2, LQ1 and BL and makes the model
  draw each unit's mismatch from its own area (the kit's 0.0047 over the square root of
  (w + 0.15 um)(l + 0.15 um), which is where 0.091% a unit comes from). The model rows held
  (stopband 59.6 to 60.0 dB, group delay 0.82 to 0.94%, noise 87 to 119 uVrms), but the
  counted loads halve in farads, so four pm rows failed at ff_hot with today's OTA.
- The review found that the 3.5 um unit lifts the largest trim step to 1.212 mV on a CI draw
  at ff_hot (finding 22), packs at 2.5 to 2.6 times its area with the packed script against
  twice (finding 27), and that the compensated OTA loses its cascode's headroom at ff with
  1.62 V and 85 C (54.2 dB of gain, finding 26). The unit therefore stays at 5 um, and the
  OTA lands only with those findings fixed and the core's amplifier drawn (finding 24).
- Finding 23 did not reproduce with 5 um units and no loads: the compensated OTA read within
  0.0005 mV of the landed circuit on every trimdac figure (ss_cold and ff_hot, samples 1 and
  2, branch trim13 scratch trees). On the 3.5 um merge the 0-1 step's jump and its 2.75 uV
  fit residual sat in codes 0 to 7 as steps of about 4 uV every three clock periods, and at
  reltol 1e-4 that draw gave 1.1742 mV and 0.23 uV, while sample 2, clean at the default,
  picked up 1.30 uV and moved its 0-1 step from 1.1581 to 1.1667 mV. Single levels moved by up
  to about 130 uV between the tolerances and single steps by 1 to 3%, the mean step by 0.01%.
  So the trimdac bench's single-step readings carry numerical error of the size of
  trim_step's margin (0.01 to 0.05 mV), which is probably also the untraced 1.5% noted under
  Trim step by count. reltol 1e-4 costs 2.8 times the iterations. Not yet addressed.
- The fixes of findings 25, 26, 28 and 29, zero load units and the core's amplifier drawn
  from `cells/ota.spice` are on branches (fix13, draw13) and have not landed. On fix13 the pc
  line was re-centred for the W 32 L 0.5 cascodes (gain at vcm + 0.4 V 70.13 dB at ff with
  1.62 V and 85 C), which leaves the least pm row at 64.0 deg at ff_hot and 60.1 deg at ss
  with passives low.

## Crossings

`make crossings` runs each block's shortest bench at ss_cold and at three crossings:
ff at 1.62 V and 85 C (ff_hot_lowv), ss at 1.62 V and -20 C with res and cap low
(ss_passives_low), and ff at 1.98 V and 85 C with res and cap high (ff_passives_high).
Figures in that order, from `benches/crossings.toml` runs made while the trim DAC was being
reworked:

| bench | figure | ss_cold | ff_hot_lowv | ss_passives_low | ff_passives_high |
|---|---|---|---|---|---|
| startup | reference settled (us) | 18.5 | 9.38 | 14.1 | 10.3 |
| ota_open | least gain over vcm +- 0.4 V (dB) | 78.3 | 71.7 | 78.0 | 77.2 |
| ota_open | phase margin (deg) | 70.5 | 69.9 | 69.7 | 71.1 |
| tgate | largest on-resistance (kohm) | 75.1 | 5.7 | 75.1 | 2.6 |
| clkgen | least non-overlap (ns) | 50.5 | 47.4 | 50.5 | 34.2 |
| pm | least phase margin, LQ1 OTA 2 (deg) | 67.37 | 62.82 | 62.06 | 68.45 |

| trimdac_cell | largest step error but the 0-1 and 1-2 steps (%) | 0.34 | 0.40 | 0.34 | 0.40 |
| trimdac_cell | gate line within 5% after the reference step (us) | 92.0 | 90.9 | 92.0 | 87.2 |
| wake | wake_up (us) | 17.39 | 10.68 | 13.55 | 13.36 |

No block stopped working and no row was missed at a crossing. The `pm` figures are the
least over the seven OTAs, with the extracted high-Q core. The trimdac_cell and wake
figures are from the later runs `signoff sim benches/crossings.toml trimdac_cell wake` and
`signoff sim signoff/livbessel.toml wake --corner ss_cold` on the one-stack DAC (mismatch
off), wake with gmin 1e-11 beside its node shunt. Without gmin the wake run at ff, 1.62 V,
85 C was void (see Sequencer in the whole circuit).

trimdac_cell reads its 0-1 and 1-2 steps 17 to 49% off at every crossing (48 and 49% at
ss_cold). At code 0 the A summing diode carries no current, and at code 1 the single unit,
1.2 nA at the output (the bench's 0.5 uA reference, a quarter of the product's), does not
bring it up within the bench's 40 us window: at ss_cold ia read 0.007, 0.006, 0.004 and
-0.001 nA at 305, 310, 320 and 330 us, and 0.72 nA at 340 us, when code 2 switched in. The
B side, already conducting, lost its unit at once (ib 36.30 to 35.13 nA). So those two steps
measure the bench's window, not the DAC's weights; the other steps are within 0.40%, and
the trimdac bench, which holds each code 0.8 ms on the bias's own reference, reads every
step. The bench's window was not changed, and it was not run at tt in this change.

## Sequencer in the whole circuit

- The first whole-circuit step and sine runs at tt gave -134 dB and -182 dB: every
  section sat at vcm. The kit flip-flops (sky130_fd_sc_hd__dfrtp_1) captured on falling
  clock edges, or dropped a held 1, so the integrator reset never released or came back
  after release. ngspice crossed each clock edge in steps of about 1.3 ns, and the
  implicit solve let the master and slave latches settle in the wrong state. With the
  default trapezoidal rule the receiver output also rang. Tighter tolerance fixed it
  (reltol 1e-5 gave the right sequence at tt and ff_hot) but cost five to seven times
  the CPU; reltol 1e-4, chgtol 1e-16 and trtol 1 did not fix it.
- Fix: every whole-circuit bench uses Gear integration and a zero-volt source in series
  with the bench clock whose corners, repeated every period, place a timepoint every 1 ns
  along each 10 ns clock edge (`benches/clock_edges.py`). The reset then releases 148.8
  us after en at tt, ss_cold and ff_hot (`wake` bench), and stays released. A window of
  corners over the first twelve cycles alone was not enough: the reset came back at
  about 350 us.

## Simulation cost

- The whole circuit costs about 60 CPU seconds a simulated millisecond at tt with KLU and
  a 2.5 us print step, and about 90 with the clock-edge timepoints, against the 15 the
  plan assumed. KLU and the longer print step gained 40% over the defaults (0.4 ms of
  the `power` bench: 33 s against 20 s, the same power to 0.01%).
- The long transients (step, sine, offset, fullstep and trim) now run the top
  `livbessel_cosim`, whose sequencer is `rtl/livbessel_seq.sv` itself in Icarus through
  d_cosim (`rtl/livbessel_seq_cosim.spice`), with `.option xtrtol=7` or 12. wake, pdown and
  power keep the Yosys netlist of kit cells. No co-simulated run printed an ngspice or
  Icarus error (step at tt, ss_cold and ff_hot, sine at tt, trim at tt and ff_hot).
- Side by side at tt against the first cut's netlists (CPU s and Newton iterations):

  | bench | first cut | now | kept settings |
  |---|---|---|---|
  | step, 14 ms | 1,519.7 s, 857,658 | 781.6 s, 818,715 | Gear, co-simulated |
  | sine, 18 ms | 2,060.2 s, 1,111,033 | 826.2 s, 583,614 | trapezoidal, co-simulated |
  | trim deck, 10.5 ms | 973.8 s, 614,175 | 304.8 s, 271,298 | trapezoidal, xtrtol 12 |

- Each option was kept only where it moved every figure by less than a tenth of its margin:

  | figure | allowance | first cut | option | moved by | kept |
  |---|---|---|---|---|---|
  | step_gain, tt, Gear co-simulated | 0.019 dB | 0.00875 | 0.00956 | +0.0008 | yes |
  | step readings 0 to 8 ms, tt, Gear co-simulated | 0.3% of the step | | | 0.0096% | yes |
  | step readings, ff_hot, trapezoidal | 0.3% | | | 0.379% | no |
  | step readings, tt, trapezoidal with xtrtol 12 | 0.3% | | | 0.353% | no |
  | sine gain, tt, trapezoidal | 0.056 dB | -2.95616 | -2.95738 | -0.0012 | yes |
  | trim reading, tt, code 16, trapezoidal with xtrtol 12 | 0.22 mV | 0.5778 | 0.5483 | -0.030 mV | yes |

  The trim comparison is on the nominal circuit at tt alone. bypass=1 moved offsets by
  millivolts, reltol 2e-3 moved section readings by 0.5 mV, and trtol has no effect once an
  XSPICE device is present.
- The step bench is 1.9 times faster, not the three times aimed at. The trapezoidal rule
  would have made it 2.5 to 3.9 times faster but moved its readings by more than the
  allowance, and the nine-segment DAC units add equations.
- The clean-clone run of the commit that landed as 3fda06d (stopped before its end) spent 1,573, 1,560 and 1,365 s
  of wall time on the three step runs with every bench sharing the 8 cores. CI of that
  commit failed in its spec group after 5,133 s; the part of its output that was kept
  does not name the row, and since the commit changed only documents, a step run past
  signoff's 30-minute time-out is the likely cause, not a confirmed one. Two changes cut it: the DAC as one stack a bit (see Trim procedure) and the
  step applied at 3.494 ms instead of 5.994 ms, with the run ending at 11.5 ms instead of
  14 ms. In those three step runs the output read at 3.5 ms lay 31 to 53 uV from its
  level at 5.9 ms, which moves the gain by at most 0.0023 dB against a tenth of the
  step_gain margin of 0.0107 dB; the settled level is still read over the last 1 ms.
  `signoff sim signoff/livbessel.toml step --corner tt` with both changes: 1,007 CPU s
  and 668,805 iterations (812,832 before) with nine trim draws and the power bench sharing
  the cores, step_gain 0.0857 dB (0.082 dB in the clean-clone run of f1c329f). A run
  without the clock-edge timepoints at three corners and the previous step at tt, four
  side by side, all reached the 30-minute time-out, so their figures were not read.
- With the one-stack DAC the `wake` bench at tt printed "Dynamic gmin stepping failed"
  before true gmin stepping found the operating point, and `benches/wake.py` voids a run on
  any such line, so the clean-clone run of this change failed on wake_up at tt. A 1 Tohm
  shunt on every node (`rshunt=1e12`, as the trim procedure and trimdac use) lets the
  operating point converge at once. Side by side (`signoff sim ... wake`): wake_up 12.59,
  18.21 and 8.66 us at tt, ss_cold and ff_hot with the shunt, against no figure, 17.39 and
  8.18 us without it; the largest move, 0.82 us, is under a tenth of the 87.4 us margin.
  gmin 1e-11 also converged (12.13 us at tt) and was not kept then.
- At the crossing ff, 1.62 V, 85 C the wake bench with that shunt again printed "Dynamic
  gmin stepping failed" before true gmin stepping found the operating point, so the run was
  void. With gmin 1e-11 beside the shunt (the trimdac bench's two options) it converges at
  once there (10.68 us; a shunt of 100 Gohm instead gave 11.26 us), and the bench now runs
  both. Side by side (`signoff sim signoff/livbessel.toml wake`): wake_up 12.11, 17.39 and
  10.58 us at tt, ss_cold and ff_hot with gmin, against 12.59, 18.21 and 8.66 us with the
  shunt alone; the largest move, 1.92 us at ff_hot, is under a tenth of the 81.8 us margin.
- d_cosim outputs start low, so rst and rst_n both began low and the reset switches sat
  half on. rst now comes from rst_n through the kit inverter, as in the Yosys netlist, and
  an unknown output of Icarus reads low until the first clock.
- libvvp runs its image only once in a process, so the trim procedure runs each transient
  in a libngspice child process of its own. Two processes gave the same node voltages to
  seven digits. Icarus prints its errors past ngspice, so the child's standard error is
  checked after every command.

### CI against 200 CPU minutes

- CI must land within 120 minutes on a 2-core machine, so `.ci/run` should stay under 200
  CPU minutes. It does not (README, CI time), and we do not see a way to bring it there with
  every locked row at its corners and draws.
- The trim rows need nine draws, and each draw eight fresh check transients read 3.5 ms after
  their start. The 3.5 ms is the filter's own settle from the integrator reset (its group
  delay is 2.25 ms at DC), not a schedule choice: read 0.25 ms sooner, the readings moved by
  0.15 to 0.22 of their margin. In the clean-clone run of d98016c a check transient cost
  about 125 CPU s (90,020 iterations for 3.59 ms), so the 72 check transients alone take
  about 150 CPU minutes, and the nine search transients (14.7 ms each, about 600 s) another
  90. The rest of that CI run took about 129 CPU minutes.
- The cost is in the transistors. A 1.2 ms run of the trim deck at tt placed 123 timepoints
  a clock period, 106 of them within 0.5 us after the two clock edges; `rusage everything`
  puts 73% of the analysis in device load and 12% in matrix factoring, and a `perf` profile
  by shared object gave ngspice 82%, libm 10% and Icarus 0.1%.
- Simulator options, side by side on one check transient (the trim deck of tt sample 1 from
  the run of d98016c, code 16, 27 C, 1.8 V, 3.6 ms, batch ngspice with the procedure's
  compatibility settings, up to eight runs sharing the cores). The reading is out minus
  vcm just before the clock edge at 3.5935 ms:

  | options beyond klu, trap, rshunt 1e12 | iterations | timepoints | reading, mV | against reltol 1e-4 |
  |---|---|---|---|---|
  | xtrtol 12, reltol 1e-4 | 283,190 | 65,876 | -2.3201 | |
  | xtrtol 12 (as landed) | 93,067 | 20,982 | -2.3052 | +0.015 |
  | xtrtol 7 | 114,595 | 28,832 | -2.2854 | +0.035 |
  | xtrtol 16 | 84,529 | 18,156 | -2.4293 | -0.109 |
  | xtrtol 24 | 75,982 | 15,719 | -2.2373 | +0.083 |
  | reltol 1.5e-3 | 82,237 | 17,166 | -2.4073 | -0.087 |
  | reltol 2e-3 | 73,817 | 15,719 | -2.2419 | +0.078 |
  | reltol 2e-3, xtrtol 24 | 70,485 | 14,020 | -2.3379 | -0.018 |
  | chgtol 1e-13 | 75,211 | 14,113 | -2.4120 | -0.092 |
  | chgtol 1e-13, reltol 2e-3, xtrtol 24 | 55,477 | 10,062 | -2.4765 | -0.156 |
  | bypass 1 | 94,246 | 21,054 | +2.2055 | +4.53 |

  The looser settings save 9 to 40% of the iterations and move the reading by up to
  0.16 mV, not in step with the tolerance, against a tenth of the least trimmed-offset
  margin over temperature (0.08 mV, tt sample 2). bypass gives wrong offsets, as it did on
  the first cut. None was kept.
- So even a free search and free other benches would leave the check transients near
  150 CPU minutes, and 200 in all would need about 45% off the cost of a simulated
  millisecond, which none of the options measured gives within a tenth of a margin. The
  item stays on the pending list with the figure of the last clean-clone run.

## Switches and clock generator

- With the pfet of the transmission gate at L 0.5 um the signal switch reached 549 kohm
  near vcm + 0.2 V at ss_cold. At L 0.15 um it leaks about 52 nA/um at ff_hot with its
  gate at its source. L 0.18 um gives 75 kohm at most (`tgate` bench, ss_cold) and about
  2.5 nA/um.
- A subcircuit parameter named `ln` clashed with ngspice's `ln()` function. The clock
  generator's inverters take `nlen` and `plen`.
- The netlist converter turned Yosys' net `_0_` (the tie-high) into SPICE node `0`.
  Names that do not start with a letter are now prefixed.

## Trim procedure

- The first cut's three `trim` runs had their largest residuals at 1.98 V (1.0 to 1.8 mV).
  Those readings were ringing, not offset: a supply step inside one transient kicks every
  integrator, the output swung -3.9 to +3.2 mV and had not settled 4.4 ms later, while the
  settled offsets differ by 0.04 mV. Gear with the kit-cell sequencer rang the same way.
  Every check point but 27 C and 1.8 V now starts a fresh transient at its own supply, and
  code settles follow the bilinear pole (tau 0.457 ms) to 0.05 mV for a search read and
  0.01 mV for the check read. A draw is 47.6 ms of transient and took 22.4 to 25.6 CPU
  minutes (tt sample 1, ff_hot sample 2, on the first cut's DAC and bias): trimmed offset
  1.03 and 0.47 mV, 1.01 and 0.42 mV over temperature, codes 12 and 18.
- The trim DAC's new units made some mismatch draws stop with a timestep too small on a
  trim pin just after the enable edge, in the trimdac bench and so also in the whole
  circuit. A 1 Tohm shunt on every node (`rshunt`, 1 pA at 1 V against 47 nA units) lets
  every trimdac draw pass (Gear, gmin 1e-11). In the trim procedure (trapezoidal rule) it
  is not enough: in the clean-clone CI run on commit f1c329f four of nine draws stopped
  1.6 to 3.8 us after the enable edge with the same fault on trim0, trim1 or trim3, each
  in the check transient at 85 C (1.98 V for tt samples 1 and 3 and ss_cold sample 1,
  1.62 V for ff_hot sample 3). The five that finished gave 0.23 to 0.68 mV.
- What stops them, from that run's decks re-run to 60 us of the check transient (one
  libngspice child process a run, as the procedure runs them):
  - The stop reproduces on the same draw, temperature, supply and code. Saving every node
    up to the stop shows the bias starting: the start-up node `kick` swings from -0.09 to
    0.31 V within 0.1 us, the Vbe cell's resistor string and `vd` rise at 3 to 16 V/us,
    and in the landed DAC the inner nodes of the reference and unit stacks rise at
    1 to 3 V/us. The trim pins sit at 1e-10 V, so the node that ngspice names is not the
    one that moves.
  - Sweep of 72 check transients at 85 C (nine draws of that run, 1.62 and 1.98 V, codes
    13, 16, 18 and 21), stopped at 60 us:

    | settings | stopped |
    |---|---|
    | as landed: trapezoidal, xtrtol 12, rshunt 1e12 | 8 of 72 |
    | as landed, trim pins driven by the sources without their 1 kohm | 7 of 72 (trouble on enb, p0 and p1 as well) |
    | as landed with gmin 1e-11 | 4 of 72 |
    | DAC with one stack a bit (below), trapezoidal | 8 of 72 |
    | DAC with one stack a bit, enable edge 1 us instead of 10 ns | 13 of 72 |
    | DAC with one stack a bit, Gear, xtrtol 12, rshunt 1e12 | 0 of 72 |

    gmin 1e-11, abstol 1e-11 or Gear each passed the 14 cases that stopped in the first two
    sweeps, but only Gear passed the whole sweep. Gear without xtrtol stopped on an Icarus
    time reversal. `option method=trap` given at a stop point does not change the method of
    a transient that resumes (the option list still printed GEAR).
  - One check transient (tt sample 2, 27 C, 1.8 V, code 16, 4.12 ms, runs side by side):
    previous DAC trapezoidal 206 CPU s; DAC with one stack a bit trapezoidal 101 s,
    Gear 154 s; the Gear reading was 0.04 mV from the trapezoidal one (-0.589 against
    -0.628 mV), a tenth of the trimmed_offset margin being 0.33 mV.
  - So Gear passed that sweep, and it needs the cheaper DAC below to stay inside the CPU
    budget; both are now in the product. These sweeps ran outside CI and are not part of
    any bench. "As landed" in the table means the settings and DAC before this change.
  - It is not the whole fix. With the product as it now is (`signoff sim
    signoff/livbessel.toml trim`, nine draws, outside CI), two draws still stopped with a
    timestep too small in an 85 C check transient: ss_cold sample 1 at 1.8 V on trim0
    (20.13 us, 0.13 us after the enable edge) and tt sample 2 at 1.62 V on trim1 (25.47 us).
    Those draws are new, since the DAC's instances changed, so the sweep above did not hold
    them. The seven draws that finished gave trimmed offsets of 0.12 to 0.58 mV (limit 4)
    and 0.12 to 0.51 mV over temperature at 1.8 V, codes 17 to 21, and took 35.0 to 39.0 CPU
    minutes a draw with nine draws, the step and the power bench sharing the cores, over
    the 25 aimed at. trimmed_offset stays pending.
- What closed it: every transient of the procedure now starts with en already high, so
  the operating point holds the bias running and no bias start-up falls inside a
  transient (the wake and startup benches start the bias from en low). The sequencer
  starts unknown, which reads low, so the integrators stay in reset until it has clocked
  en through: rst_n rose at 143.8 us (tt sample 2, 27 C). The bias was running at the
  operating point: nt read 0.542575 V at 1 us and 0.542574 V at 290 us.
  - Sweep of check transients on four draws of the product (tt and ss_cold samples 1 and
    2), codes 12 to 24, one libngspice child process a run (runs outside CI, not part of
    any bench):

    | settings | points | stopped |
    |---|---|---|
    | as before: en rising at 20 us, Gear, run to 60 us | 85 C at 1.62, 1.8, 1.98 V | 17 of 156 (all 13 codes of ss_cold sample 1 at 1.8 V, and four others) |
    | en high from the start, trapezoidal, run to 300 us | 85 C at 1.62, 1.8, 1.98 V | 0 of 156 |
    | en high from the start, trapezoidal, run to 300 us | -20 C at three supplies and 27 C at 1.62 and 1.98 V, codes 16, 18, 20 | 0 of 60 |

  - Settled readings side by side (mV, out minus vcm, each read 6 ms or 16 ms into its
    transient):

    | draw, point, code | en rising, Gear | en high, Gear | en rising, trapezoidal | en high, trapezoidal |
    |---|---|---|---|---|
    | tt sample 2, 27 C, 1.8 V, 16 | -0.7858 (16 ms) | -0.7825 | -0.8161 | -0.8247 (16 ms) |
    | tt sample 1, 85 C, 1.98 V, 18 | -0.0552 | | | -0.0685 |
    | ss_cold sample 1, -20 C, 1.62 V, 18 | -0.0416 | | | -0.0650 |

    The start alone moves a reading by 0.003 mV or less, and en high with the trapezoidal
    rule against en rising with Gear by 0.013 to 0.039 mV, against a tenth of the
    trimmed_offset margin of 0.34 mV. A 6 ms check transient cost 174 to 179 CPU s with
    the trapezoidal rule and 236 to 265 s with Gear, six runs side by side.
  - Settling after the start, from the same runs (out minus vcm every 0.1 ms, against its
    settled level; six curves, each point above as before and with en high and the
    trapezoidal rule): at 4.0 ms all six were still 0.050 to 0.063 mV away, at 4.5 ms
    0.009 to 0.021 mV, and from 5.2 ms on within 0.011 mV. The output does not approach its
    level monotonically: after the reset release it swings by about 0.8 mV at tt sample 2
    (a trough at 1.25 ms, a peak at 2.5 ms). So the earlier check reads, 4 ms after the
    enable edge, carried up to about 0.06 mV of unsettled swing, a fifth of a tenth of the
    trimmed_offset margin (0.34 mV).
  - The procedure with en high from the start, the trapezoidal rule and reads 4.5 ms after
    the start (`signoff sim signoff/livbessel.toml trim --corner tt --samples 2` and the
    same at ss_cold, four draws sharing the cores) finished all four draws, including the
    two that had stopped: trimmed offset 0.18 and 0.44 mV at tt, 0.11 and 0.53 mV at
    ss_cold, 0.11 to 0.47 mV over temperature at 1.8 V, codes 17 and 18. It took 26.6 to
    28.1 CPU minutes a draw, over the 25 aimed at, so the reads went back to 4 ms after
    the start (4.02 ms after the enable edge before), which leaves up to 0.063 mV of swing
    in a check read and takes 4.5 ms of transient off each check point. At that schedule
    the clean-clone CI run of commit 6182b0e finished all nine draws: trimmed offset 0.145
    to 0.605 mV (limit 4), 0.064 to 0.535 mV over temperature at 1.8 V, codes 17, 18 and
    21, 23.4 to 27.3 CPU minutes a draw with every bench sharing the cores (five over 25).
  - `xtrtol` sets trtol for the whole circuit once an XSPICE device is present (ngspice
    prints "Override trtol to 12 for xspice 'A' devices"). One 6 ms check transient (tt
    sample 2, 27 C, 1.8 V, code 16, trapezoidal, en high, four runs side by side): xtrtol 12
    175.6 CPU s, -0.8177 mV; xtrtol 20 152.4 s, -0.7886 mV; xtrtol 12 with abstol 1e-11
    184.1 s, -0.8141 mV; without xtrtol Icarus printed a time reversal at 2.87 ms and the run
    was stopped. xtrtol 20 would save 13% within the allowance at this point, but
    it loosens the step control of every device and was not run on the sweep for stops or
    for Icarus time reversals, so xtrtol stays 12.
  - The first stop of each transient prints "doAnalyses: Too many iterations without
    convergence" and then "tran simulation interrupted" (a stop after `resume` prints
    "pause requested"), with Gear and with the trapezoidal rule alike; the run goes on
    when resumed. The procedure passes that message only when "tran simulation
    interrupted" follows it and fails on it anywhere else.
- The DAC with one nine-segment stack a bit (`m` and `mult` both 2^k on each kit device,
  and one reference stack with 16) replaced 31 unit stacks and 16 reference stacks, first as
  a trial and now in the product. It cuts the whole circuit from 790 to 421 transistors (the
  DAC from 467 to 98). At nominal it gives the same operating point to six digits (dref
  0.324455 V, 143.452 nA at code 31). The kit scales the mismatch draw of a device by
  1/sqrt(mult), so a stack of n spreads as n separate units do (40 draws, operating point:
  16 separate units 0.060%, one stack of 16 0.051%). As a trial, without the other changes
  below, the trimdac bench on nine draws (new draws, since the instances changed) cost 360
  to 432 CPU s a draw with 14 simulations sharing 8 cores, and gave trim_step 1.097 to
  1.223 mV (three draws over 1.2) and trim_reach 17.24 to 19.19 mV (three under 18). The
  trim procedure with that trial DAC and Gear (nine draws) finished every draw: trimmed
  offset 0.19 to 0.65 mV, 0.16 to 0.59 mV over temperature at 1.8 V, codes 16 to 21, 29.4
  to 32.5 CPU minutes a draw with nine draws sharing 8 cores. `trimdac_cell` with 31 bench
  copies of the one-unit stack (0.5 uA bench reference, so 12 nA a unit) spread 0.27 to
  0.43% a draw over 20 draws, more than the 0.163 to 0.234% that the same bench read on the
  previous DAC's own units at code 31; the cause was not looked for.
- The trial alone would have turned the met trim_step row into a miss, so it landed with
  the gain-path changes and the lower step described under Trim reach, and the trim
  procedure now runs Gear.
- Design case with the input held 15 mV above vcm (`make trim-offset-case`, nominal, the
  extracted core). The search read 14.38, 14.47 and 14.17 mV at code 16 and chose code 3 at
  tt, ss_cold and ff_hot, a correction of about 12.5 steps. Residuals after the trim, in
  mV, at 27 C over 1.8, 1.62 and 1.98 V and at -20 C over 1.8 and 1.62 V:

  | corner | 27 C, 1.8 V | 1.62 V | 1.98 V | -20 C, 1.8 V | -20 C, 1.62 V |
  |---|---|---|---|---|---|
  | tt | -0.29 | -0.24 | -0.73 | -0.54 | -0.26 |
  | ss_cold | 0.04 | 0.14 | -0.35 | -0.16 | 0.24 |
  | ff_hot | 0.41 | 0.59 | 0.01 | 0.14 | 0.53 |

  A near full-scale correction moved by 0.2 to 0.3 mV from 27 to -20 C, about 2% of the
  correction. The runs were stopped before the -20 C, 1.98 V and the 85 C check points, to
  leave the machine to the clean-clone CI run, so those points were not read.

- One transient a temperature with the supply stepped in place (1.8, 1.62, then 1.98 V, each
  read 3.75 ms after its step) was tried against the fresh check transients, side by side on
  sample 1 at tt, ff_hot and ss_cold (the circuit of 3c99d49). It chose the same codes but
  moved the readings after a step by up to +0.65 mV (ss_cold, 85 C, 1.98 V; offset_mv 0.145
  to 0.604 mV), over a tenth of the margin (0.37 to 0.39 mV), and saved 1 to 2% of the
  iterations (1,273,499 to 1,262,334 at ss_cold). A supply step rings the filter for longer
  than an enable settle: a trial at tt, code 18, came within 0.05 mV of the fresh transient's
  reading only 5.5 ms after a 0.18 V step, and a ramp or a stiffer vcm source did not help
  (1 to 3 mV left 4 ms after the step). A fresh check transient of 4.09 ms already costs about
  what 3.75 ms of settling costs inside a longer one, so the fresh transients stay.

- The search now decides a trial code on an early read, 0.5 ms after its change, when the
  reading exceeds twice the bound on what the code changes of that transient can still
  contribute (each change times 1.3 mV times exp(-t/0.457 ms), summed) plus the read
  resolution; otherwise it waits for the full settle as before. Measured against the full
  reads, what was left of the settle at the early read was 0.30 to 0.33 of the bound (tt
  and ff_hot, three draws). On those draws, which ended near mid-scale, no trial was decided
  early, so the rule saves nothing on small offsets; the 15 mV held-input case is where it
  can.
- On that case at tt (7eac501, `signoff sim` of trim15 and of a scratch copy of the procedure
  without early reads, side by side), the rule decided code 8 early (7.01 mV with 3.30 mV
  left) and let codes 4 and 2 wait. Both chose code 3 and gave the same check readings to
  0.4 uV; the search transient took 308,338 iterations against 357,146 (11.3 ms against
  13.1 ms simulated) and the draw 21.2 against 22.4 CPU minutes. So the rule stays: it costs
  nothing near mid-scale and about 5% of a draw on a large offset.
- The same case gave 0.21 mV at 27 C and 1.8 V, -0.93 and -0.98 mV at 1.62 and 1.98 V,
  0.49 to 0.53 mV at -20 C and -2.96 to -3.02 mV at 85 C (offset_mv 3.02 against 4,
  offset_temp_mv 2.98 against the 2 mV stretch figure). From 27 to 85 C the residual moved
  by 3.2 mV, about 22% of the 14.6 mV correction. The step's rise with absolute temperature
  gives about 13% of the correction (plan, Budgets); the rest was not separated.
- The check transients are read 3.5 ms after their start instead of 4 ms. Read at every
  0.25 ms from 2 to 4 ms, the readings moved by 0.052 to 0.075 of their margin at 3.5 ms and
  0.145 to 0.219 at 3.25 ms (tt and ff_hot sample 1, ff_hot sample 2), so 3.5 ms was kept.
  Side by side on tt samples 1 and 2 and ff_hot sample 1 (the circuit of 9c965f7) the codes
  were the same and the largest move was 0.053 of a margin (offset_temp_mv, -0.067 mV); the
  iterations fell by 8.6% (1,212,533 to 1,108,190 at tt sample 1).
- Two hazards met there: a reading at 4 ms still moved 0.03 to 0.04 mV a 0.25 ms at 1.62 V
  (ff_hot sample 2), so the enable settle's 0.063 mV no longer holds on every check point,
  and extra stops inside a transient moved the same 4 ms reading by up to 0.12 mV, so
  settles are compared on runs without extra stops.

## Trim reach

trim_reach and trim_step share a window of 6% on the mean step. The `trimdac` bench on
nine draws at 27 C (reach in mV, largest step in mV):

| attempt | reference | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| first cut | 96 um2 units, reference L 5.9 | 17.83 to 18.48, 1.151 to 1.168 over all nine | | |
| 1 | 198 um2 units, four stacks of W 1.55, 0.5 uA reference | 17.43 to 18.86, up to 1.223 | stopped | 17.93 to 19.37, up to 1.237 |
| 2 | copies four times larger, sixteen stacks of W 1.55 | 18.46 to 18.58, up to 1.192 (two draws) | stopped | 18.58 to 18.96, up to 1.203 (two draws) |
| 3 | as 2, stacks of W 1.575, 1 Tohm shunt | 17.87 to 18.37, 1.142 to 1.178 | 17.29 to 17.79, 1.101 to 1.131 | 18.37 to 18.89, 1.169 to 1.195 |
| 4 | one stack a bit, 10:1 mirrors four units, reference stack W 1.64 | 17.40 to 18.35, 1.106 to 1.184 | 16.84 to 17.79, 1.067 to 1.134 | 17.89 to 18.84, 1.131 to 1.197 |

- Attempt 2 cut the spread between draws from about +-4% to +-1.4% (wake_dac_us 25.1 to
  29.3 us against 87.7 us in attempt 1), but the mean step still moves about 3.5% from
  ss_cold to ff_hot at 27 C, because the Vbe part of the reference does not track the
  beta multiplier over process (see Trim reference). That spread and the draws together
  are wider than the window, so trim_step holds on all nine draws and trim_reach misses on
  four (least 17.29 mV at ss_cold). A reference that tracks the input pair's gm over process
  as well as over temperature is the remedy left open.
- Where the spread comes from: the `trimgain` design bench (`make trimgain-bench`) runs the
  bias, the DAC and one OTA as a follower at mid-rail, and prints the follower's
  input-referred shift from code 0 to code 31 over 31 (about 565 uV at tt, which the
  bilinear section's charge transfer turns into the 1.15 mV output step). It is an
  operating-point bench of 0.4 ms, about 17 CPU s a draw. Each group's share was read by
  giving that group's devices `mult=100` without `m` in a scratch copy of the cells, which
  shrinks their mismatch draw alone and leaves the currents as they are (a diagnosis only,
  never in the product). 24 draws at tt, 27 C, on the previous DAC:

  | mismatch removed from | 1 sigma of the step (uV) | share of the step's variance |
  |---|---|---|
  | nothing | 15.4 (2.7%) | |
  | beta multiplier core (xmref, xmbeta, xmpref, xmpdio) | 10.6 | 52% (2.0% alone) |
  | its pfet mirror alone (xmpref, xmpdio) | 14.0 | 17% (1.1%) |
  | DAC summing diodes, 10:1 mirrors and cascodes | 13.4 | 24% (1.3%) |
  | OTA tail copies | 14.1 | 17% (1.1%) |
  | DAC units and reference stacks | 15.1 | 4% (0.5%) |
  | DAC reference copies in the bias | 15.1 | 4% |
  | Vbe cell pair and mirror | 15.4 | none |

  The beta multiplier's current moves with the mismatch of its own devices (its current is
  n UT ln K / R, so 2 mV between xmref and xmbeta moves it about 3%), while the Vbe part of
  the DAC reference does not, so about half of the step's spread over draws comes from the
  beta multiplier, not from the DAC.
- The same bench without mismatch (27 C): 549.1, 564.7 and 577.9 uV at ss_cold, tt and
  ff_hot; at tt 555.6 uV at 1.62 V and 569.0 uV at 1.98 V; at 1.8 V 555.6 uV at ss and
  571.8 uV at ff. So of the 5.1% between the ss_cold and ff_hot corners, about half is the
  supply (the beta multiplier's pfet mirror and the Vbe cell's mirror see drain voltages
  that follow the supply) and half the process.
- Attempt 4 with this bench: the one-stack DAC 2.91% (1 sigma, 24 draws at tt); with its
  10:1 mirrors as one summing device of m 40 and output devices of m 4 (all with mult equal
  to m, the same operating point at a quarter of the current density) and the beta
  multiplier's pfet mirror as four units a side, 2.33%. The four-unit pfet mirror was taken
  out again: with it the co-simulated top found no initial operating point (`step` at tt:
  gmin and source stepping failed, then too many analog and event-driven alternations at
  the sequencer's `den`), while the same top without it starts at tt, ss_cold and ff_hot.
  The OTA tails and xmref could not grow without redrawing the drawn core's OTAs, whose
  tails copy xmref.
- With the one-stack DAC, the four-unit 10:1 mirrors and the four-unit pfet mirror, the nine
  trimdac draws spread the mean step by 1.080 to 1.206 mV, with trim_step over 1.2 on two
  draws (1.227 mV the largest) and the reach 17.26 to 19.30 mV. So the reference stacks were
  widened from W 1.575 to 1.64 um (the same width bin), which lowers the step by about 3%.
  With the pfet mirror taken out (attempt 4 in the table, `signoff sim
  signoff/livbessel.toml trimdac`, nine draws) the largest step of every draw is under
  1.2 mV (1.197 mV at most, ff_hot sample 2, a margin of 0.24%), and the reach misses on
  six of nine draws (16.84 mV the least, at ss_cold sample 1), against four of nine and
  17.29 mV before. The change trades reach for the CPU that the one-stack DAC saves and
  for the trimmed_offset row that Gear closes. The remedy for the reach is unchanged:
  cascode the beta multiplier's mirror and the Vbe cell's mirror against the supply, and
  give xmref, xmbeta and the tails four times the area (with a start-up that still finds
  its operating point) in the next drawing of the core. A trimdac draw now costs 272 to
  304 CPU s with nine draws sharing 8 cores.

## Trim step by count

The third cut's mean step came to 1.066, 1.107 and 1.147 mV at ss_cold, tt and ff_hot (model,
no mismatch), so the reach missed at two corners before any mismatch. The step is now a ratio
of device counts. The output OTA (`cells/ota_trim.spice`) has a tail of 40 strings, each ten
bias reference units (nfet W 4 L 2 on nt) in series under an lvt top device. Ten strings of
the same kind beside it sink the DAC reference Ir from `dref`. The DAC's reference diode is
sixteen stacks of its own unit (pfet W 1.1, thirteen L 20 segments), its units carry Ir/16,
and the two summing nodes are mirrored 34:8 onto the folding nodes. So Iu/Itail =
(10/40)/(16 x 34/8) and the beta multiplier's current cancels from s = 2 Iu G/gm. The Vbe cell
and the bias's reference copies are gone. Figures below are `signoff sim` runs at 27 C.

| figure (trimgain bench, output-referred with G = 2.031) | ss_cold | tt | ff_hot |
|---|---|---|---|
| mean step at 1.62, 1.8, 1.98 V (mV) | 1.1377, 1.1369, 1.1361 | 1.1440, 1.1434, 1.1428 | 1.1533, 1.1529, 1.1524 |
| mean step at -20, 27, 85 C, 1.8 V (mV) | | 1.0280, 1.1434, 1.3051 | |

- Over 30 draws at tt (`make trimgain-bench`) the mean step spreads 0.53% (1 sigma, 1.1343 to
  1.1543 mV) and the 15-16 carry 1.2%; the bench estimates that all 30 draws pass both rows.
  Between ss_cold and ff_hot at 1.62 and 1.98 V the step spans 1.1361 to 1.1533 mV, which is
  +-0.75% about its centre, at the budget's edge.
- The mean step at tt sits at 1.1434 mV, 1% under the 1.155 to 1.165 mV planned for it. Centred
  there (attempts 3 to 5 below), one draw at ff_hot read a 15-16 carry of 1.204 to 1.210 mV on
  every netlist, about 3% above its mean step, while the least reach of nine draws was 18.30 to
  18.43 mV. Lowering the step by 1.2% by count (34:8 mirrors against 21:5) splits the two
  rows' margins about evenly.
- The trim chain draws 0.98 uA at tt (Ir 317 nA, 31 units at 19.8 nA, two keep-alive
  sources at 23.8 nA), and `power` reads 36.0 uW at tt against 41.35 uW before.
- The plan asked for the copy at the tail's drain voltage, through a replica of the input
  device. Long pfet units need 1.35 to 1.43 V of source-gate voltage at ss_cold and 1.62 V
  (pfet W 1.1, 13 segments, 20 nA: 1.426 V at -20 C), so `dref` sits at 0.25 V at 27 C and
  about 0.23 V at -20 C, under the tail's 0.36 V, and no replica fits. The regular pfet's
  threshold is near 1 V there, and the lvt pfet matches 1.9 times worse for its area
  (sw_mm_vth0 10.9 against 5.9 mV um), so the units stay regular pfets and the copy strings
  sit under 0.4 V of drain headroom.
- The copy strings first had no top device, and the copy-to-tail ratio moved 0.8% between
  1.62 and 1.98 V at tt (0.2486 to 0.2506): the copy's drain follows the supply, the tail's
  follows vcm. A W 16 L 8 top device cut that to 0.18% but added 3,800 um2 of gate to nt. An
  lvt W 4 L 2 top device (a self-cascode) gives 0.04% (0.24992 to 0.25003).
- Six units a string (24 and 6 strings) gave 0.66% (1 sigma) over 30 draws at tt. Removing
  mismatch group by group (mult 10,000 in a scratch copy, as for the Trim reach table): the
  tail and copy strings 0.43%, the DAC units and sinks 0.31%, the input pair, the OTA's
  mirrors and the bias nothing measurable. Eight units a string (32 and 8) gave 0.54%. Once
  the DAC's clamps were in, the same 30 seeds drew other samples and gave 0.69%, with the
  keep-alive sources' mismatch removed too (0.69%), so the spread itself is only known to
  about +-15% from 30 draws. Ten units a string (40 and 10) give 0.53% on those seeds, and
  bias_startup 42.5, 57.5 and 26.5 us at tt, ss_cold and ff_hot.
- The pb line first ran at a quarter of a folding source (one reference unit into a W 7 L 14
  diode), as the plan allowed where mismatch does. bias_startup then read 63.2 us at tt and
  83.6 us at ss_cold: the line slews the gates of fourteen folding sources (about 45 pF) from
  0.3 uA, so the OTAs turned on about 80 us after the supply and kicked the reference. Back
  at four units into a full diode it reads 33.7, 44.7 and 22.2 us at tt, ss_cold and ff_hot
  with the eight-unit strings on nt (12.5, 19.1 and 7.7 us before them).
- Summing sinks of ten L 20 segments (about 50 pF on each summing node) made the trimdac
  bench's fit fail (rms residual 22 uV against 10). Four segments brought it to 10.85 uV,
  still failing at code 1: with no unit on a summing node at code 0 the node falls toward vss,
  and a single unit takes hundreds of us to lift it. A keep-alive source into each summing
  node at every code fixed it (0.2 to 1.7 uV). The two cancel in the difference, and their
  mismatch is an offset that the trim removes, so each is six short W 0.42 segments rather
  than a matched unit (23.8 nA at tt against 48 nA for three segments).
- The trimgain and trimdac benches stopped with a timestep too small 35 to 55 us after the
  enable edge on some runs with the long DAC stacks. Both now start with en high, as the
  trim procedure does. The whole-filter benches (step, power, wake) then stopped the same way
  at tt and ss_cold 20 to 50 us after enable, with the DAC's reference and summing nodes
  floating on leakage in power-down. The DAC now takes en and clamps `dref` to vdd and the
  summing nodes to vss while it is low; with that every corner runs. A long device gated by
  rst to speed the reference line during the reset hold broke the operating point of the
  trimgain bench at ss_cold (its inner nodes floated with rst low) and, moved to the top,
  still stopped `power` at ss_cold 12 us after enable, so it was taken out.
- The reference line slews from vdd across about 110 pF of gate on Ir alone, so the DAC
  current settles 286 us (tt) and 344 us (ss_cold) after enable (`wake`, wake_dac_us), after
  the integrators' release at 149 us. The trim correction therefore reaches the output over
  the first 0.5 ms or so, inside the 4.75 ms that the filter takes to settle from reset. The
  wake bench now averages its final currents over 0.9 to 1 ms.
- Centring, all at 27 C (trimdac bench; no mismatch unless stated). Each attempt changed the
  netlist and so drew other mismatch samples:

  | attempt | DAC reference, mirrors | tt | ss_cold | ff_hot |
  |---|---|---|---|---|
  | 1 | 15 stacks, 31:7 | 3 draws: mean 1.169 to 1.187, largest step 1.182 to 1.206 | | |
  | 2 | 15 stacks, 27:6 | 1.1511 | 1.1426 | 1.1633 |
  | 3 | 15 stacks, 49:11 | 1.1631; draws: reach 18.57 to 18.87, largest step 1.176 to 1.199 | 1.1545; reach 18.43 to 18.72, largest 1.164 to 1.191 | 1.1755; reach 18.76 to 19.07, largest 1.184 to 1.210 (sample 1, its 15-16 carry) |
  | 4 | 16 stacks, 21:5 | draws: reach 18.44 to 18.76, largest 1.167 to 1.193 | reach 18.30 to 18.62, largest 1.155 to 1.184 | reach 18.63 to 18.96, largest 1.175 to 1.204 (sample 1, 15-16) |
  | 5 | as 4, with clamps and keep-alive sources | 1.1561; draws: reach 18.48 to 18.77, largest 1.177 to 1.193 | reach 18.34 to 18.62, largest 1.162 to 1.185 | 1.1683; reach 18.67 to 18.96, largest 1.179 to 1.205 (sample 1, 15-16) |
  | 6 | as 5, 34:8, ten units a string | draws: reach 18.23 to 18.55, largest 1.165 to 1.179 | reach 18.10 to 18.41, largest 1.145 to 1.171 | reach 18.42 to 18.74, largest 1.160 to 1.190 (sample 1) |

  Attempt 6 meets both rows on all nine draws (`signoff sim signoff/livbessel.toml trimdac`,
  the netlist of this commit): least reach 18.095 mV (ss_cold, sample 3), largest step
  1.1902 mV (ff_hot, sample 1).

- The trimdac bench reads single steps up to about 1.5% away from the follower's DC transfer
  at the same corner (tt, no mismatch: 0-1 +1.5%, 2-3 +0.9%, 7-8 -1.3%), so a carry step on
  the section carries that much reading error beside the units' own 1.2% (1 sigma, 15-16,
  30 trimgain draws at tt). Holding codes 1 to 3 for 3 ms instead of 0.8 ms moved the 1-2 and
  2-3 steps by -0.2% and -0.9%; the DAC's own nodes settle within 150 us of a code change,
  and the cause of the rest was not found. The trapezoidal rule halves the bench's
  iterations (287,075 against 566,051 at tt) but moved the largest step by +0.0093 mV at
  ff_hot, more than a tenth of its 0.024 mV margin, so the bench keeps Gear.
- The step follows absolute temperature, as the plan accepts: -10.1% at -20 C and +14.1% at
  85 C at tt (table above), the same within 0.3 points at ss_cold and ff_hot. A correction of
  n codes made at 27 C is off by about 0.14 n steps at 85 C. The 15 mV held-input case
  (`make trim-offset-case`, no mismatch, on attempt 5's netlist) chose code 3 at every
  corner and left, in mV:

  | corner | 27 C, 1.8 V | -20 C, 1.8 V | 85 C, 1.8 V | 85 C, 1.98 V | offset_mv | offset_temp_mv |
  |---|---|---|---|---|---|---|
  | tt | 0.052 | 1.323 | -2.240 | -2.282 | 2.282 | 2.240 |
  | ss_cold | 0.206 | 1.360 | -2.068 | -2.155 | 2.155 | 2.068 |
  | ff_hot | -0.236 | 1.045 | -2.423 | -2.599 | 2.599 | 2.423 |

  A correction of 12.5 steps moves by about +1.3 mV at -20 C and -2.3 mV at 85 C, so the
  binding 4 mV holds with about 1.4 mV to spare and the 2 mV stretch row is missed at this
  correction. Each run took 32.3 to 32.9 CPU minutes with the machine shared.

- The clean-clone run of d98016c stopped the sine bench at tt 0.1 ms into its transient with
  a timestep too small on a trim pin, 80 us after enable, while the DAC's reference line
  slewed from vdd: the trapezoidal rule without a shunt did not get through the DAC's
  turn-on, which the Gear benches (step, power, wake) did once the DAC had its power-down
  clamps. The sine bench now runs the trapezoidal rule with gmin 1e-11 and the 1 Tohm shunt
  of the trimdac and wake benches: at tt it ran through in 849 s and 717,453 iterations
  and read -2.989 dB at 160 Hz (`signoff sim` on d98016c with that deck), against -2.987 dB
  from the model at tt in the CI run. Gear with the clock-edge timepoints, run beside it,
  had not finished after 15.6 CPU minutes and was stopped.

## Model of errors and noise

The model (`model/`) solves the charge equations of the whole cascade at the end of each
phase. The switches of that phase join nodes into groups, and each group is held (vcm, the
filter input, an OTA output) or isolated, keeping the charge that its plates carried at the
end of the phase before. An OTA output obeys v_out = A (v_os - v_neg), and one that has
not settled keeps exp(-t 2 pi f_u beta) of its last step. Capacitors and switches are read
from the netlist that the bench simulates, so the extracted core enters with every coupling
capacitor between its signal nodes, and the schematic sections with their estimated loads.
Nodes that are neither switched nor an OTA input or output (bias lines, folding nodes, phase
lines) count as AC ground. The block simulations at the same corner give the MIM unit, the
kit's mismatch coefficient (sw_mm_cmim, 0.0047, so 0.091% a unit at tt), and every OTA's
gain, unity-gain frequency, input capacitance and offset under its section load in each
phase, with the output OTA's offset at codes 0, 16 and 31. Figures below are from the
clean-clone `.ci/run` of commit 855e8b5, which gave the same figures as `signoff sim
signoff/livbessel.toml model` before it.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| gain at 160 Hz (dB) | -2.884 | -2.892 | -2.875 |
| least attenuation, nominal / worst of 1,000 draws (dB) | 61.28 / 61.17 | 61.32 / 61.21 | 61.23 / 61.12 |
| group-delay deviation, nominal / worst of 1,000 draws (%) | 0.50 / 0.57 | 0.48 / 0.56 | 0.52 / 0.60 |
| noise to 160 Hz, OTA and kT/C (uVrms, estimate) | 38 and 66 | 35 and 56 | 44 and 78 |
| trim step (mV) | 1.107 | 1.066 | 1.147 |
| least OTA gain (dB), least unity-gain frequency (kHz) | 80.7, 357 | 81.9, 303 | 78.7, 447 |

- With ideal OTAs and the rounded schematic capacitors the model gives -2.946 dB, 61.6 dB
  and 0.369%, the figures of `filter/design.txt`; the tests also recover the poles and Q of
  H(s) from real-valued capacitors to 1e-9.
- The step from the rounded capacitors alone departs from the transistors by 0.87 to 1.16%
  of the step (the CI step runs of ff91b97, read again by the new post script). The drawn
  core's plate wiring lifts the HQ DC gain by about 0.06 dB (section Drawn high-Q core);
  with the extracted capacitances and ideal OTAs the departure is 0.15 to 0.19%, and with
  the OTA parameters 0.21 to 0.29% (model_agreement, the same in the run of 855e8b5). The transistors' settled step sits 0.25% above the
  model's at tt. The model leaves out the switches' junction and overlap capacitance, the
  charge they inject and the OTAs' gain over the swing.
- The model's trim step at tt, 1.107 mV without mismatch, lies among the trimdac bench's
  mean steps at tt (1.089 to 1.147 mV on three draws, run of 855e8b5). The model's offset at
  code 16 (0.53 to 0.56 mV) holds only the OTAs' systematic offset and the DAC's half step.
- Mismatch moves little: the worst of 1,000 draws lies within 0.11 dB and 0.08 points of
  the nominal, because the smallest capacitor is two units. Each capacitor of n units is
  drawn as n units, with a spread of sqrt(n) units.
- The noise estimate runs `.noise` on one OTA with its own bias and the output OTA's load,
  and applies that input noise to all seven. Bias-line noise shared by the OTAs is taken
  as uncorrelated between them.
- The step bench's first model run wrote its header beside the deck and named it by a
  relative path, so ngspice, started in the block folder, could not find it. The block
  decks now include absolute paths.
- The first unit-capacitance deck indexed a scalar in ngspice, which stops the bench with
  an error; the model fails on any ngspice error or any block figure that is missing,
  `failed`, not finite or unparsable.
- The stopband and group-delay figures moved from 61.1 dB and 0.60% to 59.6 dB and 0.91%
  (ff_hot) between cuts. The extracted high-Q core accounts for it: with every section a
  schematic the model gave 61.58 dB and 0.361% at tt, against 59.94 dB and 0.776% with the
  extracted core (scratch configurations at 7eac501 with the drawn-section list emptied).
  Which of the extracted capacitances moves the response most was not traced further.

## Sequencer bench and flow

- The self-checking bench (`tests/seq/seq_bench.sv`) compares the RTL and the Yosys gate
  netlist, synthesised in the bench's own folder, with a reference model that counts the
  rising edges seen with en high. It checks the outputs 10 ns after every clk or en edge
  and counts every output change, so a glitch of any width is a failure. Directed cases and
  300 random pulses (seed fixed in the bench) give 4,841 checks and no failure on either
  netlist. En edges stay at least 2 ns from a clock edge, beyond the kit models' unit delay.
  Mutants tried once and not kept: the gate without its latch (639 failures), a one-stage
  synchroniser (856), the latch open in the wrong phase (639) and the hold chain without its
  asynchronous reset (481).
- With `cell = "livbessel_seq"` signoff refused the sequencer bench's figures, because the
  bench never reads `$SIGNOFF_NETLIST`. The bench synthesises its own gate netlist from the
  RTL in its run folder, so a patched RTL reaches it, and the key was dropped.
- The stock flow's grid needs about 29 um of core for its met4 and met5 straps (PDN-0185),
  so the die is 50 um square although the sequencer is nine cells.
- The kit has no Liberty at 1.62 or 1.98 V. The slow corner is ss_100C_1v60 and the fast
  one ff_n40C_1v95, whose hold slack is slightly optimistic against 1.98 V. En only reaches
  the asynchronous resets, so its removal check is cut in the SDC and its recovery kept.
- The flow's SPEF has one nominal extraction corner, read at both Liberty corners.

## Tools

- A comment after `*` on a device line is not a comment to ngspice. Inline comments use `$`.
- `delete all` in an ngspice control loop also drops the save list, so the trim procedure
  repeats its `save` with every breakpoint.
- A command bench's `$SIGNOFF_NETLIST` holds only the cells named in its `cell` key, so
  the `pm` and `trim` benches name every leaf cell they use.
- `signoff run CONFIG --only faults` first runs the whole specification on a clean copy,
  trim draws included, so it cannot serve as a quick check of one fault. A fault is tried
  by applying its patch to a copy and running its row's bench there with `signoff sim`.
