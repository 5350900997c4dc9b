v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=rx}
C {iopin.sym} -300 30 0 0 {name=p2 lab=inn}
C {iopin.sym} -300 60 0 0 {name=p3 lab=out}
C {ipin.sym} -300 90 0 0 {name=p4 lab=g0}
C {ipin.sym} -300 120 0 0 {name=p5 lab=g1}
C {iopin.sym} -300 150 0 0 {name=p6 lab=vdd}
C {iopin.sym} -300 180 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=CS model=cap_mim_m3_1 W=15.8 L=15.8 MF=42 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l1 sig_type=std_logic lab=inn}
C {lab_pin.sym} 0 30 0 1 {name=l2 sig_type=std_logic lab=rx}
T {C_S, 42 units centre the gain codes} 60 40 0 0 0.2 0.2 {}
T {top plate (c0) on inn, metal3 plate (c1) on rx: the 0.23 pF from the metal3 plates to the substrate is held by the 2.5 nF transducer} 60 60 0 0 0.2 0.2 {}
T {INPUT CAPACITOR} -40 -80 0 0 0.3 0.3 {layer=4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 180 0 0 {name=CF0 model=cap_mim_m3_1 W=15.8 L=15.8 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 150 0 1 {name=l3 sig_type=std_logic lab=inn}
C {lab_pin.sym} 0 210 0 1 {name=l4 sig_type=std_logic lab=out}
T {C_u, always in} 60 220 0 0 0.2 0.2 {}
T {top plates on inn, metal3 plates on the switched side} 60 240 0 0 0.2 0.2 {}
T {FEEDBACK CAPACITORS} -40 100 0 0 0.3 0.3 {layer=4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 360 0 0 {name=CF1 model=cap_mim_m3_1 W=15.8 L=15.8 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 330 0 1 {name=l5 sig_type=std_logic lab=inn}
C {lab_pin.sym} 0 390 0 1 {name=l6 sig_type=std_logic lab=f1}
T {C_u on g0} 60 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 540 0 0 {name=CF2 model=cap_mim_m3_1 W=15.8 L=15.8 MF=2 spiceprefix=X}
C {lab_pin.sym} 0 510 0 1 {name=l7 sig_type=std_logic lab=inn}
C {lab_pin.sym} 0 570 0 1 {name=l8 sig_type=std_logic lab=f2}
T {2 C_u on g1} 60 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 720 0 0 {name=S1N W=8 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 690 0 1 {name=l9 sig_type=std_logic lab=f1}
C {lab_pin.sym} -20 720 0 0 {name=l10 sig_type=std_logic lab=g0}
C {lab_pin.sym} 20 750 0 1 {name=l11 sig_type=std_logic lab=out}
C {lab_pin.sym} 20 720 0 1 {name=l12 sig_type=std_logic lab=vss}
T {150 ohm with its pmos at 0.9 V} 60 760 0 0 0.2 0.2 {}
T {G0 SWITCHES} -40 640 0 0 0.3 0.3 {layer=4}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 900 0 0 {name=S1P W=16 L=0.35 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 930 0 1 {name=l13 sig_type=std_logic lab=f1}
C {lab_pin.sym} -20 900 0 0 {name=l14 sig_type=std_logic lab=g0b}
C {lab_pin.sym} 20 870 0 1 {name=l15 sig_type=std_logic lab=out}
C {lab_pin.sym} 20 900 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {150 ohm with its nmos at 0.9 V} 60 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 0 0 0 {name=P1N W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 -30 0 1 {name=l17 sig_type=std_logic lab=f1}
C {lab_pin.sym} 340 0 0 0 {name=l18 sig_type=std_logic lab=g0b}
C {lab_pin.sym} 380 30 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 0 0 1 {name=l20 sig_type=std_logic lab=vss}
T {parks the plate at vss, 0.2 uVrms at the input} 420 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 360 360 0 0 {name=S2N W=16 L=0.15 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 330 0 1 {name=l25 sig_type=std_logic lab=f2}
C {lab_pin.sym} 340 360 0 0 {name=l26 sig_type=std_logic lab=g1}
C {lab_pin.sym} 380 390 0 1 {name=l27 sig_type=std_logic lab=out}
C {lab_pin.sym} 380 360 0 1 {name=l28 sig_type=std_logic lab=vss}
T {75 ohm with its pmos, twice the load} 420 400 0 0 0.2 0.2 {}
T {G1 SWITCHES} 320 280 0 0 0.3 0.3 {layer=4}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 360 540 0 0 {name=S2P W=32 L=0.35 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 570 0 1 {name=l29 sig_type=std_logic lab=f2}
C {lab_pin.sym} 340 540 0 0 {name=l30 sig_type=std_logic lab=g1b}
C {lab_pin.sym} 380 510 0 1 {name=l31 sig_type=std_logic lab=out}
C {lab_pin.sym} 380 540 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {75 ohm with its nmos, twice the load} 420 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 720 0 0 {name=P2N W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 690 0 1 {name=l33 sig_type=std_logic lab=f2}
C {lab_pin.sym} 340 720 0 0 {name=l34 sig_type=std_logic lab=g1b}
C {lab_pin.sym} 380 750 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 720 0 1 {name=l36 sig_type=std_logic lab=vss}
T {parks the plate at vss, twice P1N for twice the plate} 420 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 0 0 0 {name=I0P W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 30 0 1 {name=l41 sig_type=std_logic lab=g0b}
C {lab_pin.sym} 700 0 0 0 {name=l42 sig_type=std_logic lab=g0}
C {lab_pin.sym} 740 -30 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 0 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {static gain bit} 780 40 0 0 0.2 0.2 {}
T {CODE INVERTERS} 680 -80 0 0 0.3 0.3 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 720 180 0 0 {name=I0N W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 150 0 1 {name=l45 sig_type=std_logic lab=g0b}
C {lab_pin.sym} 700 180 0 0 {name=l46 sig_type=std_logic lab=g0}
C {lab_pin.sym} 740 210 0 1 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 180 0 1 {name=l48 sig_type=std_logic lab=vss}
T {static gain bit} 780 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 360 0 0 {name=I1P W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 390 0 1 {name=l49 sig_type=std_logic lab=g1b}
C {lab_pin.sym} 700 360 0 0 {name=l50 sig_type=std_logic lab=g1}
C {lab_pin.sym} 740 330 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 360 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {static gain bit} 780 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 540 0 0 {name=I1N W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 510 0 1 {name=l53 sig_type=std_logic lab=g1b}
C {lab_pin.sym} 700 540 0 0 {name=l54 sig_type=std_logic lab=g1}
C {lab_pin.sym} 740 570 0 1 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 540 0 1 {name=l56 sig_type=std_logic lab=vss}
T {static gain bit} 780 580 0 0 0.2 0.2 {}
