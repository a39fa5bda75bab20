# Design notes

Failures met while building the first transistor-level cut, each with its cause and fix.
Figures name the bench and corner that gave them; all are schematic simulations with
estimated wire loads.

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
- At that cost the nine runs of the `trim` bench (48 ms of whole-circuit transient each)
  and of the `trimdac` bench (34 ms of the bilinear section each) do not fit CI's budget
  of about 180 CPU minutes. They are run through the Makefile and their rows are pending.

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

- Three of the nine `trim` runs were made (`make trim-bench`, first sample of each
  corner, with xmdref2 at L 6.5 um). The search chose codes 16, 16 and 17. The largest
  trimmed offset was 1.18, 1.77 and 1.69 mV at tt, ss_cold and ff_hot, against 4 mV,
  and 0.16, 0.38 and 1.41 mV over temperature at 1.8 V. The largest residuals are at
  1.98 V (1.0 to 1.8 mV at 27 C), so supply sensitivity of the offset is the term to
  watch, not drift with temperature.

## Tools

- A comment after `*` on a device line is not a comment to ngspice. Inline comments use `$`.
- `delete all` in an ngspice control loop also drops the save list, so the trim procedure
  repeats its `save` with every breakpoint.
- A command bench's `$SIGNOFF_NETLIST` holds only the cells named in its `cell` key, so
  the `pm` and `trim` benches name every leaf cell they use.
