* output_mirror: 1:1 wide-swing pmos cascode mirror from s to out

.subckt output_mirror in out vcasp vdd

* same devices as the ota load, so one vcasp serves both
xpti pi in vdd vdd sg13_hv_pmos w=40u l=1u as=16p ad=16p ps=80.8u pd=80.8u
xpto po in vdd vdd sg13_hv_pmos w=40u l=1u as=16p ad=16p ps=80.8u pd=80.8u
xpci in vcasp pi vdd sg13_hv_pmos w=20u l=0.5u as=8p ad=8p ps=40.8u pd=40.8u
xpco out vcasp po vdd sg13_hv_pmos w=20u l=0.5u as=8p ad=8p ps=40.8u pd=40.8u

.ends output_mirror
