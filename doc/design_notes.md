# Design notes

Each entry is a failure met while designing lunmd, with its cause and the fix. Figures come from
`signoff sim signoff/lunmd.toml BENCH --corner C` on the schematic unless stated.

## Junction areas entered in square micrometres as metres

The first cut gave every MOS `as=4u ad=4u`, which the PSP model reads as 4 square millimetres.
At ss_hot the drain junctions leaked about 0.4 uA each, so the I_B mirror delivered 2.25 uA
instead of 2.5 uA and the grid error reached 1.2 uA at i_comp = 0. The areas are now in square
metres (`as=4p` for a 10 um device, W times 0.4 um).

## Cascode gate biases out of range

The first vcasp diode (W/L 1) put the diode-side pmos cascodes of the ota loads in triode, and
the first vcasm diode left the nmos input cascodes at the edge of triode at ss_hot. The vcasp
diode then became W/L 4 and the vcasm diode W/L 2. Both moved again later (below), to W/L 2.5
and W/L 1.

## Self-heating gave NaN at ff

Self-heating of npn13G2 gave "The temperature limiting function received NaN" at ff. Every npn
has `selft=0`. At 20 uA and 0.9 V a device heats by about 0.06 K (R_th 3.3 kK/W), which shifts
V_BE by about 0.1 mV.

## Operating point lost at the slow and fast corners

The first cut lost its operating point in some grid sweeps and the drift sweep at ff, in the
loop bench at tt and ff, and in 13 of 40 offset mismatch samples. Many other points converged
only through ngspice's transient fallback. Two causes were found, each by changing one part on
a copy of the failing deck.

1. The vref string was 50 kOhm at 10 uA. vref carries six npn base currents and sets vcasn,
   the gate of all six collector cascodes, and newton swung both by tens of volts until the
   cascodes cut off. The string now runs 50 uA through 10 kOhm at the same voltages (the
   devices five times wider, the resistors five times wider), for about 45 uA of supply.
2. At a low output the output pair draws almost nothing from s, so s floated up towards vdd
   (2.81 V at 3.0 V, ss, i_ac = 0), the ota2 and ota3 output cascodes lost their headroom and
   newton found no operating point at the first point of three grid sweeps at ss. The output
   mirror now carries a 1 uA standing current, drawn from s and taken back off ahead of the
   output cascode by a matched cascoded sink, which holds s near 2.26 V there.

With both, every bench converges at every corner without the transient fallback, and the
offset bench converges in 40 of 40 samples from two plain operating points.

The first diagnosis blamed the diode-connected npn13G2 of the bias block, because ngspice named
an npn after "trouble with" each time. That name is only the first npn that ngspice checks, not
the device at fault. The vref and vcasf diodes had been made nmos on that evidence and stay so.
Solver settings tried before the causes were known (transient operating point with ramped
sources, `rshunt`, tolerances and gmin, nodesets on the bench inputs) each moved the failures
without removing them, and none is used.

## Loop bench read the wrong sign

The first loop bench injected a series voltage between xb and ota1's inverting input alone. At
tt it read v(xb)/v(xbi) of about +100 at 10 kHz, the sign of positive feedback, while the
operating point was the normal state and the THD transient was stable. The cause is a second
path that this injection leaves closed: xb drives the ota2 and ota3 pairs, their vref-side base
currents move vref through its string, and vref reaches ota1's non-inverting input. With the
50 kOhm string of the first cut that inner path had a gain of about 0.004 of the main loop, but
with the main loop open it exceeded one at low frequency and turned the measured ratio
negative. The injection now opens the loop ahead of all three pairs, and the ac sweep starts at
10 Hz, below the xo pole near 9 kHz.

## Recovery transient stopped at power-up

With I_FF, i_comp and the bias stepped on in 0.2 us while i_ac was already present, the
transient stopped with timestep too small at 5.1 us at tt. The bench currents now ramp in over
2 us, which a bench source of 0.5 pF and 50 MOhm does not outrun, and the first settling window
starts when the ramp ends.

The transient also began from the dc operating point, because ngspice takes the dc value of a
pwl source for the initial operating point, so the run started in the normal state with vdd
then stepped to zero. It now runs with `uic` and starts with every node at zero.

## Recovery transient stopped after the overload

With the follower's new collector clamp (below), the recovery transient at tt stopped with
timestep too small at 160.34 us, as xb fell out of the overload and ota1's vref side turned on
again. The ota's inner nets (collectors, cascode sources, load diode) had no capacitance but the
devices' own. With the 5 fF estimated wire load of a short net on each of them, which a drawn
cell will also have, the run completes at every corner and settles in 0.26 us at tt. The phase
margin fell by about 0.6 degrees. Trapezoidal integration or `chgtol=1e-16` also let the run
complete, which shows how close to the edge the step is, and neither is used.

## Follower V_CE below 0.4 V when cold

The follower's collector was held by an nmos source follower whose gate vcasf had to sit at
xb + 0.5 V + V_GS. With the body effect that V_GS is about 1.1 V at ss, so vcasf needed about
2.9 V and its pmos source fell into triode at 3.0 V. V_CE was 0.27 V at ss and 0.31 V at
ss_hot. Lengthening the vcasf resistor moved it by only 0.02 V.

The collector was then fed 10 uA by a pmos source and clamped by a pmos source follower (bulk on
its source) whose gate vcasf came from a replica branch in the bias block: 10 uA into a node
that dropped 0.55 V on an rppd resistor into vref, with 5 uA through a matched pmos down to
vcasf. The collector sat 0.57 to 0.67 V above vref, and the follower's V_CE was 0.50 to 0.67 V
over the corners. Every npn's V_CE lay between 0.49 and 0.93 V, printed by dc_point for the
npn_vce row. The clamp's gate has since moved to xb (see Follower and clamp V_CE at power-up).

The clamp does not hold xb far below the pairs' saturation edge in an overload, because the
npn13G2 base-collector junction needs about 0.85 V to carry the excess base current. At tt in
the 1.5 I_FF overload xb reaches vref + 0.68 V, so the clamp cell below takes the excess
instead.

## Input mirrors in triode

Each input mirror set its cascode gate from a resistor in series with its input, which dropped
only 35 mV at 10 uA, so the bottom devices ran at a V_DS of 45 to 63 mV, well inside triode.
The mirror bench, which reads each tail against the current that enters the mirror, gave a
largest copy error of 0.35 % at tt and 0.78 % at ss_hot. A resistor cannot serve the 4:1 range
of I_FF in any case, because its drop scales with the current.

The cascode gates now share vcasm and the bottom gates sit on the inputs. vcasm has to clear a
cascode V_GS at 40 uA by V_DS,sat + 50 mV, while the input-side cascode still needs its own
V_DS,sat at 10 uA. With the old W/L 2 diode the bottoms were 25 mV into triode at 40 uA. W/L 3
left them 16 to 19 mV above saturation. W/L 1 gives 77 to 100 mV over the corners, with the
I_FF input cascode 19 mV into triode at 10 uA and ff, which costs nothing measurable. The
copy error is 0.04 to 0.07 %. Together with the vcasp change below, the grid error fell by 21
to 71 nA at tt, ff and ss_hot and rose by 13 nA at ss.

## Ota load pairs near the saturation edge

