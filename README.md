# lunmd

lunmd is the current-mode multiplier-divider of a boost power-factor-correction controller on
IHP SG13G2. It forms the inductor-current reference I_OUT = i_AC · i_COMP / I_FF with three
identical npn13G2 OTAs in the ratio-of-transconductances scheme of "A Simple Current-Mode
Analog Multiplier-Divider Circuit Using OTAs" (section 2). Full scale is 16 uA, the supply is
3.0 to 3.6 V and the temperature range is -40 to 125 C.

i_AC enters a low-voltage pin, iac, at 0.34 to 0.75 V, and the line input pushes it into OTA1's
node xo. OTA1 and an npn emitter follower form a grounded resistor that absorbs i_AC at xo,
with a transconductance set by its tail I_FF, so xb sits 2V_T·atanh(i_AC/I_FF) above vref. OTA2
(tail I_B + i_COMP) and OTA3 (tail I_B, inputs crossed) see the same input, so together they
draw i_COMP · i_AC / I_FF out of node s and I_B cancels. The output mirror sources that current
into the load.

```
 iac ─► line_input ─┐
  ┌─────────────────┘
  xo ──────────┬──────────── follower ──► xb ─────────────┐
              │                                           │
        ┌─────┴────┐  tail1 = I_FF                        │
 vref ─►┤+ OTA1 − ├◄───────────────────────────────────────┤
        └──────────┘                                      │
        ┌──────────┐  tail2 = I_B + i_comp                │
 vref ─►┤+ OTA2 − ├◄──────────────────────────────────────┤
        └────┬─────┘                                      │
             ├── s ──► output_mirror ──► out ──► 20 kOhm rppd
        ┌────┴─────┐  tail3 = I_B                         │
   xb ─►┤+ OTA3 − ├◄── vref                                │
        └──────────┘                                      │
 input_mirror: iff, ib, icomp into the tails   bias: vref and cascode gates from ibias
```

## Results

Every figure below is from `make signoff` of 2026-12-25 (signoff run signoff/lunmd.toml and
signoff/ota.toml, reports of 01:25 UTC, both ending SIGNOFF PASS) on the circuits of this
commit, and doc/datasheet.md was generated from that run. The ota is the extracted cell
(layout/ota.tcl, DRC and LVS clean) in all three instances, with its drawn wiring capacitance.
The bias, input mirror, follower, clamp, output mirror and the trim cells are schematics with
estimated wire loads. The transfer_error and bandwidth rows, which the specification judges on
the extracted core, come from that mix. The model rows compare the Verilog-A model of
model/lunmd.va with that mix. Every trim code is at its centre (64, 64, 128) except in the
trimmed rows.

| Row | Limit | tt | ss | ff | ss_hot |
|---|---|---|---|---|---|
| transfer_error (uA) | at most 0.32 | 0.151 | 0.183 | 0.139 | 0.161 |
| function, function_tt (uA) | 3.68 to 4.32 | 3.969 | 3.970 | 3.970 | 3.965 |
| offset (uA), \|mean\| + 3 sigma of 40 samples | at most 0.8 | 0.590 | | | |
| temperature_drift (%) | at most 3 | 0.013 | 0.058 | 0.042 | 0.058 |
| thd (%) | at most 0.5 | 0.029 | 0.050 | 0.036 | 0.031 |
| bandwidth (MHz) | at least 2 | 5.71 | 6.89 | 4.94 | 3.95 |
| phase_margin (deg), lowest over I_FF | at least 55 | 67.7 | 66.8 | 68.4 | 70.1 |
| recovery (us) | at most 10 | 1.15 | 1.46 | 0.53 | 0.89 |
| supply_current (uA) | at most 320 | 204.3 | | | |
| npn_vce (V), lowest and highest of every npn | 0.4 to 1.5 | 0.54 to 0.85 | 0.60 to 0.95 | 0.47 to 0.70 | 0.56 to 0.73 |
| copy_error (%), input mirrors | at most 0.2 | 0.130 | 0.148 | 0.133 | 0.066 |
| overload_clip (uA), 1.5 I_FF at I_FF = 40 uA | 9.5 to 10.5 | 9.968 | 9.967 | 9.969 | 9.946 |
| overload_recovery (us) | at most 10 | 0.028 | 0.026 | 0.031 | 0.045 |
| model_agreement (%), Verilog-A model against the extracted core | at most 1 | 0.148 | 0.120 | 0.144 | 0.219 |
| ib_cancel (%), tail3 against tail2 copy of I_B, from the model fit | -1 to 1 | -0.21 | -0.24 | -0.30 | -0.13 |
| trim_step_offset (LSB), smallest and largest step, DAC cell alone | 0.5 to 1.5 | 0.995 to 1.000 | 0.995 to 1.000 | 0.994 to 1.000 | 0.992 to 1.000 |
| trim_step_gain (LSB), smallest and largest step, DAC cell alone | 0.5 to 1.5 | 0.978 to 1.000 | 0.976 to 1.000 | 0.992 to 1.032 | 0.972 to 1.000 |
| transfer_error_wide (uA), stretch | at most 0.16 | 0.249 | 0.295 | 0.245 | 0.282 |
| cycle_thd (%), stretch, model at 85 V rms, I_FF = 10 and 40 uA | at most 1 | 1.02, 0.88 | 1.19, 0.98 | 0.79, 0.69 | 1.06, 0.85 |

