* bench fixture of the dc and ac testbenches

vdd vdd 0 {vdd}
xdut iac icomp iff ib ibias out vdd 0 lunmd

* bench currents come from ground, so i(vdd) is the block's own supply current
iib 0 ib 2.5u
iibias 0 ibias 10u
.include benches/source_impedance.spice
