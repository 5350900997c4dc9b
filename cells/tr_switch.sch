v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=tx}
C {iopin.sym} -300 30 0 0 {name=p2 lab=rx}
C {iopin.sym} -300 60 0 0 {name=p3 lab=sw_g}
C {iopin.sym} -300 90 0 0 {name=p4 lab=rtz_g}
C {iopin.sym} -300 120 0 0 {name=p5 lab=clamp}
C {iopin.sym} -300 150 0 0 {name=p6 lab=vdd5}
C {iopin.sym} -300 180 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=Ma W=750 L=0.5 nf=75 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=tx}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=sw_g}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=s}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=s}
T {2.8 ohm with the gate a threshold under 4.5 V} 60 40 0 0 0.2 0.2 {}
T {BACK-TO-BACK PAIR IN THE ISOLATED WELL} -40 -80 0 0 0.3 0.3 {layer=4}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 180 0 0 {name=Mb W=750 L=0.5 nf=75 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 150 0 1 {name=l5 sig_type=std_logic lab=rx}
C {lab_pin.sym} -20 180 0 0 {name=l6 sig_type=std_logic lab=sw_g}
C {lab_pin.sym} 20 210 0 1 {name=l7 sig_type=std_logic lab=s}
C {lab_pin.sym} 20 180 0 1 {name=l8 sig_type=std_logic lab=s}
T {2.8 ohm with the gate a threshold under 4.5 V} 60 220 0 0 0.2 0.2 {}
C {capa.sym} 0 360 0 0 {name=CWELL1 m=1 value=0.62p footprint=1206 device="well junction"}
C {lab_pin.sym} 0 390 0 1 {name=l9 sig_type=std_logic lab=s}
C {lab_pin.sym} 0 330 0 1 {name=l10 sig_type=std_logic lab=vdd5}
T {p-well of the pair on the deep n-well, 3200 um2 and 250 um at 5 V reverse; the kit diode stops ngspice} 60 400 0 0 0.2 0.2 {}
C {capa.sym} 0 540 0 0 {name=CWELL2 m=1 value=0.25p footprint=1206 device="well junction"}
C {lab_pin.sym} 0 570 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 0 510 0 1 {name=l12 sig_type=std_logic lab=vdd5}
T {deep n-well on the substrate, 4500 um2 and 280 um at 5 V reverse} 60 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 720 0 0 {name=Mc W=750 L=0.5 nf=75 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 690 0 1 {name=l13 sig_type=std_logic lab=s}
C {lab_pin.sym} -20 720 0 0 {name=l14 sig_type=std_logic lab=rtz_g}
C {lab_pin.sym} 20 750 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 720 0 1 {name=l16 sig_type=std_logic lab=vss}
T {equal to Ma, splits the ring-down} 60 760 0 0 0.2 0.2 {}
T {RETURN TO ZERO} -40 640 0 0 0.3 0.3 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=Mk W=30 L=0.15 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l17 sig_type=std_logic lab=rx}
C {lab_pin.sym} -20 900 0 0 {name=l18 sig_type=std_logic lab=clamp}
C {lab_pin.sym} 20 930 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 900 0 1 {name=l20 sig_type=std_logic lab=vss}
T {30 ohm at 1.8 V} 60 940 0 0 0.2 0.2 {}
T {RECEIVE CLAMP} -40 820 0 0 0.3 0.3 {layer=4}
C {sky130_fd_pr/res_high_po.sym} 360 0 0 0 {name=Rtx W=5.73 L=34 model=res_high_po spiceprefix=X mult=4}
C {lab_pin.sym} 360 -30 0 1 {name=l21 sig_type=std_logic lab=tx}
C {lab_pin.sym} 360 30 0 1 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 0 0 0 {name=l23 sig_type=std_logic lab=vss}
T {500 ohm, four legs for 10 mA in the burst} 420 40 0 0 0.2 0.2 {}
T {BLEEDS} 320 -80 0 0 0.3 0.3 {layer=4}
C {sky130_fd_pr/res_high_po.sym} 360 180 0 0 {name=Rrx W=0.35 L=49.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 360 150 0 1 {name=l24 sig_type=std_logic lab=rx}
C {lab_pin.sym} 360 210 0 1 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 180 0 0 {name=l26 sig_type=std_logic lab=vss}
T {50 kohm} 420 220 0 0 0.2 0.2 {}
T {WIRE LOADS} 860 -80 0 0 0.3 0.3 {layer=4}
C {capa.sym} 900 0 0 0 {name=CW1 m=1 value=60f footprint=1206 device="wire load"}
C {lab_pin.sym} 900 -30 0 1 {name=lw1 sig_type=std_logic lab=tx}
C {lab_pin.sym} 900 30 0 1 {name=lw2 sig_type=std_logic lab=vss}
T {pad to Ma, 300 um of 5 um metal 3} 960 40 0 0 0.2 0.2 {}
C {capa.sym} 900 180 0 0 {name=CW2 m=1 value=30f footprint=1206 device="wire load"}
C {lab_pin.sym} 900 150 0 1 {name=lw3 sig_type=std_logic lab=s}
C {lab_pin.sym} 900 210 0 1 {name=lw4 sig_type=std_logic lab=vss}
T {Ma, Mb and Mc sources, 150 um of wide metal 2} 960 220 0 0 0.2 0.2 {}
C {capa.sym} 900 360 0 0 {name=CW3 m=1 value=25f footprint=1206 device="wire load"}
C {lab_pin.sym} 900 330 0 1 {name=lw5 sig_type=std_logic lab=rx}
C {lab_pin.sym} 900 390 0 1 {name=lw6 sig_type=std_logic lab=vss}
T {Mb to the input capacitor, 200 um of metal 2} 960 400 0 0 0.2 0.2 {}
C {capa.sym} 900 540 0 0 {name=CW4 m=1 value=35f footprint=1206 device="wire load"}
C {lab_pin.sym} 900 510 0 1 {name=lw7 sig_type=std_logic lab=sw_g}
C {lab_pin.sym} 900 570 0 1 {name=lw8 sig_type=std_logic lab=vss}
T {Ma and Mb gate line, 300 um of metal 2} 960 580 0 0 0.2 0.2 {}
C {capa.sym} 900 720 0 0 {name=CW5 m=1 value=20f footprint=1206 device="wire load"}
C {lab_pin.sym} 900 690 0 1 {name=lw9 sig_type=std_logic lab=rtz_g}
C {lab_pin.sym} 900 750 0 1 {name=lw10 sig_type=std_logic lab=vss}
T {Mc gate line, 150 um of metal 2} 960 760 0 0 0.2 0.2 {}
C {capa.sym} 900 900 0 0 {name=CW6 m=1 value=15f footprint=1206 device="wire load"}
C {lab_pin.sym} 900 870 0 1 {name=lw11 sig_type=std_logic lab=clamp}
C {lab_pin.sym} 900 930 0 1 {name=lw12 sig_type=std_logic lab=vss}
T {Mk gate from the sequencer, 120 um of metal 2} 960 940 0 0 0.2 0.2 {}