At 20 uA a side the top pmos pair of each ota sat 15 to 33 mV above V_DS,sat (PSP's vdss). The
top pair's V_SD is the vcasp diode's V_SG less the cascode's V_SG, so the diode has to be
weaker. At W/L 2.5 the pairs keep 97 to 116 mV over the corners. The diode-side cascodes go
into triode at a low side current at ff, as in any wide-swing cascode. The diode side only
sets the gate there, and the ff grid error fell after the change.

## Output collapsed in an overload above I_FF

With i_ac at 1.5 I_FF, I_FF = 40 uA and i_comp = 10 uA, the 20 uA excess entered the
follower's base, the follower saturated against its collector clamp, and xb rose 0.76 to
0.82 V above vref. The xb-side npn of ota2 and ota3 then saturated. The overload bench read
the output at 9.95 uA at tt but 7.85 uA at ss_hot, where it should clip at i_comp.

The clamp cell compares xb with vclamp in an npn pair with a 25 uA tail, and its xb side draws
from xo through a cascode. Any exponential clamp needs about 8 V_T between the largest normal
xb (75 mV above vref at x = 0.8 and 125 C) and the level where it carries the excess, or its
leakage enters the i_ac sum. With vclamp 0.33 V above vref the ff grid error grew by 21 nA, at
x = 0.8 and I_FF = 10 uA. At 0.39 to 0.46 V it grows by 3 nA. The reference side first had
its collector cascoded on vcasn like the ota, but its emitter sits about 0.4 V above the ota
tails, and its V_CE fell to 0.24 V at ss_hot. Its collector was then fed 30 uA by a pmos and
clamped by a pmos on vcasf, like the follower's (on ek since, see Follower and clamp V_CE at
power-up), and every npn lay between 0.49 and 0.95 V again. The output now holds 9.96 to 9.99 uA during the overload and settles within 0.04 us
after it, for about 30 uA of supply.

## Phase margin read high

Series voltage injection at xb read the phase margin 2 to 6 degrees above the double-injection
figure, because the follower's output impedance is not small against the six bases that xb
drives at the crossover frequency. The loop bench now injects voltage and current at the same
cut and combines them. The lowest combined margin was 57.8 degrees at ss and I_FF = 40 uA,
too close to the 55 degree limit for a layout that adds capacitance to ota1's inner nets, so
the xo capacitor grew from 29 to 33 um square (about 1.3 to 1.7 pF). That gave 60.8 degrees
there, and the lowest bandwidth fell from 5.24 to 4.16 MHz at ss_hot.

## Extracted ota lost selft=0

The netlist that `signoff extract` writes for the drawn ota keeps the device sizes but not the
schematic's selft=0, so its npn13G2 ran with the kit's default self-heating. In the first full
run with the extracted ota, the recovery transient stopped with timestep too small at 5.35 us
at ss, in the power-up ramp while ota1's devices come up from zero current. The extraction is
now copied with selft=0 on each npn13G2 (by scripts/extracted.py, see Extracted cells
simulated finger by finger), and signoff/lunmd.toml points the ota's `extracted` key at the
copy, which signoff matches against the schematic. The recovery run then
completes at every corner. signoff/ota.toml keeps the plain extraction, and its row converges
with self-heating on.

## Overload transient stopped at its edge

With the extracted ota the overload transient at tt stopped with timestep too small at
20.15 us, on the edge where i_ac steps to 1.5 I_FF, with xdut.xota1.x14 (an xb-side npn of
ota1) named. A step limit of 20 ns in place of 50 ns lets it complete at every corner with the
same clip and settling figures. The lowest phase margin with the extracted ota is 62.5 degrees
(ss, I_FF = 40 uA), against 60.8 degrees from the schematic with its 5 fF estimates.

## Model offsets referred to the wrong output level

The first model run at tt agreed with the extracted core to 0.24 % of full scale, with a
difference of -20 to -38 nA that grew with i_comp and not with I_FF, and the model output was
zero at i_ac = i_comp = 0 where the transistors give 4.6 nA. The ota fit takes each class of
output current as I_T (offset + conductance x V_out) with V_out in volts from ground, while
lunmd.va still subtracted a 2.0 V centre from V_out. The offset term of ota2 and ota3 then drew
about 2 nA per uA of tail from s. With the centre taken out of the Verilog-A, the agreement
is 0.05 to 0.09 % of full scale at the four corners (make model, 2026-12-24).

## Output mirror diode fit stalled

The least-squares fit of the output mirror diode, V_SG = a + b sqrt(I + I_st), stopped at its
starting slope and returned a 23 uA standing current where the cell has about 1 uA, because a
and I_st trade against each other along a shallow valley. The standing current is now searched
on a 400-step grid from 10 nA to 30 uA with a and b linear at each step. The fitted diode then
matches the block run within 3.2 mV at tt.

## Line-cycle distortion from the xo level

The rectified line reaches xo through a resistor sized for 0.75 I_FF at the line peak, but xo
sits about 2.05 V above ground, so V_xo / R of the current is lost and the output is zero
near each zero crossing, where it cannot go negative. The bench's 50 MOhm at iac takes another
41 nA. At 85 V rms the lost part is 1.7 % of the peak from the resistor and 0.55 % (I_FF =
10 uA) or 0.14 % (40 uA) from the 50 MOhm, and the unfolded output carries a square wave of that
height, which gives about 0.6 times its size in THD. The cycle bench reads 1.34 % at I_FF =
10 uA and 0.95 % at 40 uA at tt (make cycle, 2026-12-24) against the stretch goal of 1 %. The
dead zone scales with V_xo over the line peak, so it falls at high line. Closing the goal at
low line needs the application to return V_xo / R into xo, or an xo level nearer ground, which
the follower and the pair headroom do not allow. The line input cell now takes i_ac at
a pin of 0.34 to 0.76 V (see the line input notes below), which closes this case.

## Gain DAC operating point lost when cold

The first gain DAC had one PMOS switch a bit, in series with its copy. With a bit off, the
node between the copy and its switch floated between two off devices, and at -40 C with
i_comp at zero and gain code 118 the operating point was not found (trim bench, sample 1,
2026-12-24). Each bit now steers its copy: a PMOS to tail2 on with the bit at vss and an
NMOS to vss on with the bit at vdd, so every unit keeps conducting and no node is left
without a dc path. The copy currents and the centre code are unchanged.

## Trim step bench in gmin stepping

The first trim_step deck stepped the offset DAC over its 128 codes and then the gain DAC over
its 256, one operating point a code, and took 42 s at tt. Every operating point began with a
failed Newton attempt and ended in dynamic gmin stepping. Copies of the deck with one cell at a
time showed that the offset DAC and the trim bias converge directly, while the bias cell and the
input mirror's cascoded i_comp diode, which the gain DAC needs, do not. The two DACs share only
the supply, so the deck now steps both in one loop of 256 codes, and `.option noopiter` skips
the Newton attempt that always fails. The run takes 21 s at tt, and the DAC currents agree
within 5 fA with a run of the same loop that keeps the Newton attempt.

The same deck also lost its trim resistance on the first run, because a vector made by `let`
after an operating point belongs to that point's plot and cannot be read from the constant plot
where the results are collected. The resistance is now computed in the constant plot from the
second operating point's branch current.

## t32 range half of the planned one

