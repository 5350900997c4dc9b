v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=in}
C {iopin.sym} -300 30 0 0 {name=p2 lab=out}
C {iopin.sym} -300 60 0 0 {name=p3 lab=nbias}
C {iopin.sym} -300 90 0 0 {name=p4 lab=pd}
C {iopin.sym} -300 120 0 0 {name=p5 lab=vdd}
C {iopin.sym} -300 150 0 0 {name=p6 lab=vss}
C {iopin.sym} -300 180 0 0 {name=p7 lab=fb_drive}
C {iopin.sym} -300 210 0 0 {name=p8 lab=fb_gate}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=Mi1 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=pdb}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=pd}
C {lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {logic inverter} 60 40 0 0 0.2 0.2 {}
T {POWER-DOWN} -40 -80 0 0 0.3 0.3 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 0 180 0 0 {name=Mi2 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 150 0 1 {name=l5 sig_type=std_logic lab=pdb}
C {lab_pin.sym} -20 180 0 0 {name=l6 sig_type=std_logic lab=pd}
C {lab_pin.sym} 20 210 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 180 0 1 {name=l8 sig_type=std_logic lab=vss}
T {logic inverter} 60 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 360 0 0 {name=Mpu W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 390 0 1 {name=l9 sig_type=std_logic lab=pg}
C {lab_pin.sym} -20 360 0 0 {name=l10 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 20 330 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 360 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {parks the source gate at vdd} 60 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 540 0 0 {name=Moff W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 510 0 1 {name=l13 sig_type=std_logic lab=fb_gate}
C {lab_pin.sym} -20 540 0 0 {name=l14 sig_type=std_logic lab=pd}
C {lab_pin.sym} 20 570 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 540 0 1 {name=l16 sig_type=std_logic lab=vss}
T {holds the shunt off} 60 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 720 0 0 {name=Mxoff W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 690 0 1 {name=l17 sig_type=std_logic lab=x}
C {lab_pin.sym} -20 720 0 0 {name=l18 sig_type=std_logic lab=pd}
C {lab_pin.sym} 20 750 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 720 0 1 {name=l20 sig_type=std_logic lab=vss}
T {keeps the level shifter off} 60 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=Mn1 W=8 L=1 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l21 sig_type=std_logic lab=n1}
C {lab_pin.sym} -20 900 0 0 {name=l22 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 20 930 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 900 0 1 {name=l24 sig_type=std_logic lab=vss}
T {40 uA, 4 units of the reference} 60 940 0 0 0.2 0.2 {}
T {CURRENT SOURCE} -40 820 0 0 0.3 0.3 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 360 0 0 0 {name=Ms1 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 -30 0 1 {name=l25 sig_type=std_logic lab=pg}
C {lab_pin.sym} 340 0 0 0 {name=l26 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 380 30 0 1 {name=l27 sig_type=std_logic lab=n1}
C {lab_pin.sym} 380 0 0 1 {name=l28 sig_type=std_logic lab=vss}
T {enable switch} 420 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 180 0 0 {name=Mpd W=32 L=0.5 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 210 0 1 {name=l29 sig_type=std_logic lab=pg}
C {lab_pin.sym} 340 180 0 0 {name=l30 sig_type=std_logic lab=pg}
C {lab_pin.sym} 380 150 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 180 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {mirror diode, 40 uA} 420 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 360 0 0 {name=Mp W=320 L=0.5 nf=80 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 390 0 1 {name=l33 sig_type=std_logic lab=x}
C {lab_pin.sym} 340 360 0 0 {name=l34 sig_type=std_logic lab=pg}
C {lab_pin.sym} 380 330 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 360 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {0.34 mA from the 40 uA diode} 420 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 360 540 0 0 {name=M1 W=600 L=0.5 nf=60 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 510 0 1 {name=l37 sig_type=std_logic lab=x}
C {lab_pin.sym} 340 540 0 0 {name=l38 sig_type=std_logic lab=in}
C {lab_pin.sym} 380 570 0 1 {name=l39 sig_type=std_logic lab=out}
C {lab_pin.sym} 380 540 0 1 {name=l40 sig_type=std_logic lab=out}
T {7.2 mS and gm ro 78 at 0.34 mA} 420 580 0 0 0.2 0.2 {}
T {FOLLOWER IN ITS OWN WELL} 320 460 0 0 0.3 0.3 {layer=4}
C {capa.sym} 360 720 0 0 {name=CWELL1 m=1 value=0.23p footprint=1206 device="well junction"}
C {lab_pin.sym} 360 750 0 1 {name=l41 sig_type=std_logic lab=out}
C {lab_pin.sym} 360 690 0 1 {name=l42 sig_type=std_logic lab=vdd}
T {p-well of M1 on the deep n-well, 800 um2 and 120 um at 1.4 V reverse; the kit diode stops ngspice} 420 760 0 0 0.2 0.2 {}
C {capa.sym} 360 900 0 0 {name=CWELL2 m=1 value=0.14p footprint=1206 device="well junction"}
C {lab_pin.sym} 360 930 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 360 870 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {deep n-well on the substrate, 1300 um2 and 150 um at 1.8 V reverse} 420 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 0 0 0 {name=Mf W=80 L=0.5 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 -30 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 0 0 0 {name=l46 sig_type=std_logic lab=x}
C {lab_pin.sym} 740 30 0 1 {name=l47 sig_type=std_logic lab=fb_drive}
C {lab_pin.sym} 740 0 0 1 {name=l48 sig_type=std_logic lab=vss}
T {0.62 V shift keeps M1 out of triode} 780 40 0 0 0.2 0.2 {}
T {LEVEL SHIFT TO THE SHUNT GATE} 680 -80 0 0 0.3 0.3 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 720 180 0 0 {name=Mn2 W=16 L=1 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 150 0 1 {name=l49 sig_type=std_logic lab=n2}
C {lab_pin.sym} 700 180 0 0 {name=l50 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 740 210 0 1 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 180 0 1 {name=l52 sig_type=std_logic lab=vss}
T {80 uA, 8 units of the reference} 780 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 360 0 0 {name=Ms2 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 330 0 1 {name=l53 sig_type=std_logic lab=fb_drive}
C {lab_pin.sym} 700 360 0 0 {name=l54 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 740 390 0 1 {name=l55 sig_type=std_logic lab=n2}
C {lab_pin.sym} 740 360 0 1 {name=l56 sig_type=std_logic lab=vss}
T {enable switch} 780 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 540 0 0 {name=M2 W=80 L=0.5 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 510 0 1 {name=l57 sig_type=std_logic lab=out}
C {lab_pin.sym} 700 540 0 0 {name=l58 sig_type=std_logic lab=fb_gate}
C {lab_pin.sym} 740 570 0 1 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 540 0 1 {name=l60 sig_type=std_logic lab=vss}
T {4.7 mS, Vdsat 0.12 V for a 0.2 V output} 780 580 0 0 0.2 0.2 {}
T {SHUNT} 680 460 0 0 0.3 0.3 {layer=4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 720 0 0 {name=Cc model=cap_mim_m3_1 W=60 L=60 MF=1 spiceprefix=X}
C {lab_pin.sym} 720 690 0 1 {name=l61 sig_type=std_logic lab=x}
C {lab_pin.sym} 720 750 0 1 {name=l62 sig_type=std_logic lab=vss}
T {7.2 pF, crossing below the source-impedance pole} 780 760 0 0 0.2 0.2 {}
T {COMPENSATION} 680 640 0 0 0.3 0.3 {layer=4}
T {WIRE LOADS} 1460 -80 0 0 0.3 0.3 {layer=4}
C {capa.sym} 1500 0 0 0 {name=CW1 m=1 value=15f footprint=1206 device="wire load"}
C {lab_pin.sym} 1500 -30 0 1 {name=lw1 sig_type=std_logic lab=in}
C {lab_pin.sym} 1500 30 0 1 {name=lw2 sig_type=std_logic lab=vss}
T {from the OTA output, 120 um of metal 2} 1560 40 0 0 0.2 0.2 {}
C {capa.sym} 1500 180 0 0 {name=CW2 m=1 value=30f footprint=1206 device="wire load"}
C {lab_pin.sym} 1500 150 0 1 {name=lw3 sig_type=std_logic lab=out}
C {lab_pin.sym} 1500 210 0 1 {name=lw4 sig_type=std_logic lab=vss}
T {to the ADC input, 250 um of metal 2} 1560 220 0 0 0.2 0.2 {}
C {capa.sym} 1500 360 0 0 {name=CW3 m=1 value=10f footprint=1206 device="wire load"}
C {lab_pin.sym} 1500 330 0 1 {name=lw5 sig_type=std_logic lab=x}
C {lab_pin.sym} 1500 390 0 1 {name=lw6 sig_type=std_logic lab=vss}
T {M1 drain to Mp, Mf and Cc, 80 um} 1560 400 0 0 0.2 0.2 {}
C {capa.sym} 1500 540 0 0 {name=CW4 m=1 value=10f footprint=1206 device="wire load"}
C {lab_pin.sym} 1500 510 0 1 {name=lw7 sig_type=std_logic lab=fb_drive}
C {lab_pin.sym} 1500 570 0 1 {name=lw8 sig_type=std_logic lab=vss}
T {loop node over Mf, Ms2 and M2, 80 um} 1560 580 0 0 0.2 0.2 {}
