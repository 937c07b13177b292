* test case for model/model_bench.py: node X split over two capacitor arrays
XC2P XP VSS cap_cmim w=87u l=87u
XC2Q XP VSS cap_cmim w=40u l=40u
XC2N XN VSS cap_cmim w=87u l=87u
XC1P OUTP VSS cap_cmim w=57u l=57u
XC1N OUTN VSS cap_cmim w=57u l=57u
CWXP XP VSS 40f
CWYP OUTP VSS 40f
