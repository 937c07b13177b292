* gc_master calibration master

.subckt gc_master VDDA VSS EN CALON PRESET CHOP SWAP STROBE VCM T1P T1N T2P T2N XP XN YP YN
+ IX IB IY VCASN VCASP ICM CMPOUT ENB0

* core M, on C_M during the search and in the gm_B place after it
XM VDDA VSS EN MIP MIN MOP MON IX IB IY VCASN VCASP GPM1 GPM2 GNM1 GNM2 gc_ota

* preset, step, chopper and swap
XSW VDDA VSS EN PRESET CHOP SWAP VCM T1P T1N T2P T2N MIP MIN MOP MON CMP CMN XP XN YP YN ENB0
+ gc_calsw

* common mode on the core side of the output chopper, so its offset current is chopped too
XCM VDDA VSS CALON MOP MON VCM ICM gc_cmfb

* C_M, 12.2 pF a side: the plan's 13.3 pF less 8% to absorb the typical shift of the filter
* against the master, less the comparator's 0.19 pF input on each plate
XCMP CMP VSS cap_cmim w=90.2u l=90.2u
XCMN CMN VSS cap_cmim w=90.2u l=90.2u

* sign of CMP - CMN at the end of the integration
XCP VDDA VSS CALON STROBE CMP CMN CMPOUT gc_comp

* estimated wiring of the plates and the core outputs
CWCP CMP VSS 30f
CWCN CMN VSS 30f
CWOP MOP VSS 20f
CWON MON VSS 20f

.ends gc_master
