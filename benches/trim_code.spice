* trim code pins, static levels at vdd or vss, offset binary with bit 0 the lsb

.param t21code=64 t32code=64 gaincode=128

* the levels follow the supply, as fuse outputs would during a supply ramp
et21_0 t21_0 0 vdd 0 {floor(t21code/1) - 2*floor(t21code/2)}
et21_1 t21_1 0 vdd 0 {floor(t21code/2) - 2*floor(t21code/4)}
et21_2 t21_2 0 vdd 0 {floor(t21code/4) - 2*floor(t21code/8)}
et21_3 t21_3 0 vdd 0 {floor(t21code/8) - 2*floor(t21code/16)}
et21_4 t21_4 0 vdd 0 {floor(t21code/16) - 2*floor(t21code/32)}
et21_5 t21_5 0 vdd 0 {floor(t21code/32) - 2*floor(t21code/64)}
et21_6 t21_6 0 vdd 0 {floor(t21code/64) - 2*floor(t21code/128)}
et32_0 t32_0 0 vdd 0 {floor(t32code/1) - 2*floor(t32code/2)}
et32_1 t32_1 0 vdd 0 {floor(t32code/2) - 2*floor(t32code/4)}
et32_2 t32_2 0 vdd 0 {floor(t32code/4) - 2*floor(t32code/8)}
et32_3 t32_3 0 vdd 0 {floor(t32code/8) - 2*floor(t32code/16)}
et32_4 t32_4 0 vdd 0 {floor(t32code/16) - 2*floor(t32code/32)}
et32_5 t32_5 0 vdd 0 {floor(t32code/32) - 2*floor(t32code/64)}
et32_6 t32_6 0 vdd 0 {floor(t32code/64) - 2*floor(t32code/128)}
egain_0 gain_0 0 vdd 0 {floor(gaincode/1) - 2*floor(gaincode/2)}
egain_1 gain_1 0 vdd 0 {floor(gaincode/2) - 2*floor(gaincode/4)}
egain_2 gain_2 0 vdd 0 {floor(gaincode/4) - 2*floor(gaincode/8)}
egain_3 gain_3 0 vdd 0 {floor(gaincode/8) - 2*floor(gaincode/16)}
egain_4 gain_4 0 vdd 0 {floor(gaincode/16) - 2*floor(gaincode/32)}
egain_5 gain_5 0 vdd 0 {floor(gaincode/32) - 2*floor(gaincode/64)}
egain_6 gain_6 0 vdd 0 {floor(gaincode/64) - 2*floor(gaincode/128)}
egain_7 gain_7 0 vdd 0 {floor(gaincode/128) - 2*floor(gaincode/256)}
