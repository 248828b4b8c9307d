* rough dflat_1 study schematic

.subckt dflat_study d clk q vdd vss

* input inverter
XM1 db d vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
XM2 db d vdd vdd sg13_hv_pmos w=1.5u l=0.45u ng=1

* set branch
XM3 sb clk vdd vdd sg13_hv_pmos w=0.5u l=0.45u ng=1
XM4 sb d sm vss sg13_hv_nmos w=0.3u l=0.45u ng=1
XM5 sm clk vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1
* ideal 45 fF filter capacitor in place of the thick-oxide mos capacitor
CS sb vss 45f

* reset branch
XM6 rb clk vdd vdd sg13_hv_pmos w=0.5u l=0.45u ng=1
XM7 rb db rm vss sg13_hv_nmos w=0.3u l=0.45u ng=1
XM8 rm clk vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1
CR rb vss 45f

* quantizer
XM9 qi sb vdd vdd sg13_hv_pmos w=1.0u l=0.45u ng=1
XM10 qi qbi vdd vdd sg13_hv_pmos w=1.0u l=0.45u ng=1
XM11 qi sb qm vss sg13_hv_nmos w=1.0u l=0.45u ng=1
XM12 qm qbi vss vss sg13_hv_nmos w=1.0u l=0.45u ng=1
XM13 qbi rb vdd vdd sg13_hv_pmos w=1.0u l=0.45u ng=1
XM14 qbi qi vdd vdd sg13_hv_pmos w=1.0u l=0.45u ng=1
XM15 qbi rb qbm vss sg13_hv_nmos w=1.0u l=0.45u ng=1
XM16 qbm qi vss vss sg13_hv_nmos w=1.0u l=0.45u ng=1

* output inverter
XM17 q qbi vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
XM18 q qbi vdd vdd sg13_hv_pmos w=1.5u l=0.45u ng=1

.ends dflat_study
