v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -300 30 0 0 {name=p2 lab=inn}
C {opin.sym} -300 60 0 0 {name=p3 lab=out}
C {ipin.sym} -300 90 0 0 {name=p4 lab=nbias}
C {ipin.sym} -300 120 0 0 {name=p5 lab=pbias}
C {ipin.sym} -300 150 0 0 {name=p6 lab=ncas}
C {ipin.sym} -300 180 0 0 {name=p7 lab=pcas}
C {ipin.sym} -300 210 0 0 {name=p8 lab=pd}
C {iopin.sym} -300 240 0 0 {name=p9 lab=vdd}
C {iopin.sym} -300 270 0 0 {name=p10 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MT W=640 L=1 nf=320 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {2.85 mA with its drain at 0.25 V, 40 times the nbias diode} 60 40 0 0 0.2 0.2 {}
T {TAIL} -40 -80 0 0 0.3 0.3 {layer=4}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 180 0 0 {name=M1 W=400 L=0.35 nf=80 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 150 0 1 {name=l5 sig_type=std_logic lab=fa}
C {lab_pin.sym} -20 180 0 0 {name=l6 sig_type=std_logic lab=inp}
C {lab_pin.sym} 20 210 0 1 {name=l7 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 180 0 1 {name=l8 sig_type=std_logic lab=tail}
T {23 mS at 1.4 mA for the noise budget, body at its source} 60 220 0 0 0.2 0.2 {}
T {INPUT PAIR} -40 100 0 0 0.3 0.3 {layer=4}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 360 0 0 {name=M2 W=400 L=0.35 nf=80 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 330 0 1 {name=l9 sig_type=std_logic lab=fb}
C {lab_pin.sym} -20 360 0 0 {name=l10 sig_type=std_logic lab=inn}
C {lab_pin.sym} 20 390 0 1 {name=l11 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 360 0 1 {name=l12 sig_type=std_logic lab=tail}
T {23 mS at 1.4 mA for the noise budget, body at its source} 60 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 720 0 0 {name=MP1 W=900 L=1 nf=180 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 750 0 1 {name=l15 sig_type=std_logic lab=fa}
C {lab_pin.sym} -20 720 0 0 {name=l16 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 20 690 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 720 0 1 {name=l18 sig_type=std_logic lab=vdd}
T {1.65 mA, 9.4 times the 200 uA pbias diode, wide for 0.3 V at 1.62 V} 60 760 0 0 0.2 0.2 {}
T {FOLDING SOURCES} -40 640 0 0 0.3 0.3 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 0 900 0 0 {name=MP2 W=900 L=1 nf=180 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 930 0 1 {name=l19 sig_type=std_logic lab=fb}
C {lab_pin.sym} -20 900 0 0 {name=l20 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 20 870 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 900 0 1 {name=l22 sig_type=std_logic lab=vdd}
T {1.65 mA, 9.4 times the 200 uA pbias diode, wide for 0.3 V at 1.62 V} 60 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 360 0 0 0 {name=MC1 W=320 L=0.85 nf=64 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 30 0 1 {name=l23 sig_type=std_logic lab=xa}
C {lab_pin.sym} 340 0 0 0 {name=l24 sig_type=std_logic lab=pcas}
C {lab_pin.sym} 380 -30 0 1 {name=l25 sig_type=std_logic lab=fa}
C {lab_pin.sym} 380 0 0 1 {name=l26 sig_type=std_logic lab=vdd}
T {0.22 mA, long for gain against the folding pole} 420 40 0 0 0.2 0.2 {}
T {FOLDED CASCODES} 320 -80 0 0 0.3 0.3 {layer=4}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 360 180 0 0 {name=MC2 W=320 L=0.85 nf=64 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 210 0 1 {name=l27 sig_type=std_logic lab=out}
C {lab_pin.sym} 340 180 0 0 {name=l28 sig_type=std_logic lab=pcas}
C {lab_pin.sym} 380 150 0 1 {name=l29 sig_type=std_logic lab=fb}
C {lab_pin.sym} 380 180 0 1 {name=l30 sig_type=std_logic lab=vdd}
T {0.22 mA, long for gain against the folding pole} 420 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 360 0 0 {name=MN3 W=40 L=0.5 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 330 0 1 {name=l31 sig_type=std_logic lab=xa}
C {lab_pin.sym} 340 360 0 0 {name=l32 sig_type=std_logic lab=ncas}
C {lab_pin.sym} 380 390 0 1 {name=l33 sig_type=std_logic lab=ya}
C {lab_pin.sym} 380 360 0 1 {name=l34 sig_type=std_logic lab=vss}
T {cascode at 0.22 mA} 420 400 0 0 0.2 0.2 {}
T {CASCODED MIRROR} 320 280 0 0 0.3 0.3 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 360 540 0 0 {name=MN4 W=40 L=0.5 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 510 0 1 {name=l35 sig_type=std_logic lab=out}
C {lab_pin.sym} 340 540 0 0 {name=l36 sig_type=std_logic lab=ncas}
C {lab_pin.sym} 380 570 0 1 {name=l37 sig_type=std_logic lab=yb}
C {lab_pin.sym} 380 540 0 1 {name=l38 sig_type=std_logic lab=vss}
T {cascode at 0.22 mA} 420 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 720 0 0 {name=MN1 W=24 L=1 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 690 0 1 {name=l39 sig_type=std_logic lab=ya}
C {lab_pin.sym} 340 720 0 0 {name=l40 sig_type=std_logic lab=xa}
C {lab_pin.sym} 380 750 0 1 {name=l41 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 720 0 1 {name=l42 sig_type=std_logic lab=vss}
T {0.22 mA mirror, long for low gm and noise} 420 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 900 0 0 {name=MN2 W=24 L=1 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 870 0 1 {name=l43 sig_type=std_logic lab=yb}
C {lab_pin.sym} 340 900 0 0 {name=l44 sig_type=std_logic lab=xa}
C {lab_pin.sym} 380 930 0 1 {name=l45 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 900 0 1 {name=l46 sig_type=std_logic lab=vss}
T {0.22 mA mirror, long for low gm and noise} 420 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 0 0 0 {name=MI1 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 30 0 1 {name=l47 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 700 0 0 0 {name=l48 sig_type=std_logic lab=pd}
C {lab_pin.sym} 740 -30 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 0 0 1 {name=l50 sig_type=std_logic lab=vdd}
T {pd inverter} 780 40 0 0 0.2 0.2 {}
T {POWER-DOWN} 680 -80 0 0 0.3 0.3 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 720 180 0 0 {name=MI2 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 150 0 1 {name=l51 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 700 180 0 0 {name=l52 sig_type=std_logic lab=pd}
C {lab_pin.sym} 740 210 0 1 {name=l53 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 180 0 1 {name=l54 sig_type=std_logic lab=vss}
T {pd inverter} 780 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 360 0 0 {name=MD1 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 330 0 1 {name=l55 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 700 360 0 0 {name=l56 sig_type=std_logic lab=pd}
C {lab_pin.sym} 740 390 0 1 {name=l57 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 360 0 1 {name=l58 sig_type=std_logic lab=vss}
T {pulls the tail gate off} 780 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 540 0 0 {name=MD2 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 510 0 1 {name=l59 sig_type=std_logic lab=ncas}
C {lab_pin.sym} 700 540 0 0 {name=l60 sig_type=std_logic lab=pd}
C {lab_pin.sym} 740 570 0 1 {name=l61 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 540 0 1 {name=l62 sig_type=std_logic lab=vss}
T {pulls the cascode gate off} 780 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 720 0 0 {name=MD3 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 750 0 1 {name=l63 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 700 720 0 0 {name=l64 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 740 690 0 1 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 720 0 1 {name=l66 sig_type=std_logic lab=vdd}
T {pulls the folding gates off} 780 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 900 0 0 {name=MD4 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 930 0 1 {name=l67 sig_type=std_logic lab=pcas}
C {lab_pin.sym} 700 900 0 0 {name=l68 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 740 870 0 1 {name=l69 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 900 0 1 {name=l70 sig_type=std_logic lab=vdd}
T {pulls the cascode gate off} 780 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 0 0 0 {name=MD5 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 1 {name=l71 sig_type=std_logic lab=xa}
C {lab_pin.sym} 1060 0 0 0 {name=l72 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1100 30 0 1 {name=l73 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1100 0 0 1 {name=l74 sig_type=std_logic lab=vss}
T {holds the mirror gate low} 1140 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1080 360 0 0 {name=CC model=cap_mim_m3_1 W=11 L=11 MF=2 spiceprefix=X}
C {lab_pin.sym} 1080 330 0 1 {name=l75 sig_type=std_logic lab=cz}
C {lab_pin.sym} 1080 390 0 1 {name=l76 sig_type=std_logic lab=vss}
T {0.5 pF output load, sets the 20 dB crossover} 1140 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1080 540 0 0 {name=RZ W=1.41 L=7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1080 510 0 1 {name=l77 sig_type=std_logic lab=out}
C {lab_pin.sym} 1080 570 0 1 {name=l78 sig_type=std_logic lab=cz}
C {lab_pin.sym} 1060 540 0 0 {name=l79 sig_type=std_logic lab=vss}
T {1.8 kohm lead, keeps the reset loop's switch pole off the load} 1140 580 0 0 0.2 0.2 {}
T {COMPENSATION} 1040 280 0 0 0.3 0.3 {layer=4}