In the first trim search over 40 samples at tt (2026-12-24, before the mirrors were
re-sized), the t32 code was at 0 or 127 in three samples, and its spread was 30 codes σ.
t32 moves ref3 alone against ref2, and ref2 is lifted at the centre code by the 64 t21 units
in its 2 kOhm, 8 mV; a code of t32 moves ref3 by one unit, 0.125 mV, so its range was
±8 mV and not the ±16 mV planned, about ±2σ of the measured 3.7 mV. trim_bias now lifts ref1
and ref2 by 64 more units each, and the t32 resistors are twice as long, so ref3's centre
current still matches ref2's lift: t32 has 0.25 mV steps and ±16 mV, t21 keeps its 0.25 mV
step. The trim bias sink grows from 16 to 24 uA to take the lifts back off vref.

## Power-up operating point lost at ss

With the I_FF copy at 120 by 3 um or the output mirror at 80 by 2 um, each alone, the supply
bench at ss stopped before its first step: the dc operating point at vdd = 0, with every bench
current already present, was not found (signoff sim supply --corner ss, 2026-12-24). That point
is not a state the part passes through, since at power-up every node starts from zero. The bench
now runs with `uic`, as the recovery bench does, and completes at the four corners; its supply
current at ss is 195.9 uA, 6 uA more than before, the trim bias lifts included.

## DC grid sweep stalled at ss and -40 C

The full sign-off of 2026-12-24 (make signoff, 21:48 UTC) ended SIGNOFF FAIL for lunmd: at
corner ss (3.0 V, -40 C) the dc_grid sweep at I_FF = 40 uA and i_comp = 0 stopped at
i_ac = 4.8 uA with 'Timestep too small' on a pair device of ota1, so transfer_error and the
model bench's grid had no value at ss. The same sweep alone stopped at the same point, and
ran to its end with a step of half the size or with up to 200 newton steps a point
(.option itl2=200) rather than ngspice's 50; the two gave the same output to within 0.2 pA.
`signoff sim dc_grid --corner ss` then ran its 40 mismatch samples at ss as well, a run the
sign-off does not make, and samples 2 and 4 stopped at the first point of the same sweep,
after gmin stepping, source stepping and the transient operating point had all failed. With
i_comp = 0 the icomp diode, its cascodes and the gain DAC's units carry no current, and cold
at ss their nodes are held by little more than gmin. rshunt = 1e12, 1 TOhm from every node
to ground, solved both samples' full grids, and on the nominal ss grid it moved the output by
at most 71 pA against itl2 = 200 alone (ngspice runs of the signoff sim decks, 2026-12-25).
dc_grid.sp now sets both, which the model bench takes with the deck; the trim bench already
ran with rshunt = 1e12.

## Cycle bench drove iac below zero and through the fixture's 50 MOhm

The cycle bench took the fixture, so the bench's 50 MOhm sat beside the sense resistor at iac,
and the sense resistor ran from the rectified line straight into iac, so while the line was
below the iac pin the current flowed back out of it. In the application the sense resistor is
iac's whole source and the bridge conducts forward only. The bench now takes the block without
the iac source (benches/bench_dut.spice) and drives iac through the sense resistor and an ideal
forward-only bridge, so i_AC is never negative. At 85 V rms the model's THD is 0.79 to 1.19 %
at I_FF = 10 uA and 0.69 to 0.98 % at 40 uA over the four corners (signoff sim cycle at each
corner, 2026-12-24, with the re-sized mirrors), against 1.34 and 0.95 % at tt before; the
dead zone below the xo level remains, and the line input cell is to close it.

## Mismatch budget and trimmed residual, before and after the re-sizing

The untrimmed grid error over 40 samples at tt, 3.93 uA mean + 3σ after the re-sizing (the
transfer_error_mismatch row, signoff sim dc_grid at tt, 2026-12-24), comes almost all from the
npn pairs, whose area mismatch of 10 % σ an instance does not shrink with their size. The
budget below gives the error σ a group causes alone, with mm_ok = 0 on every other group, over
40 samples a group (make budget, scripts/budget.py; before at the commit that added it, after
at the commit that re-sized the mirrors, both 2026-12-24). Points are (I_FF, i_AC, i_COMP) in
uA: A (10, 0, 20), B (10, 8, 20), C (20, 8, 10), D (20, 16, 20), E (40, 32, 20), F (10, 4, 20).

Error σ in nA at 27 C, before → after:

| Group | A | B | C | D | E | F |
|---|---|---|---|---|---|---|
| npn of OTA1 | 690 → 687 | 342 → 342 | 400 → 400 | 339 → 339 | 337 → 338 | 797 → 797 |
| npn of OTA2 and OTA3 | 376 → 373 | 419 → 418 | 517 → 517 | 413 → 413 | 407 → 407 | 933 → 933 |
| MOS of the otas | 89 → 86 | 101 → 101 | 114 → 115 | 98 → 98 | 96 → 96 | 177 → 177 |
| input mirror | 0 → 0 | 468 → 186 | 99 → 49 | 382 → 165 | 302 → 148 | 230 → 92 |
| output mirror | 1 → 0 | 210 → 105 | 95 → 52 | 211 → 105 | 212 → 105 | 138 → 71 |
| trim DACs and trim bias | 0 → 0 | 53 → 52 | 18 → 18 | 53 → 52 | 53 → 52 | 28 → 30 |
| every device | 866 → 857 | 712 → 601 | 655 → 647 | 671 → 592 | 638 → 584 | 1253 → 1232 |

The follower, clamp and bias give under 2 nA. At -40 and 125 C the npn terms are the same to
within 1 %, and the MOS terms scale with gm/I (input mirror at B, after: 211 nA at -40 C,
151 nA at 125 C).

A gain code found at I_FF = 20 uA and 27 C removes a fixed gain error, and leaves what moves
with I_FF and temperature. Gain error σ at full scale in %, and what the code leaves, before →
after:

| Term | 10 uA, 27 C | 40 uA, 27 C | 10 uA, -40 C | 40 uA, 125 C |
|---|---|---|---|---|
| I_FF copy, untrimmed | 2.83 → 0.90 | 1.76 → 0.57 | 3.25 → 1.03 | 1.46 → 0.48 |
| I_FF copy, left by the code | 0.56 → 0.18 | 0.53 → 0.16 | 0.97 → 0.31 | 0.83 → 0.26 |
| i_COMP copy, left by the code | 0 → 0 | 0 → 0 | 0.08 → 0.08 | 0.12 → 0.12 |
| output mirror, untrimmed | 1.32 → 0.65 | 1.32 → 0.66 | 1.50 → 0.75 | 1.11 → 0.55 |
| output mirror, left by the code | 0.00 → 0.00 | 0.00 → 0.00 | 0.20 → 0.10 | 0.23 → 0.12 |
| every device, left by the code | 0.46 → 0.15 | 0.44 → 0.14 | 0.82 → 0.29 | 0.73 → 0.28 |

The I_FF copy at nine times its gate area leaves a third of its residual, as planned, and the
output mirror at four times leaves half. The i_COMP copy was at nine times already. The budget
splits only the untrimmed error and the gain residual by group; the trimmed offset residual was
not run group by group. The whole trimmed residual comes from the trim bench over 40 samples at
tt (signoff sim trim --samples 40, 2026-12-24), mean + 3σ:

