* DFLAT_1, Q takes the level that D held over the CLK high window
.subckt DFLAT_1 D CLK Q VDD VSS
* input buffer: the branches see sharp DB and DI edges whatever the slew of D
XNI DB D VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
XPI DB D VDD VDD sg13_hv_pmos w=3.0u l=0.45u ng=1 m=1
XND DI DB VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
XPD DI DB VDD VDD sg13_hv_pmos w=1.5u l=0.45u ng=1 m=1
* clock buffer: CLKI times the branches, and CLKH, taken after it, holds the quantizer only once the window has closed
XNH CLKB CLK VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
XPH CLKB CLK VDD VDD sg13_hv_pmos w=1.5u l=0.45u ng=1 m=1
XNC CLKI CLKB VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
XPC CLKI CLKB VDD VDD sg13_hv_pmos w=3.0u l=0.45u ng=1 m=1
XNK CLKH CLKI VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
XPK CLKH CLKI VDD VDD sg13_hv_pmos w=1.5u l=0.45u ng=1 m=1
* set branch: precharge, stack of DI over CLKI, filter capacitor, keeper gated by RB
XPS SB CLKI VDD VDD sg13_hv_pmos w=0.5u l=0.45u ng=1 m=1
XNS1 SB DI XS VSS sg13_hv_nmos w=0.3u l=0.7u ng=1 m=1
XNS2 XS CLKI VSS VSS sg13_hv_nmos w=0.3u l=0.7u ng=1 m=1
XCS VSS SB VSS VSS sg13_hv_nmos w=4.5u l=2.0u ng=1 m=1
XKS SB RB VDD VDD sg13_hv_pmos w=0.3u l=2.0u ng=1 m=1
* reset branch
XPR RB CLKI VDD VDD sg13_hv_pmos w=0.5u l=0.45u ng=1 m=1
XNR1 RB DB XR VSS sg13_hv_nmos w=0.3u l=0.7u ng=1 m=1
XNR2 XR CLKI VSS VSS sg13_hv_nmos w=0.3u l=0.7u ng=1 m=1
XCR VSS RB VSS VSS sg13_hv_nmos w=4.5u l=2.0u ng=1 m=1
XKR RB SB VDD VDD sg13_hv_pmos w=0.3u l=2.0u ng=1 m=1
* quantizer: NAND2 pair, strong pull-ups so that a line flips it well above VDD/2
XP1A SQ SB VDD VDD sg13_hv_pmos w=9.8u l=0.45u ng=4 m=1
XP1B SQ RQ VDD VDD sg13_hv_pmos w=2.45u l=0.45u ng=1 m=1
XN1A SQ SB N1 VSS sg13_hv_nmos w=0.3u l=0.5u ng=1 m=1
XN1B N1 RQ VSS VSS sg13_hv_nmos w=0.3u l=0.5u ng=1 m=1
XP2A RQ RB VDD VDD sg13_hv_pmos w=9.8u l=0.45u ng=4 m=1
XP2B RQ SQ VDD VDD sg13_hv_pmos w=2.45u l=0.45u ng=1 m=1
XN2A RQ RB N2 VSS sg13_hv_nmos w=0.3u l=0.5u ng=1 m=1
XN2B N2 SQ VSS VSS sg13_hv_nmos w=0.3u l=0.5u ng=1 m=1
* hold-phase pull-downs: CLKH turns them on only while CLK is low, so the quantizer's decision in the window keeps its threshold
XN1C SQ RQ N3 VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
XN1D N3 CLKH VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
XN2C RQ SQ N4 VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
XN2D N4 CLKH VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
* output inverter
XNO Q RQ VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
XPO Q RQ VDD VDD sg13_hv_pmos w=3.0u l=0.45u ng=2 m=1
.ends DFLAT_1
