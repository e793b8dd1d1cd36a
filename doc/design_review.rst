Design review
=============

The plan of lunmd was reviewed before design work by reviewers who had no part in it and
were given only the requirements and the plan. They reported only faults that they could show
with a failing case. A second review of the plan later added the cases R8 and R9, and the
review of the first transistor-level cut added R10 to R15. R16 onward come from the review of
the signed-off design (R16 to R21), of the trim and line input plan (R22 to R26) and of the
plan beyond the specification (R27 to R31), whose failing cases were run on a copy of the
signed-off design with every cell extracted. R32 comes from the powerup testbench run on the
signed-off design. The table keeps each case, its severity, the fix, and the test or run that covers it. The line input cell
has since been built, and the rows on it give the cell as built, with figures from the CI run of
its landing (make signoff, schematic cells and the extracted ota) unless a design run, a single
run of a bench at the corner named, is given.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With OTA2's non-inverting input on XB, OTA2 sources into s and OTA3 sinks, so at
       i_ac = 8 uA, i_comp = 10 uA, I_FF = 20 uA the net current flows into the output
       mirror's diode, s rises and the output reads 0 against 4 uA.
     - serious
     - OTA2 has + on vref and - on xb, OTA3 + on xb and - on vref, so the pair draws
       i_comp x out of s.
     - function and function_tt rows; dc_point prints no output when s is within 0.3 V of
       vdd; the planted fault ota3_uncrossed
   * - R2
     - The npn13G2 mismatch model gives each instance a 10 % area sigma, so a quad pair has an
       output offset of 5 % of its tail and the untrimmed grid error has a sigma of about
       1.5 uA at I_FF = 10 uA, i_comp = 20 uA, i_ac = 1 uA.
     - serious
     - The matching terms are in the error budget. The binding grid row is judged on nominal
       devices, and a stretch row prints the grid over 40 mismatch samples at tt. The offset
       trim that follows must be input-referred.
     - transfer_error_mismatch stretch row
   * - R3
     - At i_ac = 0.1 I_FF the pair offsets drive the lower offset reading through zero in about
       one sample in nine, where the output floor corrupts the intercept.
     - serious
     - The offset is measured at i_ac = 0.4 I_FF, the intercept is divided by 1 - s^2, and a
       sample with a slope below 0.2 or a reading below 0.5 uA gives no figure.
     - offset row; known-answer tests of the intercept, one with a planted offset that clips
       the low point and must fail
   * - R4
     - After an over-range i_ac the ota1 loop can settle with xb high, the xb-side collectors
       floating and the output near zero.
     - serious
     - A locked recovery row covers power-up with i_ac before I_FF and an overload of
       1.5 I_FF, and the xo clamp of R9 holds xb below the pairs' saturation edge.
     - recovery row
   * - R5
     - With vref at V_BE(5 uA) + 0.45 V the emitters sat 14 to 25 mV below what the tail sink
       needs at I_FF = 40 uA.
     - minor
     - vref is set near V_BE(10 uA) + 0.5 V and dc_point prints the emitter margin at 40 uA.
     - transfer_error row at 40 uA; emitter_margin_mv of dc_point
   * - R6
     - The base current was budgeted at the wrong corner, because the npn13G2 current gain is
       lowest hot, not cold.
     - minor
     - The corner ss_hot (ss, 3.0 V, 125 C, wcs) was added.
     - every row at ss_hot
   * - R7
     - The ac bench at x = 0.4 hid the worst bandwidth, which is at x = 0.8 because the
       grounded resistor's conductance falls as 1 - x^2.
     - minor
     - The ac bench reports the lowest bandwidth over i_ac = 0.1, 0.4 and 0.8 I_FF.
     - bandwidth row
   * - R8
     - A recovery bench that takes the settled end of the run as the DC value passes with the
       loop latched, since the latched state is also a DC solution.
     - serious
     - The settling reference is the operating point, which must lie within 0.32 uA of
       i_ac i_comp / I_FF, and a window whose end is outside the band gives no figure.
     - recovery row; the settle known-answer tests with a latched output
   * - R9
     - At I_FF = 40 uA, i_comp = 10 uA and i_ac = 1.5 I_FF the 20 uA excess enters the
       follower's base, xb rises until the OTA2 and OTA3 bases take their whole tails, and
       the output collapses where it should clip at i_comp.
     - serious
     - A clamp cell takes the excess out of xo: an npn pair with a 25 uA tail compares xb
       with vclamp, a tap 0.39 to 0.46 V above vref, and the xb side draws from xo through a
       cascode. xb now peaks 0.43 to 0.53 V above vref (0.76 to 0.82 V before) and the output
       holds 9.96 to 9.99 uA during the overload (7.85 uA at ss_hot before). Its leakage moves
       the grid by at most 3 nA.
     - overload_clip and overload_recovery project rows at every corner
   * - R10
     - vref was a 50 kOhm node at 10 uA that carries six npn base currents and sets vcasn, the
       gate of all six collector cascodes. Newton swung both by tens of volts and the cascodes
       cut off: at ff the drift bench, the loop bench at every I_FF and some grid sweeps gave
       no figure, and 13 of 40 offset samples failed at tt.
     - serious
     - The string runs 50 uA through 10 kOhm at the same voltages, for about 45 uA of supply
       (144 uA in all at tt).
     - every row gives a figure at every corner, with no operating point taken from ngspice's
       transient fallback; the offset row from 40 of 40 samples
   * - R11
     - The input mirrors' self-bias resistors dropped 35 to 140 mV, so each bottom device ran
       at a V_DS of 45 to 63 mV against a V_DS,sat of 110 to 166 mV. The largest copy error of
       the three mirrors over I_FF 10 to 40 uA and i_comp 0 to 20 uA was 0.35 to 0.78 % over
       the corners.
     - serious
     - The cascode gates are tied to vcasm, from a W/L 1 diode at 10 uA, and the resistors are
       gone. Each bottom device keeps V_DS,sat + 77 mV or more at 40 uA, and the copy error is
       0.04 to 0.07 % (0.02 to 0.12 % at the crossings). No bias biases itself, so no start-up
       row is needed.
     - copy_error project row at every corner; transfer_error row
   * - R12
     - Voltage injection at xb sees the follower on one side and six bases on the other, so
       it read the phase margin 2 to 6 degrees high.
     - serious
     - The loop bench injects voltage and current at the same cut and combines them as
       T = (Tv Ti - 1)/(Tv + Ti + 2), with known-answer tests of the combination. The
       combined margin is the one judged, and the xo capacitor grew from 29 to 33 um square
       to keep it clear of the limit.
     - phase_margin row; loop known-answer tests
   * - R13
     - At a low output the pair draws almost nothing from s, so s floated up towards vdd
       (2.81 V at 3.0 V, ss, i_ac = 0), the ota2 and ota3 output cascodes lost their headroom,
       and three grid sweeps at ss found their first point only through the transient
       fallback.
     - minor
     - A 1 uA standing current through the output mirror, drawn from s and taken back off
       ahead of the output cascode by a matched cascoded sink. s now sits at least 0.41 V
       below vdd at zero output (ff).
     - transfer_error row at i_ac = 0 at every corner; headroom_low of dc_point
   * - R14
     - At I_FF = 40 uA, i_ac = 0 the ota load pairs sat 15 to 33 mV above saturation at 20 uA
       a side.
     - minor
     - The vcasp diode is now W/L 2.5 (W/L 4 before). Its V_SG had to rise, not fall, because
       the top pair's V_SD is the diode's V_SG less the cascode's. The top pairs keep 97 mV
       or more above saturation, the ss corner included.
     - transfer_error row at I_FF = 40 uA at every corner
   * - R15
     - The follower's collector was held by an nmos source follower whose gate had to reach
       about 2.9 V at ss, so its pmos source went into triode at 3.0 V and the follower's V_CE
       was 0.27 V at ss and 0.31 V at ss_hot.
     - minor
     - The collector is fed from a pmos source and clamped by a pmos source follower. With
       its gate on a replica of vref the follower's V_CE was 0.50 to 0.67 V, and every npn lay
       between 0.49 and 0.95 V over the corners. R32 moved the gate to xb.
     - npn_vce project row at every corner
   * - R16
     - With the kit's mismatch at tt one sample read 15.2 % on the thd bench, its output at
       zero for about 28 % of the period, and a quasi-static estimate put 12 of 15 samples
       above 0.5 %. The offset between OTA2 and OTA1 adds a term in 1 - x^2 at the output,
       which clips at zero where it is negative. The thd row ran on nominal devices only, and
       the datasheet gave its 0.057 % as the figure of a part.
     - serious
     - The t21 offset trim of R17 removes the term. The trim bench reads the quasi-static THD
       of the thd row's input on 40 samples at tt with the centre codes and with the found
       codes, and the datasheet prints both.
     - thd_trimmed row, 0.30 % in the worst sample against 0.5 %
   * - R17
     - Every sample is worst at I_FF = 10 uA, i_comp = 20 uA, i_ac = 0. Applied to the 40
       recorded grids, an output offset correction alone left 2.7 uA (mean + 3 sigma) and one
       input-referred correction between OTA2 and OTA1 left 0.85 uA. Only both input-referred
       corrections with a gain correction came to 0.22 uA. The offset is proportional to
       absolute temperature, so a correction that is flat in temperature leaves 22 % of it at
       -40 C and 33 % at 125 C. The pending list and the datasheet said that the offset trim
       to come would close the untrimmed 4.35 uA.
     - serious
     - The offset_dac, gain_dac and trim_bias cells are built. t21 is a 2 kOhm rppd R_T in
       series with OTA2's reference input, fed by a 7-bit current DAC of binary copies of the
       iptat pin current (1 uA at 27 C), with 0.25 mV steps over +-16 mV. t32 acts on OTA3's
       reference input through resistors twice as long, and trim_bias lifts ref1 and ref2 by
       64 units so that t32 also has 0.25 mV steps over +-16 mV. The DAC current is the same
       at every code. It is sourced on the vref side and taken back by a sink in trim_bias.
       The centre code gives zero trim, and the bits switch sg13_hv MOS devices. The gain trim
       is an 8-bit DAC on the i_comp copy into tail2 with 0.1 % steps (about +-12.8 %). The
       codes are found at 27 C and held at -40 and 125 C. The pending list and the datasheet
       now say that transfer_error_mismatch (3.93 uA untrimmed) is met only trimmed.
     - transfer_error_trimmed (0.212 uA against 0.32 uA), transfer_error_trimmed_temp
       (0.273 uA) and trim_in_range (40 of 40) from make trim over 40 samples at tt, the
       trim_step_offset and trim_step_gain rows at every corner, and the planted fault
       offset_dac_top_half, which trim_step_offset catches
   * - R18
     - The iac pin is OTA1's node xo, at 1.76 V (ff) to 2.26 V (ss). Fed from the line through
       a resistor, it takes no current while the line is below that level (about +-60 us at
       each crossing at 85 V rms) and is short by V_xo / R at the peak (1.9 %). This is the
       cause of the cycle_thd miss and, with the bench's 50 MOhm at xo, of most of the
       transfer_error_wide miss. Neither the README nor the datasheet gave the pin voltage.
     - serious
     - The datasheet gives the pin voltage from the drift bench (2.07 V at tt and 27 C, 1.80
       to 2.27 V over the corners from -40 to 125 C at i_ac = 0.5 I_FF, about -1.7 mV/K). The
       README does not give it yet. The line_input cell of the lunmd architecture, section
       Line input, now takes i_ac at a low-voltage pin (R24 to R26), and the datasheet gives
       that pin's voltage from the drift and iac_pin benches.
     - iac_pin_v row, at most 0.8 V for 0 to 1.5 I_FF at every corner. cycle_thd (0.69 to
       1.19 %) and transfer_error_wide were stretch misses in make signoff of 2026-12-25,
       before the line input, and the next signoff run judges both with it.
   * - R19
     - At power-up the output reached 17 to 21 uA for under 1 us before it settled, and the
       datasheet did not say so.
     - minor
     - The datasheet gives the power-up peak of the output from the recovery bench, about 5.35
       to 5.47 uA against a final 5 uA at I_FF = 10 uA. The 17 to 21 uA spike does not appear
       in the recovery run of the present design.
     - recovery bench, power-up peak
   * - R20
     - The cycle bench kept the fixture's 50 MOhm from iac to ground beside the sense
       resistor, which took about 41 nA, and it drove the model at i_ac below zero, where the
       model was not fitted.
     - minor
     - The cycle bench drives iac through the sense resistor alone and a forward-only bridge,
       so i_ac is never negative.
     - cycle bench. cycle_thd was a stretch miss (0.69 to 1.19 % against 1 %) in make signoff
       of 2026-12-25, before the line input cell.
   * - R21
     - The committed datasheet carried a FAIL verdict from an earlier run, while CI
       regenerates it with PASS, and the README did not say which of the two it is.
     - minor
     - doc/datasheet.md is generated from make signoff of 2026-12-25, whose two runs end in
       SIGNOFF PASS, and names that run in its first line and under each table; the README's
       Results name the same run. The first full run after the re-sizing, of 2026-12-24,
       ended SIGNOFF FAIL at ss (design notes, DC grid sweep stalled at ss and -40 C).
     - make datasheet, which reads the verdict from each run's report
   * - R22
     - A MOS copy's error is dV_T gm/I, and gm/I moves with the current and the temperature.
       The 40 by 1 um I_FF copy has gm/I of 18.0, 14.6 and 11.5 /V at 10, 20 and 40 uA (tt), so
       a gain code found at 20 uA leaves 0.53 % sigma at 10 uA (85 nA at full scale). A line
       input at 0.8 V runs in weak inversion, where the error goes as 1/T. The modelled
       trimmed mean + 3 sigma was 0.40 uA at -40 C and 0.36 uA at 125 C without a line input,
       and 0.68 and 0.61 uA with one, against 0.32 uA.
     - serious
     - The I_FF copy is now 120 by 3 um, nine times its former gate area, the i_comp copy was
       at nine times already, and the output mirror is at four times (80 by 2 um). No npn
       instances were added, and that item stays open in the pending list (npn_instances).
       make budget splits the untrimmed error and the gain error left by the code by device
       group, before and after the re-sizing, as given in the design notes, section Mismatch
       budget and trimmed residual, before and after the re-sizing. The trimmed offset
       residual is not split by group. The line input is built and runs in weak inversion.
       Its pin diode and copy are 300 by 1.35 um, at the W/L that holds the pin below 0.8 V and
       nine times the area of the 100 by 0.45 um minimum, for a third of its delta V_T. Both
       nmos cascodes sit one V_GS of a wide nmos above the pin, so the diode and its copy have
       the same V_DS at every current and corner. The design notes, section Trimmed rows with
       the line input, give the three sizings that were run.
     - transfer_error_trimmed (0.212 uA) and transfer_error_trimmed_temp (0.273 uA against
       0.32 uA) without a line input, make signoff of 2026-12-25. With the line input 0.254 and
       0.313 uA over 40 samples at tt.
   * - R23
     - One 820-point dc_grid run took 292 s on one thread, so 160 grids would take about 97
       minutes on 8 cores.
     - not upheld
     - None needed. On an idle machine the dc_grid bench with 40 samples (41 runs) took 95 s
       on 8 cores at tt, about 18 s a run. The 292 s run had shared its machine with a
       mismatch run. The lunmd architecture, section Trim, gives the added CI time of about 5
       minutes.
     - no row
   * - R24
     - With the bench's 0.5 pF on the new pin, the diode's gm at i_ac = 1 uA puts the pole at
       8.8 MHz at 27 C and 6.4 MHz at 125 C before any device capacitance, so the planned
       20 MHz cannot be reached. A standing current of about 2 uA would reach it, but would
       add about 150 nA sigma at the output (an estimate).
     - minor
     - The plan had no standing current. Simulated, the passive diode cell's own pole at
       i_ac = 1 uA was 1.9 MHz at ff with a 200 by 0.9 um diode, and 2.5 MHz even at the
       100 by 0.45 um minimum. The device capacitance put it well under the estimate, and the
       bandwidth row would have failed. A 2 uA standing current from a pmos source on vbp
       now enters the pin and flows round both mirrors with i_ac, and a matched source with a
       1:1 nmos mirror takes it back off at xo. With the 300 by 1.35 um diode the bandwidth
       at i_ac = 0.1 I_FF is 2.93 MHz at ff and ss_hot (ac bench, which drives the new pin).
       The standing current's mismatch, mostly the pin mirror's own error times 2 uA, adds an
       offset to i_ac at xo.
     - bandwidth row at every corner. The trim rows (transfer_error_trimmed and
       transfer_error_trimmed_temp over 40 samples at tt) cover the standing current's
       mismatch, 0.254 and 0.313 uA.
   * - R25
     - With 40 fF at xo in place of the bench's 0.5 pF, the loop bench read 58.0 against 61.4
       degrees at ss, -40 C, I_FF = 40 uA, and 59.5 against 63.4 degrees at tt.
     - minor
     - Cc in the follower cell grew by 0.46 pF, from 33 by 33 um to 37.35 by 37.35 um
       cap_cmim, so xo keeps its signed-off capacitance with the bench's 0.5 pF on the new
       pin. The lowest phase margin in the CI run of the landing is 67.4 degrees (ss,
       I_FF = 40 uA).
     - phase_margin row
   * - R26
     - At ss, 3.0 V, -40 C, I_FF = 40 uA and i_ac = 60 uA, xo sits at 2.734 V, 0.27 V below
       vdd, while a 40 by 1 um sg13_hv PMOS needs about 0.29 V of overdrive at 60 uA. A
       cascoded PMOS output would drop out, and the overload rows would no longer reach
       1.5 I_FF.
     - minor
     - The pmos copy into xo is 120 by 1 um, cascoded on vcasp. During the overload at ss,
       3.0 V and -40 C, with xo at 2.75 V, it pushes 99.7 % of i_ac into xo. The overload
       bench reads this at every corner, and the lunmd datasheet, section iac pin, states
       it. The overload and recovery benches drive the new pin.
     - line_push row (at least 99 % at every corner), overload_clip, overload_recovery and
       recovery rows
   * - R27
     - With the supply up and I_FF = 10 uA, i_ac = 5 uA and i_comp = 10 uA present, ibias
       stepped on in 0.1 us drives the output to 61 uA at tt (38 uA at ss, 41 uA at ff and
       27 uA at ss_hot) for about 0.1 us, and it settles at 5 uA in about 1.5 us. At
       i_ac = 8 uA and i_comp = 20 uA the peak is 75 uA. vref rises over the first 0.2 us
       while the tails are already on. With i_comp = 0 the peak is 0.4 to 0.5 uA. No bench
       steps the bias with the supply up, because the recovery bench ramps the supply.
     - serious
     - Open until the enable bench and the hold devices are built. An enable bench with the
       rows enable_peak (the output never above its settled value + 0.32 uA) and enable_time
       (within 0.32 uA of its settled value in 5 us), and devices, not logic, that hold the
       output off until vref and the cascode gates are up.
     - enable_peak and enable_time rows at every corner, once the enable bench exists
   * - R28
     - With ibias off and iptat on, lunmd draws 16.2 uA, because the trim bias, the DACs and
       the lifts run from iptat alone. With iptat stepped on together with ibias, vpt is
       pulled down by 1 uA against the gate load of the lifts and DACs and takes about 8 us,
       while the trim bias's nmos sink already takes 24 uA off vref. vref sags to 1.010 V
       (1.319 V settled) for about 6 us, tail1 falls to 0.364 V, and the output last leaves
       the 0.32 uA band 7.4 us after the step (tt, I_FF = 10 uA, i_ac = 8 uA, i_comp = 20 uA).
     - serious
     - Open until the enable bench is built. Standby is ibias and iptat off, and the enable
       bench steps iptat with ibias, ahead of it and after it. The vref sink of the trim bias
       must rise with the DAC sources (taken from the same pmos side), or the cells on iptat
       must wait for the ibias bias.
     - standby_supply, enable_peak and enable_time rows, once the enable bench exists
   * - R29
     - A re-drawn or re-extracted cell orders its devices anew, so the fixed seeds draw 40
       other parts. Extracting the cells moved transfer_error_trimmed_temp from 0.313 to
       0.382 uA with no change of circuit (sample 3, gain code 179). Over 60 samples that the
       rows never run (tt) the trimmed grid error reads 0.303 uA at 27 C and 0.418 uA over
       temperature (mean + 3 sigma), and the worst quasi-static THD 0.54 %, where the 40
       samples read 0.288 uA, 0.382 uA and 0.289 %. Balancing the gain code between
       I_FF = 10 and 40 uA takes sample 3 over temperature only from 0.42 to 0.40 uA.
     - serious
     - The codes now make the worst error of twelve points smallest (X = 0.4 and 0.8 at
       i_comp = 10 and 20 uA and I_FF = 10, 20 and 40 uA), which balances full scale at both
       ends of the divisor range. The line input has three times the gate area in both
       mirrors and a 4 uA standing current proportional to absolute temperature, so the
       offset that the mirrors' copy errors leave at xo holds over temperature. Over the 40
       samples at tt the trimmed grid error is 0.193 uA at 27 C and 0.280 uA over temperature,
       with a worst THD of 0.275 % (CI run, lunmd report of 2026-12-25 16:57 UTC). The second
       draw of 100 samples reads 0.219 and 0.311 uA and a worst THD of 0.54 % on one sample
       (make trim SAMPLES=100 SEED=2, 2026-12-25). The 0.2 uA goal over temperature that the
       lunmd architecture, section The real part over temperature, sets is not reached; the
       largest term left is the otas' pmos loads, whose area OTA1's phase margin bounds, and
       the goal stays open.
     - transfer_error_trimmed, transfer_error_trimmed_temp and thd_trimmed over 40 samples
       at tt, and the recorded second draw of 100 samples (signoff sim with --seed)
   * - R30
     - circuits/lunmd.spice includes neither its leaf cells nor the kit's models, so a
       netlist whose symbol definition is ``.include circuits/lunmd.spice`` stops ngspice
       with an unknown subcircuit (bias).
     - minor
     - Open until the xschem symbol is built. Its spice_sym_def includes one file that pulls
       in every leaf cell, and the test deck loads the kit's corner libraries as the
       sign-off header does.
     - an xschem netlist test, once the symbol exists
   * - R31
     - The planted fault ota3_tail_high, one finger of OTA2's I_B copy wired to OTA3's, had
       been moved from ib_cancel to copy_error to save about 4 minutes of CI, because
       ib_cancel was read from the model bench, which reruns the transistor grid at each
       corner. No planted circuit fault then moved a figure of the model.
     - minor
     - The fit bench (model/run.py fit) runs the block simulations and the model fit alone,
       with no grid, and prints ib_mismatch_pct and the fitted pair figures. ib_cancel is
       read from it, and ota3_tail_high is aimed at ib_cancel again. The model bench keeps
       model_agreement, and both benches take the fitted figures from one function. In
       design runs of the fit bench, about 17 s a corner, ib_mismatch_pct read -0.151 % at
       tt and -0.156 % at ss, and 99.52 % and 99.49 % with the fault.
     - ib_cancel row at every corner and the planted fault ota3_tail_high
   * - R32
     - With the bias after the supply, the follower npn reached 2.85 V V_CE and the clamp's
       qr 2.62 V, clamped from vref while xb sat near 0 V.
     - serious
     - Each clamp's gate is on its npn's emitter.
     - npn_vce_powerup
