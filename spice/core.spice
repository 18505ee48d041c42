* Eldtick core: the five analog blocks
.subckt core VDD VSS IREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 RST_N PH_CHG PH_SHR PH_DIS CKV
xmirror VDD VSS IREF VREF IC tail fold floor rail replica RST_N mirror
xrref VDD VSS VREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 rref
xcsw VDD VSS IC VH SW PH_CHG PH_SHR PH_DIS csw
xamp VDD VSS VH VREF VCTL RST_N tail fold replica amp
xvco VDD VSS VCTL floor rail CKV vco
.ends core
