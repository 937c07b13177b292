* gc_analog analog top

.subckt gc_analog VDDA VDDD VSS VREF EN INP INN OUTP OUTN VCM
+ CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 PRESET CHOP STROBE SWAP CALON CMP RDY

* logic to VDDA levels
XLEN VDDD VDDA VSS EN ENH gc_lsup
XLB5 VDDD VDDA VSS CODE5 B5 gc_lsup
XLB4 VDDD VDDA VSS CODE4 B4 gc_lsup
XLB3 VDDD VDDA VSS CODE3 B3 gc_lsup
XLB2 VDDD VDDA VSS CODE2 B2 gc_lsup
XLB1 VDDD VDDA VSS CODE1 B1 gc_lsup
XLB0 VDDD VDDA VSS CODE0 B0 gc_lsup
XLPR VDDD VDDA VSS PRESET PRESETH gc_lsup
XLCH VDDD VDDA VSS CHOP CHOPH gc_lsup
XLST VDDD VDDA VSS STROBE STROBEH gc_lsup
XLSW VDDD VDDA VSS SWAP SWAPH gc_lsup
XLCO VDDD VDDA VSS CALON CALONH gc_lsup

* comparator result and ready flag back to VDDD
XLCM VDDD VDDA VSS CMPH CMP gc_lsdn
XLRD VDDD VDDA VSS RDYH RDY gc_lsdn

* references and bias
XDIV VREF VSS VCM T1P T1N T2P T2N gc_divider
XBIAS VDDA VSS ENH IBA IBB IBM IBC IYA IYB IYM IYC VCASN VCASP ICMX ICMY ICMM IREF gc_bias
XDAC VDDA VSS ENH IREF B5 B4 B3 B2 B1 B0 IXA IXB IXM IXC gc_idac

* bias running and VCM in its window
XRDY VDDA VSS ENH VCASN VCASP VCM RDYH gc_ready

* filter, with core B0 on until core M takes its place
XF VDDA VSS ENH ENB0 INP INN OUTP OUTN XP XN IXA IXB IXC IBA IBB IBC IYA IYB IYC
+ VCASN VCASP ICMX ICMY VCM gc_biquad

* master, which takes the gm_B place after the search
XMS VDDA VSS ENH CALONH PRESETH CHOPH SWAPH STROBEH VCM T1P T1N T2P T2N XP XN OUTP OUTN
+ IXM IBM IYM VCASN VCASP ICMM CMPH ENB0 gc_master

* estimated wiring of the bias and DAC lines across the core
CWIXA IXA VSS 50f
CWIXB IXB VSS 50f
CWIXM IXM VSS 50f
CWIXC IXC VSS 50f
CWCN VCASN VSS 100f
CWCP VCASP VSS 100f

.ends gc_analog