Over 40 of the kit's mismatch samples at tt, from the same run:

| Row | Limit | Figure |
|---|---|---|
| transfer_error_mismatch (uA), stretch, mean + 3 sigma, untrimmed | at most 0.32 | 3.74, unmet |
| transfer_error_trimmed (uA), stretch, mean + 3 sigma, codes found at 27 C | at most 0.32 | 0.212 |
| transfer_error_trimmed_temp (uA), stretch, the same codes, worse of -40 and 125 C | at most 0.32 | 0.273 |
| thd_trimmed (%), stretch, quasi-static, worst sample | at most 0.5 | 0.300 (sample 9) |
| trim_in_range, stretch, every code strictly inside its range | every sample | 40 of 40 |

The untrimmed quasi-static THD of the same input is 1.85 % on average and 14.5 % at the worst
sample. The found codes run from 33 to 96 (t21), 28 to 99 (t32) and 108 to 161 (gain). The
datasheet gives the iac pin voltage over temperature at each corner (1.90 to 2.18 V at tt over
-40 to 125 C, -1.71 mV/K) and the power-up output peak (5.35 to 5.47 uA against a settled
4.93 to 4.94 uA at I_FF = i_COMP = 10 uA and i_AC = 5 uA).

The rows npn_vce, copy_error, overload_clip, overload_recovery, ib_cancel, trim_step_offset,
trim_step_gain and the trimmed rows are the project's own, beside the specification's. The
phase margin combines voltage and current injection at xb. The stretch rows gate nothing, and
signoff/pending gives each missed one with its reason: transfer_error_mismatch is met only
with the trim, and transfer_error_wide and cycle_thd wait for the line input.

signoff/ota.toml signs off the drawn ota alone (DRC, LVS, extraction, 1017 um2) with one row,
its output current against 20 uA tanh(vd/2V_T) at vd from -40 to 40 mV. The error is 2.8, 2.0,
4.2 and 4.6 % at tt, ss, ff and ss_hot against a limit of 7 %, a gain shortfall that cancels in
the ratio. That run ends in SIGNOFF PASS, and its planted layout fault (the collector crossover
drawn straight) is caught by LVS. layout/rules.py measures LU.b and the wide-metal spacing
rules on the GDS and finds no violation. The crossing corners are recorded in doc/crossings.md.

## Use

```
make setup      # numpy, pytest, klayout, patch, tcl and magic, where missing
make test       # known-answer tests of the measurement code and the layout rule script
make sim CORNER=ss TEMP=-40   # dc_grid, ac, loop and thd at one corner
make mc         # 40 seeded mismatch samples of the offset bench
make core       # draw the ota, check LU.b and wide-metal spacing, sign off signoff/ota.toml
make signoff    # signoff run on every configuration in signoff/
make crossings  # the crossing corners of doc/crossings.md, outside CI
make model      # fit model/lunmd.va at each corner from block runs and compare it on the grid
make cycle LINE=85 FF=10u   # the model over a rectified 50 Hz line, THD of the unfolded output
make datasheet  # doc/datasheet.md and doc/plots from the last sign-off runs
make trim       # trim search on 40 mismatch samples at tt, then their mean, sigma and range
make budget     # grid and gain error by device group over 40 samples, outside CI
```

