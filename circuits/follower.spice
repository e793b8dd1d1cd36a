* follower: level shift from xo down to xb, and compensation at xo

.subckt follower xo xb vbn vbp vcasm vdd vss

xqf cf xo xb vss npn13G2 Nx=1 selft=0

* collector clamped one pmos v_sg above the emitter
* the clamp's gate is on xb itself rather than on a level from vref, because xb sits near
* 0 V for up to a microsecond while the bias comes up
* 10 uA in, about 5 uA to the npn and 5 uA to the clamp
xpf cf vbp vdd vdd sg13_hv_pmos w=10u l=2u as=4p ad=4p ps=20.8u pd=20.8u
xpc vss xb cf cf sg13_hv_pmos w=10u l=1u as=4p ad=4p ps=20.8u pd=20.8u

* 5 uA sink, half of the bias diode
xns sn vbn vss vss sg13_hv_nmos w=10u l=2u as=4p ad=4p ps=20.8u pd=20.8u
xnsc xb vcasm sn vss sg13_hv_nmos w=10u l=1u as=4p ad=4p ps=20.8u pd=20.8u


* dominant pole of the ota1 loop
* 2.10 pF: 1.64 pF for the loop, and 0.46 pF for the bench's 0.5 pF that moved from xo to the
* line input's pin, so the xo capacitance and the phase margin keep their signed-off values
xcc xo vss cap_cmim w=37.35u l=37.35u

.ends follower
