* source impedance of a bench current into iac, 50 MOhm and 0.5 pF as every input's
riac iac 0 50meg
ciac iac 0 0.5p