| Figure | before | after |
|---|---|---|
| grid error, centre codes, 27 C | 3.71 uA | 3.73 uA |
| grid error, found codes, 27 C | 0.355 uA | 0.212 uA |
| grid error, found codes, worse of -40 and 125 C | 0.455 uA | 0.273 uA |
| THD of the thd row's input, found codes, worst sample | 0.36 % | 0.30 % |
| samples with every code inside its range | 37 of 40 | 40 of 40 |
| gain code spread, σ | 27.6 codes | 12.9 codes |

The "before" trim run also had the t32 range of ±8 mV (see t32 range half of the planned one).

No npn instances were added. With one npn a side the trimmed rows are met with 0.05 uA of
margin at the worse temperature; the npn offsets are proportional to absolute temperature, as
the trim is, and a second instance a side would halve the range the trims cover but change the
drawn ota, its extraction and its phase margin. It stays open in the pending list until the
cells are drawn.

## Line input: NMOS and PMOS mirror, not the reversed core

The line input takes i_ac at an NMOS diode and pushes it into xo through an NMOS copy and a
PMOS mirror. The reversed single NMOS mirror would sink i_ac from xo instead, which saves a
mirror but turns OTA1's output current round, so the clamp, the OTA2 and OTA3 inputs and the
overload and recovery behaviour that the overload_clip, overload_recovery and recovery rows
were signed off on would all change. The PMOS copy keeps them as they are. At 80 by 1 um on
vcasp it pushed 99.1 % of i_ac into xo at the overload's 2.74 V (ss, 3.0 V, -40 C, I_FF =
40 uA, 1.5 I_FF), and at 120 by 1 um 99.7 % at 2.75 V. The overload bench reads it at every
corner, and the line_push row holds it at 99 % or more.

## Line input pole at a low i_ac

The first cell had no standing current: a 200 by 0.9 um NMOS diode and copy cascoded on vcasm,
and a 120 by 1 um PMOS mirror on vcasp. Run alone with xo held at 2.0 V and i_ac = 1 uA, its
own bandwidth was 3.5 MHz at tt but 1.6 MHz at ff and 1.7 MHz at ss_hot, and the pin's pole
alone 1.9 and 2.1 MHz. The 100 by 0.45 um diode, the smallest that holds the pin below 0.8 V,
still gave 2.0 MHz at ff. The diode's gate, overlap and junction capacitance roughly doubles
the bench's 0.5 pF, and at 125 C the diode's gm at 1 uA is about 22 uS. With OTA1's own
response at i_ac = 0.1 I_FF (6.3 to 6.6 MHz at the hot corners) in series, the bandwidth row
would have failed at ff and ss_hot.

A standing current through the diode raises its gm at a low i_ac. At 1 uA the ac bench read
2.39 MHz at ff and 2.43 MHz at ss_hot, at 2 uA 3.65 and 3.54 MHz, so the cell carries 2 uA.

## Line input copy error at 125 C

With both NMOS cascodes on vcasm, the pin at ff and i_ac = 1 uA sits at 0.31 V, while vcasm
less a cascode V_GS is 0.52 V. The pin's cascode fell into triode and its source sat 0.21 V
below the copy's, and through the bottom devices' drain conductance (0.2 uS at 1 uA) the copy
read 4.1 % high at 1 uA, 2.4 % at 3 uA and 1.2 % at 8 uA at ff (2.0, 0.8 and 0.3 % at ss_hot).
With the 1 uA standing current the dc_grid bench read 0.267 uA at ff, worst at i_ac = 0, and
transfer_error_wide 0.52 uA. A longer diode cuts the drain conductance but adds to the pin's
capacitance.

Both cascode gates now sit on gc, one V_GS of a wide NMOS (xnd, 200 by 1 um) above the pin,
which the standing current flows through into the pin. The cascodes are 40 by 2 um, ten
times narrower than xnd, so the pin's cascode keeps about 0.1 V across it at the lowest
current, and both bottom devices sit 0.1 to 0.35 V below the pin within 20 mV of each other.
The copy error is 0.3 to 0.4 % at tt from 3 to 60 uA, and the dc_grid bench reads 0.057 to
0.086 uA over the four corners.

## Standing current taken off at the wrong node

The standing current must leave before xo. Taken off at the PMOS diode, its source had no
headroom at ff, where that diode sits 0.2 V below vdd at a low current. Taken off at the
copy's cascode source, the copy's cascode carried i_ac alone while the pin's cascode carried
i_ac + 2 uA, so their V_GS differed and the copy's bottom device sat 0.12 V above the pin's at
i_ac = 0, 2.4 % of 2 uA too much (47 nA at the output of the cell), and transfer_error_wide
read 0.18 uA at ff. The current now goes round both mirrors with i_ac, so each mirror's two
cascodes carry the same current, and a second PMOS source of the same size on vbp, through a
1:1 NMOS mirror, takes it off at xo.

## Recovery transient stopped at the line input's bias ramp

With the line input in place, the recovery bench stopped with timestep too small at 6.1 us
at tt. Before the bias ramps in, the standing current is off and gc has no source, so the pin's
cascode is off and i_ac charges the pin to about 1.3 V. When the bias arrives at 5 to 7 us gc
rises and the pin falls quickly. The transient now takes steps of at most 20 ns, and it runs
at every corner (settling 0.5 to 1.4 us after power-up).

## Trim search operating point lost on two samples

In the first 40-sample trim run with the line input, two samples gave no figures. On sample
13 the fresh operating point at the start of the quasi-static THD sweep (i_ac = 8 uA, I_FF =
10 uA, after the grid) failed with the found codes, and on sample 38 the -40 C grid stalled one
point before its end, at I_FF = 10 uA and i_comp = 0. The THD sweep now starts from the
grid's first point, whose operating point is found from scratch, and a trim run that fails is
run once more with 200 newton steps a sweep point, as the dc_grid bench allows. With 200 on
every run the bench took twice as long: many sweep points with the line input in need gmin
stepping, and each first spends its newton steps (60 against 29 s for one sample's typical run,
and 22 s with an ideal stand-in for the line input).

## Mirror bench operating point lost at ss

In the first sign-off run with the line input, one of the mirror bench's nine operating points
at ss and -40 C was not found (gmin and source stepping and the transient fallback all
failed), so copy_error had no figure. The bench now puts 1 TOhm from every node to ground, as
dc_grid and the trim decks do, and reads 0.149 % at ss.

## Trimmed rows with the line input

The line input adds two errors that the codes found at 27 C cannot hold. Its copy error runs in
weak inversion and goes as 1/T, and the standing current's mismatch, through the pin mirror and
the sources that take it off, is an offset on i_ac, which t21 cancels at one I_FF only. Three
sizings were run through the trim bench over 40 samples at tt:

| Run | Pin diode and copy | Standing current sources, 1:1 mirror | transfer_error_trimmed | transfer_error_trimmed_temp | gain code σ |
|---|---|---|---|---|---|
| make signoff, 2026-12-25 04:38 UTC | 200 by 0.9 um | 8 by 8 um, 8 by 8 um | 0.306 uA | 0.375 uA | 22.8 |
| signoff sim trim --samples 40, 2026-12-25, after it | 200 by 0.9 um | 16 by 16 um, 8 by 32 um | 0.286 uA | 0.363 uA | 22.8 |
| signoff sim trim --samples 40, 2026-12-25, last | 300 by 1.35 um | 16 by 16 um, 8 by 32 um | 0.253 uA | 0.311 uA | 19.2 |

