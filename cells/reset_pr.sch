v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=inn}
C {iopin.sym} -300 30 0 0 {name=p2 lab=out}
C {ipin.sym} -300 60 0 0 {name=p3 lab=rst}
C {ipin.sym} -300 90 0 0 {name=p4 lab=rstb}
C {iopin.sym} -300 120 0 0 {name=p5 lab=vdd}
C {iopin.sym} -300 150 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MA W=1 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=inn}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=mid}
C {lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=mid}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=mid}
T {back-to-back, 0.2 Gohm near zero bias at 27 C, well at the middle node} 60 40 0 0 0.2 0.2 {}
T {PSEUDO-RESISTOR} -40 -80 0 0 0.3 0.3 {layer=4}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 180 0 0 {name=MB W=1 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 210 0 1 {name=l5 sig_type=std_logic lab=out}
C {lab_pin.sym} -20 180 0 0 {name=l6 sig_type=std_logic lab=mid}
C {lab_pin.sym} 20 150 0 1 {name=l7 sig_type=std_logic lab=mid}
C {lab_pin.sym} 20 180 0 1 {name=l8 sig_type=std_logic lab=mid}
T {back-to-back, 0.2 Gohm near zero bias at 27 C, well at the middle node} 60 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 360 0 0 {name=SN W=16 L=0.15 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 330 0 1 {name=l9 sig_type=std_logic lab=inn}
C {lab_pin.sym} -20 360 0 0 {name=l10 sig_type=std_logic lab=rst}
C {lab_pin.sym} 20 390 0 1 {name=l11 sig_type=std_logic lab=out}
C {lab_pin.sym} 20 360 0 1 {name=l12 sig_type=std_logic lab=vss}
T {reset loop margin, with its pmos} 60 400 0 0 0.2 0.2 {}
T {RESET SWITCH} -40 280 0 0 0.3 0.3 {layer=4}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 540 0 0 {name=SP W=32 L=0.35 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l13 sig_type=std_logic lab=inn}
C {lab_pin.sym} -20 540 0 0 {name=l14 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 20 510 0 1 {name=l15 sig_type=std_logic lab=out}
C {lab_pin.sym} 20 540 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {reset loop margin, with its nmos} 60 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 720 0 0 {name=DN W=8 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 690 0 1 {name=l17 sig_type=std_logic lab=inn}
C {lab_pin.sym} -20 720 0 0 {name=l18 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 20 750 0 1 {name=l19 sig_type=std_logic lab=inn}
C {lab_pin.sym} 20 720 0 1 {name=l20 sig_type=std_logic lab=vss}
T {half size, takes back the channel charge} 60 760 0 0 0.2 0.2 {}
T {DUMMIES} -40 640 0 0 0.3 0.3 {layer=4}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 900 0 0 {name=DP W=16 L=0.35 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 930 0 1 {name=l21 sig_type=std_logic lab=inn}
C {lab_pin.sym} -20 900 0 0 {name=l22 sig_type=std_logic lab=rst}
C {lab_pin.sym} 20 870 0 1 {name=l23 sig_type=std_logic lab=inn}
C {lab_pin.sym} 20 900 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {half size, takes back the channel charge} 60 940 0 0 0.2 0.2 {}
