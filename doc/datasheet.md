# livbessel datasheet

livbessel is a SKY130 hard macro that band-limits an ECG signal ahead of the ADC of a
burst-powered patch. It is a single-ended switched-capacitor low-pass filter of 7th order
with a Bessel denominator and three pairs of transmission zeros, 3 dB down at 160 Hz with
a 40 kHz clock, so the group delay stays flat through the passband and the stopband is at
least 55 dB down from 640 Hz. A 5-bit trim, set through pins, cancels the output offset.
The macro powers down from one pin. Its bias wakes within 100 us of en, and the output
settles from reset about 4.75 ms after en (design notes, Trim procedure).

```
          +--------+   +-------+   +--------+   +-------+
  in --+--| LQ2    |---| HQ    |---| LQ1    |---| BL    |---+-- out
       |  | Q 0.53 |   | Q 1.13|   | Q 0.66 |   | 1st   |   |
       |  +--------+   +-------+   +--------+   +---+---+   |
       |        ph1/ph2, early phases, reset         |  fa, fb (folding nodes)
  clk --> clkgen receiver --> livbessel_seq --> clkgen phases    trimdac <-- trim[4:0]
  en ---> livbessel_seq (synchroniser, reset hold, clock gate)      |
  en ---> bias (beta multiplier) --> nt pb pc nc to every OTA, dref -+
```

The three biquads and the bilinear section are parasitic-insensitive integrators of unit
cap_mim_m3_1 capacitors (5 um by 5 um), each with its own folded-cascode OTA. The high-Q
biquad is drawn and extracted; every other block is a schematic with estimated wire and
bottom-plate loads.

## Pins

| pin | direction | function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V, one domain |
| vcm | input | mid-rail reference (vdd/2); carries switched-capacitor charge only |
| in | input | filter input, vcm +- 0.4 V |
| out | output | filter output, vcm +- 0.4 V, valid at the end of ph2, up to 2 pF |
| clk | input | 40 kHz clock, 50% duty, CMOS levels |
| en | input | high: enabled. Low: power-down, integrators held in reset. Hold en low until vdd is within range. |
| trim[4:0] | input | offset code, offset binary. 16 lies half a step above no correction, and the output rises with the code. |

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| supply | 1.62 | 1.8 | 1.98 | V |
| temperature | -20 | 27 | 85 | C |
| clock | | 40 | | kHz |
| input and output swing about vcm | -0.4 | | 0.4 | V |
| output load | | | 2 | pF |

The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -20 C, resistors and capacitors
high) and ff_hot (ff, 1.98 V, 85 C, resistors and capacitors low).

## Characteristics

Every figure comes from one run unless the row says otherwise: the clean-clone `.ci/run` of
commit 49b6995 on 2026-12-25 (`signoff run signoff/livbessel.toml` and `signoff run
signoff/sec_hq.toml`, both SIGNOFF PASS). The figure is the worst over the corners named, with the corner that gave it. The
source is the behavioural model, the transistor circuit with the high-Q core extracted
("extracted core"), or the transistor circuit of schematics alone ("schematic"). Model
figures take the extracted core's capacitances and the OTA parameters simulated at the same
corner. The sign-off tool's own table marks every transistor row "schematic", because every
block but the core is a schematic.

| row | limit | figure | where | source |
|---|---|---|---|---|
| gain at 160 Hz (gain_160hz) | -3.6 to -2.4 dB | -2.960 dB | ff_hot (tt -2.957, ss_cold -2.955) | model |
| least attenuation, 640 Hz to 20 kHz (stopband_attenuation) | at least 55 dB | 61.09 dB | ff_hot | model, worse of the worst of 1,000 mismatch draws and mean minus 3 sigma |
| group-delay deviation to 160 Hz (group_delay_flatness) | at most 2% | 0.52% | ff_hot | model, as above |
| output noise to 160 Hz (output_noise, stretch) | at most 400 uVrms | 95 uVrms | ff_hot | model, an estimate from .noise plus kT/C |
| model against transistors, 100 mV step, 0 to 8 ms (model_agreement) | at most 3% | 0.138% | tt | model and extracted core |
| step gain (step_gain) | -0.2 to 0.2 dB | 0.0036 dB | ss_cold | extracted core |
| gain at 160 Hz, full-scale sine (transistor_gain_160hz) | -3.6 to -2.4 dB | -2.959 dB | tt only | extracted core |
| offset after one trim at 27 C, over supply and temperature (trimmed_offset) | at most 4 mV | 1.275 mV | ff_hot, sample 3 | extracted core, nine draws |
| offset after one trim, over temperature at 1.8 V (trimmed_offset_over_temperature, stretch) | at most 2 mV | 1.195 mV | ff_hot, sample 3 | extracted core, nine draws |
| trim reach (trim_reach) | at least 18 mV | 18.09 mV | ss_cold, sample 3 | schematic, nine draws |
| largest trim step (trim_step) | at most 1.2 mV | 1.190 mV | ff_hot, sample 1 | schematic, nine draws |
| power, enabled (power_enabled) | at most 45 uW | 36.03 uW | tt only | extracted core |
| power-down current (power_down_current) | at most 200 nA | 10.3 nA | ff_hot | extracted core |
| wake-up, en to every OTA tail within 5% (wake_up) | at most 100 us | 57.0 us | ss_cold | extracted core |
| bias start-up (bias_startup) | at most 100 us | 57.5 us | ss_cold | schematic |
| phase margin, bilinear OTA at codes 0, 16, 31 (pm_bilinear) | at least 60 deg | 64.8 deg | ff_hot | schematic |
| phase margin, HQ OTA 1 and 2 (pm_highq_1, pm_highq_2) | at least 60 deg | 68.6, 84.8 deg | ff_hot | extracted core |
| phase margin, LQ1 OTA 1 and 2 (pm_lowq1_1, pm_lowq1_2) | at least 60 deg | 64.2, 63.1 deg | ff_hot | schematic |
| phase margin, LQ2 OTA 1 and 2 (pm_lowq2_1, pm_lowq2_2) | at least 60 deg | 64.1, 84.8 deg | ff_hot | schematic |
| phase margin of the drawn core alone (pm_core) | at least 60 deg | 68.6 deg | ff_hot | extracted core fed from bench sources |
| sequencer against its reference model (sequencer_bench) | 0 failures | 0 | RTL and gate netlist | Icarus |
| unknown outputs after reset (sequencer_reset) | 0 | 0 | RTL and gate netlist | Icarus |
| routed sequencer, violations (sequencer_route) | 0 | 0 | | OpenROAD flow |
| worst slack, slow and fast corner with 5% derate (sequencer_slack_slow, _fast) | at least 0 ns | 0.568, 0.103 ns (hold) | ss_100C_1v60, ff_n40C_1v95 Liberty | OpenROAD flow |