Without the line input the same rows read 0.212 and 0.273 uA, with a gain code σ of 12.9.
The last run gave figures for 39 samples, because the -40 C grid of sample 38 stopped at a
ramp (see the next note), so its two figures are mean + 3σ of those 39. The larger sources
and mirror took little off, so the offset of the standing current is mostly the pin mirror's
own error times 2 uA. Nine times the area of the smallest diode brought both rows under
0.32 uA and the bandwidth at i_ac = 0.1 I_FF to 2.93 MHz at ff and ss_hot (from 3.47 MHz), and
the cell keeps that sizing.

## Trim grid stopped at a ramp at -40 C

With the 300 by 1.35 um pin diode, the -40 C grid of sample 38 stopped at the ramp from
i_comp = 0 at I_FF = 40 uA and i_ac = 32 uA towards the next condition, one step of 3.3 uA in
I_FF and i_comp, although every point before it had solved. The same deck with ramps of at most
2 uA, in place of 4 uA, solved both of its sweeps. The ramps between grid conditions are now
2 uA at most.

## Sign-off time over the CI budget

With the line input, make signoff took 30 minutes for lunmd (1566 s of rows, 234 s of planted
faults), over the half hour that CI has for everything. Two changes brought it back. The trim
bench's 200 newton steps a sweep point now apply only to a run that failed (see Trim search
operating point lost on two samples), and the planted fault that widens OTA3's I_B copy is
judged by copy_error, whose mirror bench runs in seconds, in place of ib_cancel, whose model
bench reruns the whole transistor grid at each corner (about 240 s at ss). The planted copy
reads 10.2 % on copy_error at every corner, against 0.2 %. The next sign-off run took 1332 s of
rows.

## Offset DAC resistors in a cell of their own

The two offset DACs are one cell, but t32's trim resistors are twice as long as t21's, which
the schematic gave as a parameter of the instance. A drawn cell has one set of sizes, and its
extracted netlist has no parameters. The four resistors moved into the cell trim_resistors
(R_T and its matched resistor for each DAC, side by side with a dummy at each end of the row),
and offset_dac keeps the units and the switches. The circuit is the same, and the trim_step
bench reads the trim resistance through the new cell.

## Extracted cells simulated finger by finger

Every multi-finger device is drawn as separate fingers, and Magic extracts each finger as a
device of its own, with the end dummies as devices whose four terminals sit on one net. The
whole circuit then held about 1,000 MOS instances in place of about 150. At tt the mirror bench
took 203 s against 20 s on the schematics, and the dc_point, mirror and trim_step benches
together 311 s, which would have put the sign-off run of the whole circuit at hours.
scripts/extracted.py now merges the fingers that share all four nets into one device of the
summed width, area and perimeter with ng set to the finger count, as the schematic draws it,
drops the dummies with one net, and puts selft=0 back on each npn13G2. Every capacitor of the
extraction is kept. signoff matches this netlist against the schematic before it simulates it.
The mirror bench then took 25 s. The kit's mismatch model scales with the device's total area,
so a merged device has the spread of its fingers together.

## Dummy fingers that LVS keeps

A dummy finger drawn on the same gate bar as the active fingers of a unit array (source and
drain on vdd, gate on vpt) is not dropped by the LVS, because its gate is on a signal net. The
DAC and trim bias arrays draw their dummies as separate devices with the gate tied to vdd.
With `conn_gates 1`, the generator's gate bar reaches the middle of the end strip, so a device
that shares that strip with a neighbour shorts the neighbour's gate, and the dummies are drawn
without it.

## EXTBlock over the poly resistors

Magic writes rppd without the EXTBlock layer (111/0) that the kit's DRC deck needs over every
poly resistor. A MASKHINTS_EXTBLOCK property on the cell puts it back (the extblock procedure
in layout/procs.tcl). A second box in the same hint came out as a garbage shape in Magic
8.3.629, so each cell has its resistors under one box. The bias cell's two longest resistors
(2.5 by 106 um and 0.5 by 160 um) are drawn as two equal halves side by side, joined on
metal1, and the schematic follows. The extra contact heads add 0.25 % and 0.17 %, and VREF at
tt moved from 1.3367 to 1.3382 V on the schematic.

## Line input well tie

The line input's 20 um PMOS rows reached beyond the reach of the well tie along the top of
their nwell, and the kit's LU.a check failed. A second tie runs along the bottom edge of the
well.

## Line push read from a replica

The overload bench read the current that the line input pushes into xo from the drain currents
of two devices of the cell, which the extraction renumbers. A replica of the line input cell,
driven by the same i_ac step and biased from the block's bias nets through unity-gain sources,
now has its output held at the block's xo, and the current into that output is the figure. On
the schematic at tt it reads 100.14 %, as the device currents did.

## Planted faults in drawn cells

The faults that widen OTA3's I_B copy and halve the top bit of the offset DAC patched the
schematic alone. With the cells drawn, the whole circuit simulates their extraction, which
signoff matches against the schematic, so a schematic-only patch no longer reaches a row. Each
is now a wiring bug in the drawing and in the schematic alike, rebuilt by `make extracted`: one
finger of OTA2's I_B copy wired to OTA3's (tail3 at 1.5 I_B, copy_error 49.9 % at tt), and the
two outer columns of the DAC array on bit 5 in place of bit 6 (a step of -63 LSB at tt on
trim_step_offset).

## Rows between the schematic cells and the extracted cells

The first sign-off runs with every cell extracted (make signoff, lunmd report of 2026-12-25
09:45 UTC, and the CI runs of this landing, reports of 10:24 and 11:01 UTC, all SIGNOFF PASS
and with the same figures) were set against the run of 07:57 UTC, in which only the ota was extracted and
the other cells were schematics with estimated wire loads. Most worst figures
moved by far less than a tenth of their margin: transfer_error 0.102 to 0.098 uA, bandwidth
2.93 to 2.91 MHz, phase margin 67.4 to 67.8 deg, recovery 1.37 to 1.71 us, iac_pin_v and
line_push unchanged. These rows moved by more:

| Row | Schematic cells | Extracted cells | Limit | Why |
|---|---|---|---|---|
| copy_error | 0.149 % | 0.123 % | at most 0.2 % | finger count of the mirror cascodes |
| offset | 0.726 uA | 0.558 uA | at most 0.8 uA | new mismatch draws |
| transfer_error_trimmed (stretch) | 0.254 uA | 0.288 uA | at most 0.32 uA | new mismatch draws |
| transfer_error_trimmed_temp (stretch) | 0.313 uA | 0.382 uA | at most 0.32 uA | new mismatch draws |
| thd_trimmed (stretch) | 0.363 % | 0.289 % | at most 0.5 % | new mismatch draws |
| transfer_error_wide (stretch) | 0.148 uA | 0.145 uA | at most 0.16 uA | finger count of the mirror cascodes |

The input mirror's cascodes are one finger each in the schematic (40 by 1 um, for example) and
are drawn as fingers of 5 um or less, which the kit's model gives a slightly different
threshold and output conductance. With the schematic's cascodes given the drawn finger counts,
the mirror bench at tt reads 0.111 %, as the extraction does (0.111 %), against 0.130 % with
one finger, and the dc_grid bench at ss reads 0.144 uA on transfer_error_wide, as the
extraction does, against 0.148 uA (signoff sim with --schematic, on a copy). The wiring
capacitance does not enter these DC figures.

