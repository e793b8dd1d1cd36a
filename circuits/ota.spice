* ota: npn13G2 quad pair under a wide-swing pmos cascode load
* sources current from out when inp is above inn

.subckt ota inp inn out tail vcasn vcasp vdd vss

* quad pair, A B / B A
xqa1 ca inp tail vss npn13G2 Nx=1 selft=0
xqb1 cb inn tail vss npn13G2 Nx=1 selft=0
xqb2 cb inn tail vss npn13G2 Nx=1 selft=0
xqa2 ca inp tail vss npn13G2 Nx=1 selft=0

* collector cascodes keep V_CE near V_BE + 0.1 V
xnca da vcasn ca vss sg13_hv_nmos w=10u l=0.5u as=4p ad=4p ps=20.8u pd=20.8u
xncb out vcasn cb vss sg13_hv_nmos w=10u l=0.5u as=4p ad=4p ps=20.8u pd=20.8u

* load, diode on the inp side
* w/l 40 for a low V_SD,sat at the 20 uA a side of I_FF = 40 uA
xpta pa da vdd vdd sg13_hv_pmos w=40u l=1u as=16p ad=16p ps=80.8u pd=80.8u
xptb pb da vdd vdd sg13_hv_pmos w=40u l=1u as=16p ad=16p ps=80.8u pd=80.8u
xpca da vcasp pa vdd sg13_hv_pmos w=20u l=0.5u as=8p ad=8p ps=40.8u pd=40.8u
xpcb out vcasp pb vdd sg13_hv_pmos w=20u l=0.5u as=8p ad=8p ps=40.8u pd=40.8u

.ends ota
