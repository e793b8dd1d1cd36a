Design review
=============

The plan of lunmd was reviewed before design work by reviewers who had no part in it and
were given only the requirements and the plan. They reported only faults that they could show
with a failing case. A second review of the plan later added the cases R8 and R9, and the
review of the first transistor-level cut added R10 to R15. The table keeps each case, its
severity, the fix, and the test or run that covers it.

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
     - The collector is fed from a pmos source and clamped by a pmos source follower whose gate
       comes from a replica branch, so it sits 0.57 to 0.67 V above vref. The follower's V_CE is 0.50 to 0.67 V,
       and every npn lies between 0.49 and 0.95 V over the corners.
     - npn_vce project row at every corner