The mismatch rows draw each device's deviation in the order of the netlist, and the extracted
cells hold their devices in another order than the schematics, so the same 40 seeds give 40
other parts. The offset row's mean + 3 sigma fell, and the trimmed rows' means stayed within
5 % (transfer_error_trimmed_temp 0.151 to 0.157 uA), while their sigma grew with one sample
(sample 3: gain code 179 of 255, 0.31 uA trimmed at 27 C and 0.42 uA at 125 C). The
transfer_error_trimmed_temp row is over its stretch limit in this draw and stands in
signoff/pending.

## Cell sign-off time

The cells' own configurations first simulated signoff's extraction finger by finger. The gain
DAC's testbench (256 operating points at each corner) then took about 5.5 minutes of the
6.5 that the eleven runs took four at a time. Each cell's configuration now names the merged
netlist of the whole circuit's runs as its `extracted` netlist, which make gives empty through
`-D netlist=` while it extracts, and the eleven runs take about one minute. The CI runs of this
landing took 26.6 and 26.1 minutes, of which the lunmd run took 1378 and 1350 s of rows and 66
and 64 s of planted faults.

## Drawing failures on the way

- The bias cell's rppd resistors, drawn with the generator's own contact vias, broke the
  minimum Metal2 area rule (M2.d) at their heads. They are drawn with `vias 0` and contacted
  on metal1.
- The follower's 37.35 um cap_cmim is above the generator's 30 um default limit, so the script
  passes `wmax 40 lmax 40`.
- `signoff extract` refuses a configuration whose `extracted` file does not exist yet, and each
  cell's configuration names its merged netlist, which is made from the extraction. make gives
  the name empty (`-D netlist=`) while it extracts.
- The first drawing of the planted I_B fault wired the input mirror's left end dummy as a third
  finger of OTA3's copy. Its gate strap, extended over the dummy, shorted ib to vss, and the
  LVS refused it. The fault now moves one finger of OTA2's copy to OTA3's instead.

## Trim operating point by the transient fallback

In the CI run of 10:24 UTC, one point of the untrimmed -40 C grid of trim sample 7 converged
only after gmin and source stepping had failed, by ngspice's transient fallback, and the run
went on. The trimmed grid and every row were unaffected, but a fallback answer is not trusted:
the same deck with 200 newton steps a point converged directly, and the last point of that
grid then read 18 nA off the fallback run. The project's ngspice runner (model/run.py, used by
the trim, model and cycle benches) now counts a fallback note in the log as a failed run, so
the trim bench repeats the run with 200 newton steps, as it did for a run that stopped.

## Trim search zeroed three figures

The trim search set three figures to zero at 27 C: the slope with i_comp and the intercept at
X = 0.4 and I_FF = 20 uA, and the mean of the full-scale errors at two I_FF. The nominal part's
own error moves with I_FF, because the follower's base current and the bench's leakage at the
pin act at xo and reach the output as i_comp/I_FF (-67 nA at full scale and I_FF = 10 uA,
+31 nA at 40 uA, grid at 27 C on nominal devices). Zeroing it at one I_FF moved it at the
others, and the trim raised the nominal part's grid error from 0.068 to 0.078 uA at 27 C and
from 0.078 to 0.090 uA at -40 C. The search now reads twelve points, X = 0.4 and 0.8 at
i_comp = 10 and 20 uA and I_FF = 10, 20 and 40 uA, all with outputs of 4 uA or more so that an
untrimmed offset cannot clip them, and keeps the codes whose worst error of the twelve is
smallest: a least-squares step on the slopes that one probe a code reads, rounded to the
integer codes whose predicted worst error is smallest, then rounds of +-1 on each code. On the
nominal part the trimmed grid reads 0.052 uA at 27 C and 0.062 uA over temperature (trim
bench with nominal models, 2026-12-25). The search took 11 to 27 code sets a part (mean 15) in
attempt 1 below.

## Trimmed residual over temperature

With the codes held from 27 C, the grid error at -40 and 125 C was 0.382 uA (mean + 3σ of 40
samples at tt, σ 0.075 uA), against 0.32 uA. A split with mismatch on one side only gave the
line input 0.279 uA (σ 0.055 uA, gain code σ 16.8 codes) and every other device 0.247 uA (σ
0.041 uA). The line input runs in weak to moderate inversion, where a copy's error is
ΔV_T/(nV_T): it goes as 1/T, so a code found at 27 C leaves about a quarter of it at the ends
of the range, and it falls from 8 to 32 uA of i_ac, so no single gain code holds it at both
ends of the divisor range. Its 2 uA standing current leaves I_s(ε_n + ε_p) at xo, 42 nA σ at
27 C, which also goes as 1/T.

The budget by group, trim bench over 20 samples a group with mismatch on that group alone
(python3 scripts/budget.py trim, 2026-12-25 13:32 to 14:14 UTC and 14:25 to 14:42 UTC, the
design before this work with the gain code balanced between I_FF = 10 and 40 uA), σ of the
grid error over temperature in uA: line input 0.055 (the 40-sample split above), MOS of the
otas 0.052, npn of the otas 0.013, input mirror 0.021, trim DACs and trim bias 0.010, output
mirror 0.008, trim resistors 0.008, follower, clamp and bias 0.0003. The otas' npn and MOS were
run as two groups after the first run gave them together 0.037, and their 20-sample σ is known
to about 16 %.

Three attempts were run through the trim bench over the 40 samples at tt:

| Attempt | Change | Trimmed at 27 C | Over temperature | σ over temperature | Gain code σ | Worst THD |
|---|---|---|---|---|---|---|
| landed design | | 0.288 uA | 0.382 uA | 0.075 uA | 26.4 | 0.289 % |
| 1 | search over twelve points, worst error smallest | 0.207 uA | 0.374 uA | 0.074 uA | 23.9 | 0.305 % |
| 2 | and the line input at three times the area with a 4 uA ptat standing current on vpt | 0.175 uA | 0.260 uA | 0.044 uA | 13.7 | 0.279 % |
| 3 | and the standing current from a local diode on iptat, sources without cascodes | 0.174 uA | 0.238 uA | 0.040 uA | 13.2 | 0.348 % |

Runs: signoff sim signoff/lunmd.toml trim --corner tt --samples 40 in clones of commits 93aaf47
(attempt 1), 8b4c13e (attempt 2) and e1ef156 (attempt 3), 2026-12-25 13:52 to 15:00 UTC.
Attempt 2 gave figures for 38 samples, which its row gives: samples 5 and 37 lost their -40 C
operating point ("Transient op failed") even with 200 newton steps. Attempt 3 ran all 40.
The landed design adds the longer sink cascodes of the note below, which redraws the line
input, and its extraction then draws other parts from the same seeds: the CI run of the
landing (lunmd report of 2026-12-25 16:57 UTC) reads 0.193 uA at 27 C and 0.280 uA over
temperature (mean 0.124 uA, σ 0.052 uA, worst sample 5 at 0.246 uA), a gain code σ of 16.8
codes and a worst THD of 0.275 %. The over-temperature row is met, and its 0.2 uA goal is not.

