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
diode is now W/L 4 (top-pair V_SD of 0.24 to 0.30 V over the corners) and the vcasm diode W/L 2.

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

The collector is now fed 10 uA by a pmos source and clamped by a pmos source follower (bulk on
its source) whose gate vcasf comes from a replica branch in the bias block: 10 uA into a node
that drops 0.55 V on an rppd resistor into vref, with 5 uA through a matched pmos down to
vcasf. The collector sits 0.57 to 0.67 V above vref, and the follower's V_CE is 0.50 to 0.67 V
over the corners. The clamp can also take the follower's excess base current in an overload,
which the nmos source follower could not. Every npn's V_CE lies between 0.49 and 0.93 V,
printed by dc_point for the npn_vce row.

The clamp does not hold xb far below the pairs' saturation edge in an overload, because the
npn13G2 base-collector junction needs about 0.85 V to carry the excess base current. At tt in
the 1.5 I_FF overload xb reaches vref + 0.68 V. The xo clamp that is still to be built has to
take the excess instead.
