* test case for tools/merge_fingers.py: three fingers of one device, one of them drawn
* with drain and source swapped, one shorted dummy, one single device and two capacitors
.subckt pair A B G VSS
X0 A G B VSS sg13_hv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=1u pre_layout=0
X1 B G A VSS sg13_hv_nmos ad=3p pd=8u as=5p ps=12u w=2u l=1u pre_layout=0
X2 A G B VSS sg13_hv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=1u pre_layout=0
X3 VSS VSS VSS VSS sg13_hv_nmos ad=9p pd=9u as=9p ps=9u w=2u l=1u pre_layout=0
X4 A G B VSS sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=0.5u pre_layout=0
Cw0 A B 1.5e-16
Cw1 G VSS 2e-15
.ends pair