The line input was sized with a small bench of the cell alone (its xo current from 0 to
40 uA at -40, 27 and 125 C over 60 mismatch samples, and the trim modelled on it), then
checked on the whole circuit's ac, iac_pin and overload benches. Four times the gate area of
both mirrors at the 2 uA standing current halved the line input's trimmed residual but cut
the bandwidth at i_ac = 0.1 I_FF to 1.34 MHz at ff, because the pin's pole is gm at
i_ac + I_s over the bench's 0.5 pF and the pin pair's gates. Growing the standing current with
the area holds the pole but grows I_s(ε_n + ε_p) with the square root of the area, and took
the gain back. A standing current proportional to absolute temperature makes I_s ΔV_T/(nV_T)
independent of temperature, so the offset code found at 27 C holds it, and it raises the pole
at 125 C, where the bandwidth is lowest. Three times the area with 4 uA at 27 C kept the
bandwidth (2.81 MHz at ff, extracted, from 2.94 MHz) and, on the cell bench, took the modelled
residual from 0.35 to 0.20 uA.

## Line input waiting for vpt and vcasp

With the standing current sources on vpt and cascoded on vcasp, the recovery transient stopped
on "timestep too small" at tt and ff, 5.5 us into the power-up. iptat is on from the start in
that bench and ibias ramps in from 5 to 7 us, so the sources were biased while their cascodes
were still off. gc then had no current, the pin's cascode was off, and i_ac charged the pin to
2.1 V, so the pin pair's copy pulled pd to ground and the pmos copy's cascode turned on into
xo at full gate drive when the bias arrived. Ramping iptat in with ibias instead ran through,
but the output then waited for vpt: 1 uA (0.78 uA at -40 C) pulls vpt against the gates of
every ptat unit, and recovery read 10.4 us at ss against 10 us. The sources now drain straight
into gc and nr, and their gate comes from a local pmos diode that an nmos on the iptat diode
pulls at 2 uA, so the line input's bias is up about 1.5 us after iptat, whatever loads vpt or
vcasp. The recovery bench is unchanged: recovery reads 0.17 to 1.76 us over the corners, and
the power-up peak fell from 8.4 to 12.5 uA to 5.2 to 5.5 uA (signoff sim recovery, extracted
cells, 2026-12-25). Without the cascodes, the few hundred mV between gc and nr leave about
3 nA between the two sources at 27 C (line input bench).

## Standing current sink at xo

With the 4 uA ptat standing current, transfer_error_wide read 0.190 uA at ss_hot against
0.16 uA, and transfer_error 0.110 uA (0.139 and 0.083 uA before). The line input alone, with
xo held at 1.8 V, took 6.9 nA more off xo than the standing current put in at ss_hot, where
the design before it put in 3.1 nA more: the removal sink's cascodes (16 by 1 um) carried
5.3 uA there, and the cell's output conductance at xo was 21 nA/V. At I_FF = 5 uA and
i_comp = 20 uA a current at xo reaches the output four times. The sink's cascodes are now
48 by 3 um, the same W/L, and the cell puts in 3.9 nA more at ss_hot. The dc_grid bench then
reads transfer_error_wide 0.138 uA at ss_hot and 0.148 uA at ss (schematic line input,
extracted other cells).

## Trim run reading a changed top level

A 40-sample trim run was started in the working tree while the top level was being edited.
The trim bench includes circuits/lunmd.spice at each sample's simulation, so the samples that
ran after the edit simulated the new top with the old extracted line input, whose port order
no longer matched. The run was stopped and repeated in a clone of the commit, and the long
runs after it were made in clones.

## More npn instances a side

The budget above gives the npn of the three otas 0.013 uA σ of the grid error over
temperature, against 0.074 uA for every device in the same design (attempt 1). In root sum
they add 0.0012 uA to that σ, 0.004 uA to its mean + 3σ of 0.374 uA, about 1 % of the trimmed
residual. Their offsets are proportional to absolute temperature, as the offset trims are, so
the trim holds them over temperature, and a second instance a side would halve a term that is
already a tenth of the residual or less. The ota keeps one instance a side.

## Next term over temperature

After the line input, the largest term is the MOS of the otas, 0.052 uA σ over temperature in
the budget above. The pmos load mirrors (40 by 1 um) run in moderate inversion, so their
mismatch adds to each ota an input offset of about ΔV_T/n that does not scale with absolute
temperature, and the ptat offset trims leave about a quarter of it at the ends of the range.
Four times the load area (80 by 2 um) halves that term but takes OTA1's phase margin from
66.9 to 56.9 degrees at ss (schematic ota, loop bench, 2026-12-25), against 55 degrees, so the
loads keep their size. The 0.2 uA goal over temperature is not reached, and it stays in the
pending list with the best figure.

## Line input drawing

- In the first floorplan of the larger cell the standing current sources sat in the pmos
  mirror's nwell, and the pSD of their cascodes reached the N+ of the well tie under the vdd
  rail, which the kit's deck reads as an abutted tie (pSD.e). The cascodes moved up 0.5 um, and
  have since gone with the local diode.
- That floorplan also ran xo about 60 um, because the nmos sink must sit outside the nwell and
  the source rows lay between it and the pmos copy (15.9 fF extracted). The nwell is split in
  two, the pmos copy's cascode sits at the left end of its row and the sink's cascode directly
  above it, and xo is about 20 um.
- Moving xnt 0.25 um towards the vss rail to save height put its ThickGateOx, which the
  generator draws 0.27 um beyond the device's Activ, too close to the rail's tie Activ (TGO.b).
  xnt sits 1.9 um above the rail centre.
- With three fingers a row, the sink cascodes' strips alternate drain and source, and the first
  finger joins of the script tied the outer strip to the second, a drain to source short. It
  was read in the script before the first build and swapped.
- A 0.35 um gap between the cascodes' and the long devices' diffusion put the ThickGateOx edge
  0.21 um outside the cell, and signoff read 11,558 um2. A 0.25 um gap (Act.b is 0.21 um) keeps
  the cell at 11,530 um2.

## Trimmed residual by group, after the line input

The budget was run again for the line input alone on the landed design (python3
scripts/budget.py trim --group line_input --samples 20, 2026-12-25 15:00 to 15:14 UTC), and
doc/trim/budget.md reports it beside the other groups of the runs above, whose cells did not
change (trim-report over both, 16:18 UTC). The line input alone now reads 0.047 uA σ over
temperature and 0.034 uA at 27 C, with a gain code σ of 12.8 codes, against 0.055 uA and 16.8
codes before, and the MOS of the otas, 0.052 uA, is now the largest term. The other groups
were run with the search that zeroed three figures, and each σ of 20 samples is known to about
16 %. Their root sum, 0.075 uA over temperature, is above the σ of the whole part, 0.040 uA
over the 40 samples and 0.056 uA over the second draw of 100: a part with every device
mismatched is trimmed on the sum of its errors, and the group runs do not add up to it as
closely as the untrimmed budget does. The budget ranks the terms; the whole part's runs give
the figures.

## Second draw and the other corners

The trim bench was run on a second draw of 100 samples at tt (make trim CORNER=tt SAMPLES=100
SEED=2, 2026-12-25, record doc/trim/tt_seed2.txt) on the landed design. It reads 0.219 uA at
27 C and 0.311 uA over temperature (mean 0.142 uA, σ 0.056 uA, worst sample 20062 at
0.345 uA), a gain code σ of 18.5 codes, and a worst quasi-static THD of 0.54 % on one sample
(20059, t32 code 96, 8.5 % untrimmed), the next worst being 0.43 %. The 40 samples of the rows
are a milder draw than these 100, so the over-temperature row is met on both but without the
margin that the 0.2 uA goal asks for.

