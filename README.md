# lunmd

lunmd is the current-mode multiplier-divider of a boost power-factor-correction controller on
IHP SG13G2. It forms the inductor-current reference I_OUT = i_AC · i_COMP / I_FF with three
identical npn13G2 OTAs in the ratio-of-transconductances scheme of "A Simple Current-Mode
Analog Multiplier-Divider Circuit Using OTAs" (section 2). Full scale is 16 uA, the supply is
3.0 to 3.6 V and the temperature range is -40 to 125 C.

OTA1 and an npn emitter follower form a grounded resistor that absorbs i_AC at xo, with a
transconductance set by its tail I_FF, so xb sits 2V_T·atanh(i_AC/I_FF) above vref. OTA2
(tail I_B + i_COMP) and OTA3 (tail I_B, inputs crossed) see the same input, so together they
draw i_COMP · i_AC / I_FF out of node s and I_B cancels. The output mirror sources that
current into the load.

```
 iac ──► xo ──┬──────────── follower ──► xb ─────────────┐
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

Every figure below is from the schematic with estimated wire loads, as printed by
`signoff run signoff/lunmd.toml` of 2026-12-24 on the circuits of this commit. Nothing is from
an extracted layout or from a model yet, so the transfer_error and bandwidth rows, which the
specification judges on the extracted core, are not signed off, and model_agreement has no
figure. Every such item is on the pending list with its reason.

| Row | Limit | tt | ss | ff | ss_hot |
|---|---|---|---|---|---|
| transfer_error (uA) | at most 0.32 | 0.152 | 0.151 | 0.167 | 0.218 |
| function, function_tt (uA) | 3.68 to 4.32 | 3.980 | 3.979 | 3.988 | 3.981 |
| offset (uA), \|mean\| + 3 sigma of 40 samples | at most 0.8 | 0.657 | | | |
| temperature_drift (%) | at most 3 | 0.104 | 0.035 | 0.175 | 0.035 |
| thd (%) | at most 0.5 | 0.014 | 0.040 | 0.028 | 0.011 |
| bandwidth (MHz) | at least 2 | 7.57 | 9.09 | 6.46 | 5.31 |
| phase_margin (deg), lowest over I_FF | at least 55 | 65.9 | 63.9 | 68.1 | 69.4 |
| recovery (us) | at most 10 | 0.26 | 0.28 | 0.24 | 0.32 |
| supply_current (uA) | at most 320 | 144.2 | | | |
| npn_vce (V), lowest and highest of every npn | 0.4 to 1.5 | 0.56 to 0.84 | 0.62 to 0.93 | 0.50 to 0.71 | 0.59 to 0.73 |
| transfer_error_wide (uA), stretch | at most 0.16 | 0.291 | 0.281 | 0.315 | 0.408 |
| transfer_error_mismatch (uA), stretch, mean + 3 sigma of 40 samples | at most 0.32 | 3.66 | | | |

The phase margin is read by series voltage injection at xb, which reads a few degrees high.
The untrimmed mismatch spread of the grid is the job of the offset trim that follows.

## Use

```
make setup    # numpy, pytest and patch, where missing
make test     # known-answer tests of the measurement code
make sim CORNER=ss TEMP=-40   # dc_grid, ac, loop and thd at one corner
make mc       # 40 seeded mismatch samples of the offset bench
make signoff  # signoff run on every configuration in signoff/
```

`make core`, `make model`, `make cycle` and `make datasheet` are not built yet and stop with a
message. The CI entry point is `.ci/run`, which runs `make test` and `make signoff` and prints
signoff/pending.

## Sign-off

The project needs the `signoff` command of this machine, which runs the benches at the
corners of signoff/lunmd.limits.toml and holds each figure to its limit. Its last line is the
verdict, and only SIGNOFF PASS is signed off. What is not met or not built yet is listed in
signoff/pending with its reason.

## Blocks

| Cell | File | Contents |
|---|---|---|
| ota | circuits/ota.spice | npn13G2 quad pair, sg13_hv nmos collector cascodes, wide-swing pmos cascode load |
| follower | circuits/follower.spice | npn13G2 follower xo to xb, 5 uA cascode sink, pmos-clamped collector about 0.6 V above vref, 1.26 pF cap_cmim at xo |
| input_mirror | circuits/input_mirror.spice | self-biased low-voltage nmos cascode mirrors of iff, ib and icomp into the tails |
| output_mirror | circuits/output_mirror.spice | 1:1 wide-swing pmos cascode mirror from s to out, with a 1 uA standing current that holds s off vdd at a low output |
| bias | circuits/bias.spice | vref from a 50 uA, 10 kOhm string, the follower clamp's replica vcasf, and vcasn, vcasp, vcasm, vbn and vbp from the 10 uA ibias |

circuits/lunmd.spice is the top level, with instances and estimated wire loads only. The ota
and follower cells carry 5 fF estimated wire loads on their inner nets until they are drawn.

## Ports

| Port | Kind | Range |
|---|---|---|
| vdd | supply | 3.0 to 3.6 V |
| vss | ground, substrate | 0 V |
| iac (xo inside) | current in | 0 to 0.8 I_FF |
| icomp | current in | 0 to 20 uA |
| iff | current in | 10 to 40 uA |
| ib | current in | 2.5 uA |
| ibias | current in | 10 uA |
| out | current out | 0 to 16 uA into 20 kOhm rppd |
