# Crossing runs

The four sign-off corners pair the process with one supply, one temperature and one corner of
the passives and the HBT. The crossings below are the other combinations that the
specification's ranges allow and that are most likely to break a block: the fast corner hot at
the low supply, the slow corner cold at the high supply, and each MOS process corner with the
passives and the HBT at the opposite corner. They are defined in crossings/lunmd_crossings.toml
and run by `make crossings`, which CI does not run.

Each block's shortest bench is run there: dc_point for every block and the npn_vce row, mirror
for the input mirrors' copy_error row, and overload for the clamp's overload_clip and
overload_recovery rows. The ota is the extracted cell in all three instances, the other blocks
are schematics with estimated wire loads.

| Crossing | Process | vdd (V) | Temp (C) | Passives, HBT |
|---|---|---|---|---|
| ff_low | ff | 3.0 | 125 | bcs |
| ss_high | ss | 3.6 | -40 | wcs |
| ss_bcs | ss | 3.0 | -40 | bcs |
| ss_hot_bcs | ss | 3.0 | 125 | bcs |
| ff_wcs | ff | 3.6 | 125 | wcs |

## Results

From `make crossings` of 2026-12-24 on the circuits of the commit that added this file. The run
ended in SIGNOFF PASS: every row was met at every crossing, and no bench took its operating
point from ngspice's transient fallback.

| Row | Limit | ff_low | ss_high | ss_bcs | ss_hot_bcs | ff_wcs |
|---|---|---|---|---|---|---|
| function (uA) | 3.68 to 4.32 | 3.984 | 3.980 | 3.983 | 3.983 | 3.978 |
| npn_vce (V), lowest and highest | 0.4 to 1.5 | 0.48 to 0.70 | 0.63 to 0.95 | 0.51 to 0.91 | 0.48 to 0.70 | 0.60 to 0.75 |
| copy_error (%) | at most 0.2 | 0.050 | 0.059 | 0.118 | 0.024 | 0.072 |
| overload_clip (uA) | 9.5 to 10.5 | 9.991 | 9.983 | 9.990 | 9.988 | 9.967 |
| overload_recovery (us) | at most 10 | 0.018 | 0.017 | 0.003 | 0.019 | 0.034 |

dc_point also prints the headroom of s below vdd at 4 uA out and near zero output, and the
emitter margin of ota1 at I_FF = 40 uA above the 0.5 V that its tail sink needs.

| Figure | ff_low | ss_high | ss_bcs | ss_hot_bcs | ff_wcs |
|---|---|---|---|---|---|
| headroom (V) | 0.517 | 0.815 | 0.815 | 0.621 | 0.518 |
| headroom_low (V) | 0.414 | 0.745 | 0.744 | 0.512 | 0.415 |
| emitter_margin_mv | 70 | 170 | 49 | 160 | 181 |

The smallest margins are the emitter margin and the copy error at ss_bcs, the slow MOS corner
with fast passives and HBT. Both stay inside what the tail sink and the copy_error row need, so
no block was changed for the crossings.