make trim CORNER=ss lost the end of the -40 C grid on three of 40 samples with the 200-step
retry (samples 7, 28 and 29), and on one (sample 37) with the 500-step and gmin retry, so the
summary wrote no record. Over the 39 samples that ran, the trimmed grid error at ss is 0.206 uA
at 27 C and 0.284 uA over temperature (mean + 3σ), and the worst THD is 0.38 %. The trim bench
sets its own temperatures, 27 C for the search and -40 and 125 C for the grids, so at ss_hot it
runs the same simulations as at ss: its first run lost the same three samples and read the
same figures. The ff run lost two samples with the 200-step retry; its repeat was stopped
after 4 samples for want of time in this session, so ff has no figures. Both stay in the
pending list.

## Rows after the line input

Set against the CI run of the landing before this work (lunmd report of 2026-12-25 11:01 UTC),
the CI run of this landing (16:57 UTC) moves two locked rows by more than a tenth of their
margin. The bandwidth at ff falls from 2.94 to 2.81 MHz (and at tt from 4.08 to 3.29 MHz),
because the pin pair's gates at three times the area load the pin, which the standing current
of 5.3 uA at 125 C only partly offsets; it stays 0.81 MHz above its 2 MHz. The supply current
at tt rises from 232.7 to 242.9 uA, from the doubled standing current, its removal path and
the local diode, against 320 uA. Every other locked row moves by less than a tenth of its
margin (transfer_error 0.098 to 0.103 uA, phase margin 67.8 to 67.6 deg, recovery 1.71 to
1.74 us). The power-up output peak falls from 8.4 to 12.5 uA to 5.3 to 6.8 uA, because the
line input's bias no longer waits for ibias.

## Follower and clamp V_CE at power-up

The powerup testbench brings the bias currents in after the supply, once ramped over 2 us with
iptat among them and once stepped on in 0.1 us with i_ac. On the signed-off design the
follower's npn reached 2.85 V V_CE at tt, 2.73 V at ss, 2.27 V at ff and 2.51 V at ss_hot in
the step, and the clamp's reference npn qr 2.62 V at ss (signoff sim powerup, extracted cells,
2026-12-26). Both collectors were clamped by a pmos source follower on vcasf, a replica level
about 0.6 V above vref that only xnr5 on vbn pulled down. When ibias arrived, vbp turned the
pmos sources on before vbn came up, so at ss vcasf overshot to 2.38 V with xb at 0.36 V and cf
went to the supply. vcasf had settled by 5.21 us, but xb then sat at 0 to 0.1 V for another
0.15 us while OTA1 and i_ac charged the 2.1 pF at xo, and V_CE stayed at 2.2 V. A faster
vcasf, for instance xnr5 on the ibias diode, would have removed only the first part, so it was
not tried: any clamp level taken from vref leaves V_CE at that level less xb while xb is still
below vref.

Each clamp's gate now sits on its own npn's emitter, xpc on xb and xpq on ek, so V_CE is one
pmos V_SG at about 5 uA whatever the bias nets do. In the same testbench the follower peaks at
0.90 V at tt and 1.00 V at ss, and qr at 0.90 and 1.00 V. The replica branch had no other load
and is gone. xp2 is halved to 5 by 2 um and drives vclamp through rc, which puts vclamp 0.41 to
0.48 V above vref over the corners on the extracted bias cell, 14 to 19 mV above the old tap,
and saves 5 uA of supply. The follower's collector now moves with xb, so its base-collector
capacitance no longer loads xo. At I_FF = 40 uA and tt the loop bench reads a unity gain
frequency of 49.3 MHz and a phase margin of 66.1 degrees, against 48.3 MHz and 68.2 degrees
before (design runs at tt). The overload bench at ss_hot reads the same clip and recovery as
before, 9.946 uA and 0.070 us, since the follower no longer saturates in an overload and the
clamp cell takes the excess as it did.

The highest V_CE at power-up is now on the xb side of OTA2 and OTA3, 1.45 V at ss and 1.35 V
at tt in the step, while xb climbs from 0 V to vref. With xb below vref that side is off, and
its collector floats up to vcasn less the subthreshold V_GS of its cascode (1.21 V V_CE with xb
held at 0 V and I_FF absent for 100 us at ss) and rides further up on the base-collector
capacitance as xb rises. At ss with a 3.6 V supply it reads 1.48 V. A lower vcasn would lower
it, but it would also take the base-collector bias of every pair towards zero at DC, so vcasn
stays as it is. On a copy with the new clamp gates and the former bias cell, three more
sequences, vdd and every current together in 1 us, vdd off for 20 us and back with the
currents driven, and every current with i_ac ramped over 2 us from 5 us, read at most 1.29 V
at ss and 1.19 V at tt (design runs, 2026-12-26).

In the first redraw, each new clamp gate came down from metal3 through a via2 and a via1 with
0.3 um pads, and the kit's DRC failed both cells on M2.d, a lone metal2 pad of 0.09 um2 against
the 0.144 um2 minimum, at the gate of xpc and of xpq. The gates now come down through the
0.4 um pad stack of layout/procs.tcl, and both cells pass DRC and LVS alone.

## Trim grid lost at -40 C after the bias change

The bias cell lost three devices with the replica branch, so every device after it in the
netlist draws other numbers from the same seeds, and the trim bench's 40 samples are another
draw. In the first CI run of the change (2026-12-26), samples 32 and 40 stopped in the -40 C
grid at I_FF = 10 uA and i_comp = 0, between i_ac = 4.8 and 5.6 uA, where gmin stepping, source
stepping and the transient operating point all failed, even with 500 newton steps and gmin at
1e-11. So the four trimmed rows had no figure and the datasheet stopped. The same decks with a
path step of 0.5 in place of 1 ran to their ends, and on sample 32 the whole steps that both
runs solved read the same output to within 1e-18 A. More newton steps alone (itl2 = 1000) still
stopped at the same point. A failed trim run now repeats with the path at half its step as well
as with the larger newton and gmin settings, and the bench reads the whole steps.

## Rows after the clamp change

Set against the CI run of the landing before it (lunmd report of 2026-12-25 16:57 UTC), the
CI run of the clamp change (commit 9d7538b, 2026-12-26 03:31 UTC) moves the phase margin at
I_FF = 40 uA by about 2 degrees at every corner (lowest 65.6 degrees at ss, against 67.6), the
supply current from 242.9 to 237.6 uA, and the lowest npn V_CE at DC from 0.47 to 0.54 V at ff.
The recovery testbench's power-up peak falls from 5.25 to 6.80 uA to 5.25 to 5.48 uA. The
offset row reads 0.516 uA against 0.559 uA on another draw of its 40 parts, and every other
locked row moves by less than a tenth of its margin. The trimmed rows run on another
draw of parts (see Trim grid lost at -40 C after the bias change) and read 0.229 uA at 27 C
and 0.318 uA over temperature, against 0.193 and 0.280 uA on the former draw. The second draw
of 100 samples, run again on this design (make trim SAMPLES=100 SEED=2, 2026-12-26 04:02 UTC),
reads 0.205 and 0.271 uA and a worst THD of 0.38 %, against 0.219 and 0.311 uA and 0.54 % on
the former design. Its parts are not the former ones either, so the two designs are compared
by their spread and not sample by sample, and the 40 samples of the CI run are the harsher
draw of the two on this design.
