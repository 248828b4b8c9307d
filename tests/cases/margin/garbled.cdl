.subckt DFLAT_1 D CLK Q VDD VSS
XN0 Q D VSS VSS sg13_hv_nmos w=1.0u l=
.ends DFLAT_1
