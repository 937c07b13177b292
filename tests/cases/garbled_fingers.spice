* test case for tools/merge_fingers.py: a resistor line that the script does not read
.subckt pair A B G VSS
X0 A G B VSS sg13_hv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=1u
R1 A B 1k
.ends pair
