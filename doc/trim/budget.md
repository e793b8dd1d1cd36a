# Trimmed residual by device group

Runs in build/budget, 20 mismatch samples a group at tt, each group's devices with mismatch and every other device at mm_ok = 0. The trim bench (benches/trim.py --trimmed-only) finds the codes at 27 C and holds them at -40 and 125 C, and the temp columns give the worse end. Errors are in uA. Report of 2026-12-25 16:18 UTC, made by:

    python3 scripts/budget.py trim-report --group line_input --group ota_mos --group ota_npn --group input_mirror --group trim_cells --group output_mirror --group trim_resistors --group rest --samples 20

| Group | 27 C mean | 27 C sigma | 27 C mean + 3 sigma | temp mean | temp sigma | temp mean + 3 sigma | gain code sigma | worst THD (%) | codes in range | run (min) |
|---|---|---|---|---|---|---|---|---|---|---|
| line input | 0.067 | 0.0340 | 0.169 | 0.098 | 0.0469 | 0.238 | 12.8 | 0.095 | 20 of 20 | 13.8 |
| MOS of the otas | 0.083 | 0.0308 | 0.175 | 0.113 | 0.0516 | 0.268 | 2.4 | 0.311 | 20 of 20 | 8.6 |
| npn of the three otas | 0.064 | 0.0115 | 0.099 | 0.078 | 0.0132 | 0.118 | 0.9 | 0.083 | 20 of 20 | 8.0 |
| input mirror | 0.064 | 0.0132 | 0.104 | 0.084 | 0.0205 | 0.146 | 9.7 | 0.105 | 20 of 20 | 6.9 |
| offset DACs, gain DAC and trim bias | 0.067 | 0.0087 | 0.093 | 0.079 | 0.0102 | 0.109 | 3.0 | 0.075 | 20 of 20 | 7.2 |
| output mirror | 0.070 | 0.0099 | 0.099 | 0.086 | 0.0084 | 0.111 | 5.5 | 0.128 | 20 of 20 | 7.6 |
| trim resistors | 0.062 | 0.0080 | 0.087 | 0.075 | 0.0078 | 0.098 | 0.9 | 0.077 | 20 of 20 | 7.1 |
| follower, clamp and bias | 0.076 | 0.0002 | 0.076 | 0.087 | 0.0003 | 0.088 | 0.0 | 0.072 | 20 of 20 | 6.7 |
| root sum of the groups | | 0.0515 | | | 0.0754 | | 17.4 | | | 65.9 |

A device at mm_ok = 0 draws no random number, so the groups do not share samples and only their variances add up. The sigma of one group is known to about 16 % (1/sqrt(2(N - 1)) for N = 20). Outside its own group, each rppd (bias string and trim resistors) sits at a fixed one-sigma shift, which moves the means and adds no spread.
