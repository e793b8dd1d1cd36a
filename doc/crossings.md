# Crossing runs

The four sign-off corners pair the process with one supply, one temperature and one corner of
the passives and the HBT. The crossings below are the other combinations that the
specification's ranges allow and that are most likely to break a block: the fast corner hot at
the low supply, the slow corner cold at the high supply, and each MOS process corner with the
passives and the HBT at the opposite corner. They are defined in crossings/lunmd_crossings.toml
and run by `make crossings`, which CI does not run.

Each block's shortest bench is run there: dc_point for every block and the npn_vce row, mirror
for the input mirrors' copy_error row, and overload for the clamp's overload_clip and
overload_recovery rows. Every leaf cell is its merged extraction, as in the sign-off runs, and
only the wire loads between the cells are estimated.

| Crossing | Process | vdd (V) | Temp (C) | Passives, HBT |
|---|---|---|---|---|
| ff_low | ff | 3.0 | 125 | bcs |
| ss_high | ss | 3.6 | -40 | wcs |
| ss_bcs | ss | 3.0 | -40 | bcs |
| ss_hot_bcs | ss | 3.0 | 125 | bcs |
| ff_wcs | ff | 3.6 | 125 | wcs |

## Results

From `make crossings` (signoff run crossings/lunmd_crossings.toml) of 2026-12-25, report of
15:16 UTC, on the circuits of the commit that resized the line input's standing current sink,
with every leaf cell drawn and its extraction simulated. The run ended in SIGNOFF PASS: every
row was met at every crossing, and no bench took its operating point from ngspice's transient
fallback.

| Row | Limit | ff_low | ss_high | ss_bcs | ss_hot_bcs | ff_wcs |
|---|---|---|---|---|---|---|
| function (uA) | 3.68 to 4.32 | 3.995 | 3.990 | 3.990 | 3.990 | 4.013 |
| npn_vce (V), lowest and highest | 0.4 to 1.5 | 0.46 to 0.68 | 0.62 to 0.95 | 0.49 to 0.90 | 0.46 to 0.67 | 0.57 to 0.73 |
| copy_error (%) | at most 0.2 | 0.081 | 0.145 | 0.143 | 0.070 | 0.104 |
| overload_clip (uA) | 9.5 to 10.5 | 9.975 | 9.964 | 9.976 | 9.974 | 9.943 |
| overload_recovery (us) | at most 10 | 0.053 | 0.043 | 0.030 | 0.054 | 0.067 |

dc_point also prints the headroom of s below vdd at 4 uA out and near zero output, and the
emitter margin of ota1 at I_FF = 40 uA above the 0.5 V that its tail sink needs.

| Figure | ff_low | ss_high | ss_bcs | ss_hot_bcs | ff_wcs |
|---|---|---|---|---|---|
| headroom (V) | 0.530 | 0.829 | 0.828 | 0.630 | 0.531 |
| headroom_low (V) | 0.425 | 0.758 | 0.757 | 0.521 | 0.427 |
| emitter_margin_mv | 69 | 169 | 45 | 158 | 185 |

The smallest margins are the emitter margin and the copy error at ss_bcs, the slow MOS corner
with fast passives and HBT, and the copy error at ss_high. All stay inside what the tail sink
and the copy_error row need, so no block was changed for the crossings.
