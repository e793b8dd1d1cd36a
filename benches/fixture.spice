* bench fixture of the dc and ac testbenches: the block and a bench current source at iac
.include benches/bench_dut.spice
.include benches/iac_source.spice