`make layout` draws build/layout/ota.gds alone, and `make extracted` writes the extracted
netlist that the lunmd runs simulate (see Blocks). The model and cycle rows, ib_cancel and
the model's figures come from the sign-off run of 2026-12-24 14:43 UTC, the others from the run
named above. The CI entry point is `.ci/run`,
which runs `make test`, `make core` and `make signoff` and prints signoff/pending.

## Sign-off

The project needs the `signoff` command of this machine, which runs the benches at the
corners of signoff/lunmd.limits.toml and holds each figure to its limit. signoff/lunmd.toml
judges the whole circuit and signoff/ota.toml the drawn ota. The last line of each run is the
verdict, and only SIGNOFF PASS is signed off. What is not met or not built yet is listed in
signoff/pending with its reason.

## Blocks

| Cell | File | Contents |
|---|---|---|
| ota | circuits/ota.spice, layout/ota.tcl | npn13G2 quad pair, sg13_hv nmos collector cascodes, wide-swing pmos cascode load; drawn |
| follower | circuits/follower.spice | npn13G2 follower xo to xb, 5 uA cascode sink, pmos-clamped collector about 0.6 V above vref, 2.1 pF cap_cmim at xo |
| clamp | circuits/clamp.spice | npn pair with a 25 uA tail that takes the i_ac in excess of I_FF out of xo once xb passes vclamp |
| input_mirror | circuits/input_mirror.spice | low-voltage nmos cascode mirrors of iff, ib and icomp into the tails, cascodes on vcasm; the iff and icomp copies at nine times the area of a 40 by 1 um pair for matching |
| output_mirror | circuits/output_mirror.spice | 1:1 wide-swing pmos cascode mirror from s to out, 80 by 2 um, with a 1 uA standing current that holds s off vdd at a low output |
| trim_bias | circuits/trim_bias.spice | the ptat unit gate from iptat, the lift of ref1 and ref2, and the sink that takes the trim current back off vref |
| offset_dac | circuits/offset_dac.spice | 7-bit current DAC of ptat units steered between two rppd trim resistors; t21 and t32 |
| gain_dac | circuits/gain_dac.spice | 8-bit DAC that steers copies of i_comp / 16 out of tail2 |
| line_input | circuits/line_input.spice | the iac pin: a 300 by 1.35 um nmos diode and its cascoded copy, both cascodes one V_GS of a wide nmos above the pin, a 120 by 1 um pmos cascode mirror into xo, and a 2 uA standing current that a matched source and a 1:1 nmos mirror take back off at xo |
| bias | circuits/bias.spice | vref from a 50 uA, 10 kOhm string, the follower clamp's replica vcasf with its tap vclamp, and vcasn, vcasp, vcasm, vbn and vbp from the 10 uA ibias |

circuits/lunmd.spice is the top level, with instances and estimated wire loads only. The
follower and clamp cells carry 5 fF estimated wire loads on their inner nets.

The ota is drawn by layout/ota.tcl in Magic: the quad A B / B A from the kit's npn13G2 cell
with the common emitter on Metal2, the nmos cascodes beside it, and the pmos load in one well
with its cascodes A B B A and its mirror pair interdigitated. The lunmd runs simulate the
netlist that `signoff extract` writes, with selft=0 put back on its four npn13G2 by
scripts/selft.tcl, because the extraction keeps only device sizes and the schematic turns
self-heating off. signoff checks that this netlist matches the schematic.

## Ports

| Port | Kind | Range |
|---|---|---|
| vdd | supply | 3.0 to 3.6 V |
| vss | ground, substrate | 0 V |
| iac | current in, pin at 0.34 to 0.75 V | 0 to 0.8 I_FF, 1.5 I_FF in an overload |
| icomp | current in | 0 to 20 uA |
| iff | current in | 10 to 40 uA |
| ib | current in | 2.5 uA |
| ibias | current in | 10 uA |
| iptat | current in | 1 uA at 27 C, proportional to absolute temperature |
| out | current out | 0 to 16 uA into 20 kOhm rppd |
| t21_0 to t21_6, t32_0 to t32_6 | static level | vdd or vss, offset trim codes, centre 64 |
| gain_0 to gain_7 | static level | vdd or vss, gain trim code, centre 128 |
