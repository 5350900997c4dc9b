v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=in}
C {opin.sym} -300 30 0 0 {name=p2 lab=out}
C {iopin.sym} -300 60 0 0 {name=p3 lab=vdd}
C {iopin.sym} -300 90 0 0 {name=p4 lab=vdd5}
C {iopin.sym} -300 120 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 W=0.5 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=in_n}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {long channel for low leakage} 60 40 0 0 0.2 0.2 {}
T {INPUT INVERTER} -40 -80 0 0 0.3 0.3 {layer=4}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 180 0 0 {name=M2 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 210 0 1 {name=l5 sig_type=std_logic lab=in_n}
C {lab_pin.sym} -20 180 0 0 {name=l6 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 150 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 180 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {high Vt, in is high in power-down} 60 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 360 0 0 {name=M3 W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 330 0 1 {name=l9 sig_type=std_logic lab=set_n}
C {lab_pin.sym} -20 360 0 0 {name=l10 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 390 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 360 0 1 {name=l12 sig_type=std_logic lab=vss}
T {overpowers XM5 at 1.62 V gate drive} 60 400 0 0 0.2 0.2 {}
T {CROSS-COUPLED STAGE} -40 280 0 0 0.3 0.3 {layer=4}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 540 0 0 {name=M4 W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 510 0 1 {name=l13 sig_type=std_logic lab=set}
C {lab_pin.sym} -20 540 0 0 {name=l14 sig_type=std_logic lab=in_n}
C {lab_pin.sym} 20 570 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 540 0 1 {name=l16 sig_type=std_logic lab=vss}
T {overpowers XM6 at 1.62 V gate drive} 60 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 720 0 0 {name=M5 W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 750 0 1 {name=l17 sig_type=std_logic lab=set_n}
C {lab_pin.sym} -20 720 0 0 {name=l18 sig_type=std_logic lab=set}
C {lab_pin.sym} 20 690 0 1 {name=l19 sig_type=std_logic lab=vgh}
C {lab_pin.sym} 20 720 0 1 {name=l20 sig_type=std_logic lab=vgh}
T {weak load so the pull-down wins} 60 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 900 0 0 {name=M6 W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 930 0 1 {name=l21 sig_type=std_logic lab=set}
C {lab_pin.sym} -20 900 0 0 {name=l22 sig_type=std_logic lab=set_n}
C {lab_pin.sym} 20 870 0 1 {name=l23 sig_type=std_logic lab=vgh}
C {lab_pin.sym} 20 900 0 1 {name=l24 sig_type=std_logic lab=vgh}
T {weak load so the pull-down wins} 60 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 360 0 0 0 {name=M7 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 380 -30 0 1 {name=l25 sig_type=std_logic lab=drive}
C {lab_pin.sym} 340 0 0 0 {name=l26 sig_type=std_logic lab=set}
C {lab_pin.sym} 380 30 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 0 0 1 {name=l28 sig_type=std_logic lab=vss}
T {light load on the latch node} 420 40 0 0 0.2 0.2 {}
T {OUTPUT DRIVER} 320 -80 0 0 0.3 0.3 {layer=4}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 360 180 0 0 {name=M8 W=5 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 380 210 0 1 {name=l29 sig_type=std_logic lab=drive}
C {lab_pin.sym} 340 180 0 0 {name=l30 sig_type=std_logic lab=set}
C {lab_pin.sym} 380 150 0 1 {name=l31 sig_type=std_logic lab=vgh}
C {lab_pin.sym} 380 180 0 1 {name=l32 sig_type=std_logic lab=vgh}
T {light load on the latch node} 420 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 360 360 0 0 {name=M9 W=10 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 380 330 0 1 {name=l33 sig_type=std_logic lab=out}
C {lab_pin.sym} 340 360 0 0 {name=l34 sig_type=std_logic lab=drive}
C {lab_pin.sym} 380 390 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 360 0 1 {name=l36 sig_type=std_logic lab=vss}
T {fall under 10 ns into 2 pF} 420 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 360 540 0 0 {name=M10 W=25 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 380 570 0 1 {name=l37 sig_type=std_logic lab=out}
C {lab_pin.sym} 340 540 0 0 {name=l38 sig_type=std_logic lab=drive}
C {lab_pin.sym} 380 510 0 1 {name=l39 sig_type=std_logic lab=vgh}
C {lab_pin.sym} 380 540 0 1 {name=l40 sig_type=std_logic lab=vgh}
T {rise in 8 to 10 ns into the pair, through XM11} 420 580 0 0 0.2 0.2 {}
T {GATE LEVEL} 1360 -80 0 0 0.3 0.3 {layer=4}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 0 0 0 {name=M11 W=50 L=0.5 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l41 sig_type=std_logic lab=vdd5}
C {lab_pin.sym} 1380 0 0 0 {name=l42 sig_type=std_logic lab=vgh}
C {lab_pin.sym} 1420 30 0 1 {name=l43 sig_type=std_logic lab=vgh}
C {lab_pin.sym} 1420 0 0 1 {name=l44 sig_type=std_logic lab=vdd5}
T {5 V side a threshold under vdd5: tx rings below ground under a closed gate} 1460 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 180 0 0 {name=M12 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1420 150 0 1 {name=l45 sig_type=std_logic lab=vgh}
C {lab_pin.sym} 1380 180 0 0 {name=l46 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 210 0 1 {name=l47 sig_type=std_logic lab=b1}
C {lab_pin.sym} 1420 180 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 360 0 0 {name=M13 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1420 330 0 1 {name=l49 sig_type=std_logic lab=b1}
C {lab_pin.sym} 1380 360 0 0 {name=l50 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 390 0 1 {name=l51 sig_type=std_logic lab=b2}
C {lab_pin.sym} 1420 360 0 1 {name=l52 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 540 0 0 {name=M14 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1420 510 0 1 {name=l53 sig_type=std_logic lab=b2}
C {lab_pin.sym} 1380 540 0 0 {name=l54 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 570 0 1 {name=l55 sig_type=std_logic lab=b3}
C {lab_pin.sym} 1420 540 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 720 0 0 {name=M15 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1420 690 0 1 {name=l57 sig_type=std_logic lab=b3}
C {lab_pin.sym} 1380 720 0 0 {name=l58 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 750 0 1 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 720 0 1 {name=l60 sig_type=std_logic lab=vss}
T {bleed of 0.1 to 0.3 uA sets the drop, also in power-down} 1460 220 0 0 0.2 0.2 {}
T {WIRE LOADS} 860 -80 0 0 0.3 0.3 {layer=4}
C {capa.sym} 900 0 0 0 {name=CW1 m=1 value=15f footprint=1206 device="wire load"}
C {lab_pin.sym} 900 -30 0 1 {name=lw1 sig_type=std_logic lab=in}
C {lab_pin.sym} 900 30 0 1 {name=lw2 sig_type=std_logic lab=vss}
T {from the sequencer, 120 um of metal 2} 960 40 0 0 0.2 0.2 {}
C {capa.sym} 900 180 0 0 {name=CW2 m=1 value=25f footprint=1206 device="wire load"}
C {lab_pin.sym} 900 150 0 1 {name=lw3 sig_type=std_logic lab=out}
C {lab_pin.sym} 900 210 0 1 {name=lw4 sig_type=std_logic lab=vss}
T {to the switch gates, 200 um of metal 2} 960 220 0 0 0.2 0.2 {}