The trim step is set by device counts and follows absolute temperature: about -10% at
-20 C and +14% at 85 C. A correction made at 27 C therefore drifts with temperature in
proportion to its size; with the input held 15 mV above vcm (a correction of 12.5 steps,
no mismatch) the trimmed output on the landed netlist reached 3.02 mV at tt, at 85 C and
1.98 V, against 4 (design notes, Trim procedure). That case was run on the landed netlist at
tt alone; on an earlier netlist of this cut it gave 2.16 to 2.60 mV at the three corners
(design notes, Trim step by count). The trim DAC's current settles
about 290 to 350 us after en rises, after the integrators' release. A trim read is taken once
the output has settled from reset and at least 0.5 ms after each code change, as the trim
procedure does.

The model draws every MIM unit with the kit's coefficient of 0.0047 per square root of
square micrometre (0.091% a unit at tt), 1,000 draws with a fixed seed at each corner, so a
one-sided 3 sigma tail has about 1.4 draws in it. The noise figure is an estimate, because
ngspice has no periodic noise analysis. The input noise of one OTA from `.noise`, with its
own bias and the output OTA's load, stands for all seven, which are alike. Its white floor
is folded into the band by the sampling at each OTA's own bandwidth. kT/C of the switched
capacitors, sampled twice a period, is added, and both reach the output through the
model's transfer.

The model's own trim step and OTA figures are in the design notes (Model of errors and
noise) for the earlier cut; they were not gathered again for this run.

## Area

| part | um2 | how it was found |
|---|---|---|
| high-Q biquad, drawn | 58,888 | `signoff run signoff/sec_hq.toml` (sec_hq.area_um2) |
| LQ2, LQ1 and BL sections (718 units, five OTAs) | about 133,000 | estimate: the drawn core's area per unit, 318 units with two OTAs |
| trim DAC | about 17,000 | gate area of its devices alone: 47 stacks of thirteen W 1.1 L 20 segments and 84 sinks of four W 0.5 L 20 segments |
| output OTA's tail and reference strings | about 4,400 | gate area of 50 strings of ten W 4 L 2 units and an lvt top device |
| bias and clock generator | about 3,000 | estimate from the architecture |
| sequencer | 2,500 | die of the stock flow, set by its power grid |
| total before top-level routing | about 219,000 | estimate |

The drawn core first placed a unit every 10.5 um by 6.6 um, against the 6.2 um square that
the plan assumed. Its arrays are now packed at 1.93 to 1.99 times the unit's own area, and
the core is as wide as its two amplifiers side by side, so the estimate is still about
three times the plan's 0.068 mm2 and nearly twice the 0.12 mm2 now budgeted for the macro.

## Plots

The plots are drawn by `doc/plots.py` (`make plots LABEL="..."`) from the run folders of a
clean-clone run, and each names its run in its footer. They show the run of 49b6995.

| plot | contents |
|---|---|
| ![magnitude](response.png) | model magnitude at the three corners, with the gain limits at 160 Hz and the stopband mask |
| ![group delay](group_delay.png) | model group delay at the three corners, with the 2% band to 160 Hz |
| ![step](step.png) | 100 mV step of the transistor circuit (markers) and the model (lines), and their difference |
| ![trim](trim.png) | settled output against trim code, nine draws (trimdac bench, bilinear section) |
| ![core](sec_hq.png) | the drawn high-Q core, drawn by `layout/plot.py` (`make layout-png`) from the layout that `layout/sec_hq.tcl` writes, the same script on this commit as in the run |
