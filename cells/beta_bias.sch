v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=bias_en}
C {ipin.sym} -300 30 0 0 {name=p2 lab=fast}
C {opin.sym} -300 60 0 0 {name=p3 lab=nbias}
C {opin.sym} -300 90 0 0 {name=p4 lab=pbias}
C {opin.sym} -300 120 0 0 {name=p5 lab=ncas}
C {opin.sym} -300 150 0 0 {name=p6 lab=pcas}
C {opin.sym} -300 180 0 0 {name=p7 lab=vcm}
C {iopin.sym} -300 210 0 0 {name=p8 lab=vdd}
C {iopin.sym} -300 240 0 0 {name=p9 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 W=32 L=1 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=ncore}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=ncore}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {16 units of the 10 uA convention, wide for matching} 60 40 0 0 0.2 0.2 {}
T {BETA MULTIPLIER CORE} -40 -80 0 0 0.3 0.3 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 0 180 0 0 {name=M2 W=128 L=1 nf=64 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 150 0 1 {name=l5 sig_type=std_logic lab=pcore}
C {lab_pin.sym} -20 180 0 0 {name=l6 sig_type=std_logic lab=ncore}
C {lab_pin.sym} 20 210 0 1 {name=l7 sig_type=std_logic lab=rs}
C {lab_pin.sym} 20 180 0 1 {name=l8 sig_type=std_logic lab=vss}
T {K = 4} 60 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 360 0 0 {name=RS W=5.73 L=8.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 330 0 1 {name=l9 sig_type=std_logic lab=rs}
C {lab_pin.sym} 0 390 0 1 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 360 0 0 {name=l11 sig_type=std_logic lab=vss}
T {sets 160 uA} 60 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 540 0 0 {name=MP1 W=64 L=1 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l12 sig_type=std_logic lab=ncore}
C {lab_pin.sym} -20 540 0 0 {name=l13 sig_type=std_logic lab=pcore}
C {lab_pin.sym} 20 510 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 540 0 1 {name=l15 sig_type=std_logic lab=vdd}
T {160 uA mirror} 60 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 720 0 0 {name=MP2 W=64 L=1 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 750 0 1 {name=l16 sig_type=std_logic lab=pcore}
C {lab_pin.sym} -20 720 0 0 {name=l17 sig_type=std_logic lab=pcore}
C {lab_pin.sym} 20 690 0 1 {name=l18 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 720 0 1 {name=l19 sig_type=std_logic lab=vdd}
T {160 uA mirror} 60 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 900 0 0 {name=MS1 W=0.42 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 930 0 1 {name=l20 sig_type=std_logic lab=su}
C {lab_pin.sym} -20 900 0 0 {name=l21 sig_type=std_logic lab=enb}
C {lab_pin.sym} 20 870 0 1 {name=l22 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 900 0 1 {name=l23 sig_type=std_logic lab=vdd}
T {weak pull-up, under 1 uA} 60 940 0 0 0.2 0.2 {}
T {START-UP} -40 820 0 0 0.3 0.3 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 360 0 0 0 {name=MS2 W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 -30 0 1 {name=l24 sig_type=std_logic lab=su}
C {lab_pin.sym} 340 0 0 0 {name=l25 sig_type=std_logic lab=ncore}
C {lab_pin.sym} 380 30 0 1 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 0 0 1 {name=l27 sig_type=std_logic lab=vss}
T {sees the core running} 420 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 180 0 0 {name=MS3 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 150 0 1 {name=l28 sig_type=std_logic lab=pcore}
C {lab_pin.sym} 340 180 0 0 {name=l29 sig_type=std_logic lab=su}
C {lab_pin.sym} 380 210 0 1 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 180 0 1 {name=l31 sig_type=std_logic lab=vss}
T {kicks the core} 420 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 360 0 0 {name=MS4 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 330 0 1 {name=l32 sig_type=std_logic lab=su}
C {lab_pin.sym} 340 360 0 0 {name=l33 sig_type=std_logic lab=enb}
C {lab_pin.sym} 380 390 0 1 {name=l34 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 360 0 1 {name=l35 sig_type=std_logic lab=vss}
T {start-up held off in power-down} 420 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 540 0 0 {name=MP3 W=32 L=1 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 570 0 1 {name=l36 sig_type=std_logic lab=nbias_raw}
C {lab_pin.sym} 340 540 0 0 {name=l37 sig_type=std_logic lab=pcore}
C {lab_pin.sym} 380 510 0 1 {name=l38 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 540 0 1 {name=l39 sig_type=std_logic lab=vdd}
T {80 uA} 420 580 0 0 0.2 0.2 {}
T {NBIAS} 320 460 0 0 0.3 0.3 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 360 720 0 0 {name=MN3 W=16 L=1 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 690 0 1 {name=l40 sig_type=std_logic lab=nbias_raw}
C {lab_pin.sym} 340 720 0 0 {name=l41 sig_type=std_logic lab=nbias_raw}
C {lab_pin.sym} 380 750 0 1 {name=l42 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 720 0 1 {name=l43 sig_type=std_logic lab=vss}
T {eight 10 uA unit diodes, charges the tail gate within BIAS} 420 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 900 0 0 {name=MN4 W=40 L=1 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 870 0 1 {name=l44 sig_type=std_logic lab=pbias_raw}
C {lab_pin.sym} 340 900 0 0 {name=l45 sig_type=std_logic lab=ncore}
C {lab_pin.sym} 380 930 0 1 {name=l46 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 900 0 1 {name=l47 sig_type=std_logic lab=vss}
T {200 uA} 420 940 0 0 0.2 0.2 {}
T {PBIAS} 320 820 0 0 0.3 0.3 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 720 0 0 0 {name=MP4 W=96 L=1 nf=24 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 30 0 1 {name=l48 sig_type=std_logic lab=pbias_raw}
C {lab_pin.sym} 700 0 0 0 {name=l49 sig_type=std_logic lab=pbias_raw}
C {lab_pin.sym} 740 -30 0 1 {name=l50 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 0 0 1 {name=l51 sig_type=std_logic lab=vdd}
T {200 uA diode, 1/9.4 of the folding sources, charges their gates within BIAS} 780 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 720 180 0 0 {name=R2 W=1.41 L=31 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 720 150 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 210 0 1 {name=l53 sig_type=std_logic lab=ps}
C {lab_pin.sym} 700 180 0 0 {name=l54 sig_type=std_logic lab=vss}
T {0.32 V across the folding sources} 780 220 0 0 0.2 0.2 {}
T {PCAS} 680 100 0 0 0.3 0.3 {layer=4}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 360 0 0 {name=MP5 W=52 L=0.85 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 390 0 1 {name=l55 sig_type=std_logic lab=pcas_raw}
C {lab_pin.sym} 700 360 0 0 {name=l56 sig_type=std_logic lab=pcas_raw}
C {lab_pin.sym} 740 330 0 1 {name=l57 sig_type=std_logic lab=ps}
C {lab_pin.sym} 740 360 0 1 {name=l58 sig_type=std_logic lab=vdd}
T {replica of the folded cascode at its current density} 780 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 540 0 0 {name=MN5 W=8 L=1 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 510 0 1 {name=l59 sig_type=std_logic lab=pcas_raw}
C {lab_pin.sym} 700 540 0 0 {name=l60 sig_type=std_logic lab=ncore}
C {lab_pin.sym} 740 570 0 1 {name=l61 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 540 0 1 {name=l62 sig_type=std_logic lab=vss}
T {40 uA, charges the cascode gates within BIAS} 780 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 720 0 0 {name=MP6 W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 750 0 1 {name=l63 sig_type=std_logic lab=ncas}
C {lab_pin.sym} 700 720 0 0 {name=l64 sig_type=std_logic lab=pcore}
C {lab_pin.sym} 740 690 0 1 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 720 0 1 {name=l66 sig_type=std_logic lab=vdd}
T {10 uA} 780 760 0 0 0.2 0.2 {}
T {NCAS} 680 640 0 0 0.3 0.3 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 720 900 0 0 {name=MN6 W=0.84 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 870 0 1 {name=l67 sig_type=std_logic lab=ncas}
C {lab_pin.sym} 700 900 0 0 {name=l68 sig_type=std_logic lab=ncas}
C {lab_pin.sym} 740 930 0 1 {name=l69 sig_type=std_logic lab=ns}
C {lab_pin.sym} 740 900 0 1 {name=l70 sig_type=std_logic lab=vss}
T {replica of the mirror cascode} 780 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1080 0 0 0 {name=R3 W=0.35 L=37 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1080 -30 0 1 {name=l71 sig_type=std_logic lab=ns}
C {lab_pin.sym} 1080 30 0 1 {name=l72 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 0 0 0 {name=l73 sig_type=std_logic lab=vss}
T {0.4 V across the mirror} 1140 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 180 0 0 {name=MP7 W=48 L=1 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 210 0 1 {name=l74 sig_type=std_logic lab=vsrc}
C {lab_pin.sym} 1060 180 0 0 {name=l75 sig_type=std_logic lab=pcore}
C {lab_pin.sym} 1100 150 0 1 {name=l76 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1100 180 0 1 {name=l77 sig_type=std_logic lab=vdd}
T {120 uA, charges the vcm hold within BIAS} 1140 220 0 0 0.2 0.2 {}
T {VCM SOURCE} 1040 100 0 0 0.3 0.3 {layer=4}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1080 360 0 0 {name=MV W=30 L=0.35 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1100 330 0 1 {name=l78 sig_type=std_logic lab=vsrc}
C {lab_pin.sym} 1060 360 0 0 {name=l79 sig_type=std_logic lab=vsrc}
C {lab_pin.sym} 1100 390 0 1 {name=l80 sig_type=std_logic lab=vt}
C {lab_pin.sym} 1100 360 0 1 {name=l81 sig_type=std_logic lab=vt}
T {replica of the input pair, body at its source} 1140 400 0 0 0.2 0.2 {}
C {capa.sym} 1080 540 0 0 {name=CWELL m=1 value=50f footprint=1206 device="well junction"}
C {lab_pin.sym} 1080 570 0 1 {name=l82 sig_type=std_logic lab=vt}
C {lab_pin.sym} 1080 510 0 1 {name=l83 sig_type=std_logic lab=vdd}
T {p-well of the replica on its deep n-well, 150 um2 and 50 um at 1.55 V reverse} 1140 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1080 720 0 0 {name=R4 W=1.41 L=8.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1080 690 0 1 {name=l84 sig_type=std_logic lab=vt}
C {lab_pin.sym} 1080 750 0 1 {name=l85 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 720 0 0 {name=l86 sig_type=std_logic lab=vss}
T {0.22 V at 120 uA, the pair tail voltage, wide for matching} 1140 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1080 900 0 0 {name=MA W=1 L=1.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1100 930 0 1 {name=l87 sig_type=std_logic lab=vsrc}
C {lab_pin.sym} 1060 900 0 0 {name=l88 sig_type=std_logic lab=mid}
C {lab_pin.sym} 1100 870 0 1 {name=l89 sig_type=std_logic lab=mid}
C {lab_pin.sym} 1100 900 0 1 {name=l90 sig_type=std_logic lab=mid}
T {back-to-back, long for the vcm filter, well at the middle node} 1140 940 0 0 0.2 0.2 {}
T {VCM FILTER} 1040 820 0 0 0.3 0.3 {layer=4}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 0 0 0 {name=MB W=1 L=1.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1460 30 0 1 {name=l91 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1420 0 0 0 {name=l92 sig_type=std_logic lab=mid}
C {lab_pin.sym} 1460 -30 0 1 {name=l93 sig_type=std_logic lab=mid}
C {lab_pin.sym} 1460 0 0 1 {name=l94 sig_type=std_logic lab=mid}
T {back-to-back, long for the vcm filter, well at the middle node} 1500 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1440 180 0 0 {name=MF1 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1460 150 0 1 {name=l95 sig_type=std_logic lab=vsrc}
C {lab_pin.sym} 1420 180 0 0 {name=l96 sig_type=std_logic lab=fast}
C {lab_pin.sym} 1460 210 0 1 {name=l97 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1460 180 0 1 {name=l98 sig_type=std_logic lab=vss}
T {bypass while fast is high, lvt for 0.95 V at 1.62 V} 1500 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 360 0 0 {name=MF2 W=4 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1460 390 0 1 {name=l99 sig_type=std_logic lab=vsrc}
C {lab_pin.sym} 1420 360 0 0 {name=l100 sig_type=std_logic lab=fastb}
C {lab_pin.sym} 1460 330 0 1 {name=l101 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1460 360 0 1 {name=l102 sig_type=std_logic lab=vdd}
T {bypass while fast is high, lvt for 0.95 V at 1.62 V} 1500 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1440 540 0 0 {name=C1 model=cap_mim_m3_1 W=11 L=11 MF=20 spiceprefix=X}
C {lab_pin.sym} 1440 510 0 1 {name=l103 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1440 570 0 1 {name=l104 sig_type=std_logic lab=vss}
T {5 pF hold, with the long pseudo-resistor an AC ground for the input pair} 1500 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 720 0 0 {name=MI3 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 750 0 1 {name=l105 sig_type=std_logic lab=fastb}
C {lab_pin.sym} 1420 720 0 0 {name=l106 sig_type=std_logic lab=fast}
C {lab_pin.sym} 1460 690 0 1 {name=l107 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1460 720 0 1 {name=l108 sig_type=std_logic lab=vdd}
T {fast inverter} 1500 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 900 0 0 {name=MI4 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 870 0 1 {name=l109 sig_type=std_logic lab=fastb}
C {lab_pin.sym} 1420 900 0 0 {name=l110 sig_type=std_logic lab=fast}
C {lab_pin.sym} 1460 930 0 1 {name=l111 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1460 900 0 1 {name=l112 sig_type=std_logic lab=vss}
T {fast inverter} 1500 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=MI1 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 30 0 1 {name=l113 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1780 0 0 0 {name=l114 sig_type=std_logic lab=bias_en}
C {lab_pin.sym} 1820 -30 0 1 {name=l115 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 0 0 1 {name=l116 sig_type=std_logic lab=vdd}
T {bias_en inverter} 1860 40 0 0 0.2 0.2 {}
T {POWER-DOWN} 1760 -80 0 0 0.3 0.3 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 1800 180 0 0 {name=MI2 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 150 0 1 {name=l117 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1780 180 0 0 {name=l118 sig_type=std_logic lab=bias_en}
C {lab_pin.sym} 1820 210 0 1 {name=l119 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 180 0 1 {name=l120 sig_type=std_logic lab=vss}
T {bias_en inverter} 1860 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 360 0 0 {name=MD1 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 390 0 1 {name=l121 sig_type=std_logic lab=pcore}
C {lab_pin.sym} 1780 360 0 0 {name=l122 sig_type=std_logic lab=bias_en}
C {lab_pin.sym} 1820 330 0 1 {name=l123 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 360 0 1 {name=l124 sig_type=std_logic lab=vdd}
T {core off} 1860 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 540 0 0 {name=MD2 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 510 0 1 {name=l125 sig_type=std_logic lab=ncore}
C {lab_pin.sym} 1780 540 0 0 {name=l126 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1820 570 0 1 {name=l127 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 540 0 1 {name=l128 sig_type=std_logic lab=vss}
T {core off} 1860 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 720 0 0 {name=MD3 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 690 0 1 {name=l129 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1780 720 0 0 {name=l130 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1820 750 0 1 {name=l131 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 720 0 1 {name=l132 sig_type=std_logic lab=vss}
T {output off} 1860 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 900 0 0 {name=MD4 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 930 0 1 {name=l133 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1780 900 0 0 {name=l134 sig_type=std_logic lab=bias_en}
C {lab_pin.sym} 1820 870 0 1 {name=l135 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 900 0 1 {name=l136 sig_type=std_logic lab=vdd}
T {output off, long for low leakage into the filter} 1860 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2160 0 0 0 {name=MD5 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 -30 0 1 {name=l137 sig_type=std_logic lab=ncas}
C {lab_pin.sym} 2140 0 0 0 {name=l138 sig_type=std_logic lab=enb}
C {lab_pin.sym} 2180 30 0 1 {name=l139 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2180 0 0 1 {name=l140 sig_type=std_logic lab=vss}
T {output off} 2220 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2160 180 0 0 {name=MD6 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 210 0 1 {name=l141 sig_type=std_logic lab=pcas}
C {lab_pin.sym} 2140 180 0 0 {name=l142 sig_type=std_logic lab=bias_en}
C {lab_pin.sym} 2180 150 0 1 {name=l143 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2180 180 0 1 {name=l144 sig_type=std_logic lab=vdd}
T {output off, long for low leakage into the filter} 2220 220 0 0 0.2 0.2 {}
T {LINE FILTERS} 2480 -80 0 0 0.3 0.3 {layer=4}
C {sky130_fd_pr/res_high_po.sym} 2520 0 0 0 {name=RFN W=0.35 L=2000 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2520 -30 0 1 {name=l145 sig_type=std_logic lab=nbias_raw}
C {lab_pin.sym} 2520 30 0 1 {name=l146 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 2500 0 0 0 {name=l147 sig_type=std_logic lab=vss}
T {2 Mohm, corner near 20 kHz with the tail gate} 2580 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2520 180 0 0 {name=CFN model=cap_mim_m3_1 W=11 L=11 MF=8 spiceprefix=X}
C {lab_pin.sym} 2520 150 0 1 {name=l148 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 2520 210 0 1 {name=l149 sig_type=std_logic lab=vss}
T {2 pF, still charged within the fast window by 40 uA} 2580 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2520 360 0 0 {name=SFN W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2540 330 0 1 {name=l150 sig_type=std_logic lab=nbias_raw}
C {lab_pin.sym} 2500 360 0 0 {name=l151 sig_type=std_logic lab=fast}
C {lab_pin.sym} 2540 390 0 1 {name=l152 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 2540 360 0 1 {name=l153 sig_type=std_logic lab=vss}
T {bypass while fast is high, lvt for 0.8 V} 2580 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2520 540 0 0 {name=RFP W=0.35 L=300 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2520 510 0 1 {name=l154 sig_type=std_logic lab=pbias_raw}
C {lab_pin.sym} 2520 570 0 1 {name=l155 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 2500 540 0 0 {name=l156 sig_type=std_logic lab=vss}
T {0.3 Mohm into the 6.6 pF of the folding-source gates, more lets pull-up leakage starve the folding branch at fast_hot} 2580 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2520 720 0 0 {name=SFP W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2540 690 0 1 {name=l157 sig_type=std_logic lab=pbias_raw}
C {lab_pin.sym} 2500 720 0 0 {name=l158 sig_type=std_logic lab=fast}
C {lab_pin.sym} 2540 750 0 1 {name=l159 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 2540 720 0 1 {name=l160 sig_type=std_logic lab=vss}
T {bypass while fast is high} 2580 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2880 0 0 0 {name=RFC W=0.35 L=2000 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2880 -30 0 1 {name=l161 sig_type=std_logic lab=pcas_raw}
C {lab_pin.sym} 2880 30 0 1 {name=l162 sig_type=std_logic lab=pcas}
C {lab_pin.sym} 2860 0 0 0 {name=l163 sig_type=std_logic lab=vss}
T {2 Mohm into the cascode gates, no capacitor because 10 uA can't charge one in 300 ns} 2940 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2880 180 0 0 {name=SFC W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2900 150 0 1 {name=l164 sig_type=std_logic lab=pcas_raw}
C {lab_pin.sym} 2860 180 0 0 {name=l165 sig_type=std_logic lab=fast}
C {lab_pin.sym} 2900 210 0 1 {name=l166 sig_type=std_logic lab=pcas}
C {lab_pin.sym} 2900 180 0 1 {name=l167 sig_type=std_logic lab=vss}
T {bypass while fast is high} 2940 220 0 0 0.2 0.2 {}
T {WIRE LOADS} 3560 -80 0 0 0.3 0.3 {layer=4}
C {capa.sym} 3600 0 0 0 {name=CW1 m=1 value=35f footprint=1206 device="wire load"}
C {lab_pin.sym} 3600 -30 0 1 {name=lw1 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 3600 30 0 1 {name=lw2 sig_type=std_logic lab=vss}
T {to the OTA tail and the buffer mirrors, 300 um of metal 2} 3660 40 0 0 0.2 0.2 {}
C {capa.sym} 3600 180 0 0 {name=CW2 m=1 value=30f footprint=1206 device="wire load"}
C {lab_pin.sym} 3600 150 0 1 {name=lw3 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 3600 210 0 1 {name=lw4 sig_type=std_logic lab=vss}
T {to the folding sources, 250 um of metal 2} 3660 220 0 0 0.2 0.2 {}
C {capa.sym} 3600 360 0 0 {name=CW3 m=1 value=30f footprint=1206 device="wire load"}
C {lab_pin.sym} 3600 330 0 1 {name=lw5 sig_type=std_logic lab=ncas}
C {lab_pin.sym} 3600 390 0 1 {name=lw6 sig_type=std_logic lab=vss}
T {to the mirror cascodes, 250 um of metal 2} 3660 400 0 0 0.2 0.2 {}
C {capa.sym} 3600 540 0 0 {name=CW4 m=1 value=30f footprint=1206 device="wire load"}
C {lab_pin.sym} 3600 510 0 1 {name=lw7 sig_type=std_logic lab=pcas}
C {lab_pin.sym} 3600 570 0 1 {name=lw8 sig_type=std_logic lab=vss}
T {to the folded cascodes, 250 um of metal 2} 3660 580 0 0 0.2 0.2 {}
C {capa.sym} 3600 720 0 0 {name=CW5 m=1 value=30f footprint=1206 device="wire load"}
C {lab_pin.sym} 3600 690 0 1 {name=lw9 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 3600 750 0 1 {name=lw10 sig_type=std_logic lab=vss}
T {to the input pair gate, 250 um of metal 2} 3660 760 0 0 0.2 0.2 {}
