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

## Operating point lost at the slow and fast corners

The operating point failed at ss and ff, and ngspice named a diode-connected npn13G2 in the bias
block each time. Three causes were found, each in a test deck with one part changed:

1. Self-heating of npn13G2 gave "The temperature limiting function received NaN" at ff. Every
   npn now has `selft=0`. At 20 uA and 0.9 V a device heats by about 0.06 K (R_th 3.3 kK/W),
   which shifts V_BE by about 0.1 mV.
2. The low-voltage cascode input mirrors took their cascode gate from vcasm, so an input whose
   mirror was not yet conducting had no path but the bench's 50 MOhm, and newton sent it far off.
   The input mirrors are now self-biased: each input current drops about 0.2 V on an rppd
   resistor, which sets the cascode gate above the mirror gate. vcasm left the input mirror's
   ports.
3. The two diode-connected npn13G2 in the bias block (vref and vcasf) stalled the first
   operating point even with everything else in place. They are nmos diodes now. The vref
   diode follows V_BE to within 40 mV from -40 to 125 C, and R1 was raised to 55 kOhm to keep
   the emitter margin.

The grid bench resets before every sweep and steps i_ac by 0.02 I_FF, because newton from the
last point of another sweep often fails. Three further attempts were recorded and dropped:

- ngspice's transient operating point with ramped sources (`optran` with a ramp time) returned
  solutions with the bias currents partly ramped, such as the ibias node at 0.47 V where it
  sits at 0.73 V.
- `rshunt=1e11` (100 GOhm on every node) made the recovery bench converge at tt but broke the
  lone operating point of dc_point at tt.
- `reltol=1e-3`, `abstol=1e-11`, `vntol=1e-5` and `gmin` from 1e-16 to 1e-10, alone and
  together, each moved the failures to other points without removing them.

Still open: some grid sweeps at ff, the first operating point of the offset bench with the
kit's mismatch models, the recovery transient when I_FF and the bias arrive, and some
operating points of the other benches still fail to converge. They are on the pending list.

## Loop bench read the wrong sign

The first loop bench injected a series voltage between xb and ota1's inverting input alone. At
tt it read v(xb)/v(xbi) of about +100 at 10 kHz, the sign of positive feedback, while the
operating point was the normal state and the THD transient was stable. The cause is a second
path that this injection leaves closed: xb drives the ota2 and ota3 pairs, their vref-side base
currents move vref through its 50 kOhm, and vref reaches ota1's non-inverting input. The
gain of that inner path is about 0.004 of the main loop, but with the main loop open it exceeds
one at low frequency and turns the measured ratio negative. The injection now opens the loop
ahead of all three pairs, and the ac sweep starts at 10 Hz, below the xo pole near 9 kHz. The
bench then reads 65 degrees at I_FF = 10 uA and 64 degrees at 40 uA at tt.

## Recovery transient stopped at power-up

With I_FF, i_comp and the bias stepped on in 0.2 us while i_ac was already present, the
transient stopped with timestep too small at 5.1 us at tt, in an ota1 npn. The bench currents
now ramp in over 2 us, which a bench source of 0.5 pF and 50 MOhm does not outrun, and the
first settling window starts when the ramp ends. The output then settles within 0.25 us at
every corner, and clips at 10.1 uA (i_comp) during the 1.5 I_FF overload at I_FF = 10 uA.

## Offset bench with the mismatch models

A lone operating point at i_comp = 10 uA failed in all 40 mismatch samples. A sweep of i_comp
up from zero, where the i_comp mirror carries no current and its inner nodes float, failed in
20. The bench now sweeps i_comp down from 20 uA to 10 uA and takes both points from that
sweep, and 13 of 40 samples still fail. A grid sweep that starts at the top of the i_ac range
was tried the same way and made the ff corner worse, so the grid sweeps still start at zero.

A `.nodeset` of 0.75 to 0.8 V on the five current-fed bench inputs was tried as a starting
guess. On fifteen decks that failed it let five converge (eight with `rshunt=1e11` as well), but
in the full benches it made 15 of the 40 mismatch grid samples and every loop point at tt fail,
against one sample and one point without it, so it was dropped.

## Follower V_CE below 0.4 V when cold

With the npn diode of the vcasf branch replaced by an nmos diode, the follower's V_CE fell to
0.31 V at ss (-40 C) and 0.37 V at ss_hot, against 0.55 V at tt and 0.52 V at ff. Lengthening
R3 from 210 um to 240 um of rppd gained only 0.02 V, because vcasf already sits about 0.1 V
below vdd at 3.0 V and its pmos source is near triode, and the longer R3 lost the operating
point at tt and ff. R3 is back at 210 um and the case is on the pending list. The vcasf diode
and the follower's collector cascode need a lower V_GS, or the branch a lower stack.
