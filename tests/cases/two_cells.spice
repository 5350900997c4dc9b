.subckt pair a b y z vdd vss
X1 a tie_hi vss vss vdd vdd a_n pair__nand2_1
X2 a_n b vss vss vdd vdd y pair__nor2_1
X3 a a_n vss vss vdd vdd z pair__nand2_1
Xtie vss vss vdd vdd tie_hi tie_lo pair__conb_1
* estimated wiring capacitance, from the liberty's default wire-load model by fanout
Cwire1 a vss 1.5e-15
Cwire2 a_n vss 1.5e-15
Cwire3 b vss 1e-15
Cwire4 tie_hi vss 1e-15
Cwire5 y vss 1e-15
Cwire6 z vss 1e-15
.ends pair

* CELLS
* the kit's cells, renamed, with junction areas added
.subckt pair__conb_1 VGND VNB VPB VPWR HI LO
XR0 VGND LO sky130_fd_pr__res_generic_po w=480000u l=45000u
XR1 HI VPWR sky130_fd_pr__res_generic_po w=480000u l=45000u
.ends
.subckt pair__nand2_1 A B VGND VNB VPB VPWR Y
X0 Y A a_113_47# VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u ad=0.1885 as=0.1885 pd=1.88 ps=1.88
X1 a_113_47# B VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u ad=0.1885 as=0.1885 pd=1.88 ps=1.88
X2 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u ad=0.29 as=0.29 pd=2.58 ps=2.58
X3 VPWR B Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
.subckt pair__nor2_1 A B VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=0.65u l=0.15u ad=0.2 as=0.2 pd=2 ps=2
X1 a_109_297# A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u ad=0.29 as=0.29 pd=2.58 ps=2.58
X2 Y B a_109_297# VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u ad=0.29 as=0.29 pd=2.58 ps=2.58
X3 Y B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65u l=0.15u ad=0.1885 as=0.1885 pd=1.88 ps=1.88
.ends
