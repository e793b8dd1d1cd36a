* clamp: takes the i_ac in excess of I_FF out of xo before xb saturates the pairs

.subckt clamp xo xb vclamp vcasn vbn vbp vdd vss

* pair against vclamp
* qk stays off while xb is within the 75 mV of vref that x = 0.8 needs at 125 C
xqk ck xb ek vss npn13G2 Nx=1 selft=0
xqr cr vclamp ek vss npn13G2 Nx=1 selft=0

* qk's collector cascoded as in the ota, to hold V_CE below 1.5 V
xnk xo vcasn ck vss sg13_hv_nmos w=10u l=0.5u as=4p ad=4p ps=20.8u pd=20.8u

* ek sits about 0.4 V above the ota tails, where a cascode on vcasn would leave qr near
* saturation. Its collector is clamped one pmos v_sg above ek instead, like the follower's.
* 30 uA in, the part that qr does not take leaves through the clamp
xpk cr vbp vdd vdd sg13_hv_pmos w=30u l=2u as=12p ad=12p ps=60.8u pd=60.8u
xpq vss ek cr cr sg13_hv_pmos w=30u l=1u as=12p ad=12p ps=60.8u pd=60.8u

* 25 uA tail, above the 20 uA excess of 1.5 I_FF at I_FF = 40 uA
xnt ek vbn vss vss sg13_hv_nmos w=50u l=2u as=20p ad=20p ps=100.8u pd=100.8u


.ends clamp
