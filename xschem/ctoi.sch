v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=pd}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=tinp}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=tinn}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=zero}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=vbn}
C {devices/ipin.sym} -400 200 0 0 {name=p6 lab=vbp}
C {devices/opin.sym} -400 240 0 0 {name=p7 lab=en}
C {devices/iopin.sym} -400 280 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -400 320 0 0 {name=p9 lab=vss}
T {ctoi} -400 -120 0 0 0.5 0.5 {}
T {power-down and select} 0 300 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 500 0 0 {name=MPA L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 470 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 530 0 1 {name=l2 sig_type=std_logic lab=awake}
C {devices/lab_pin.sym} -20 500 0 0 {name=l3 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 20 500 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {minimum inverter, awake parks d2 high} 60 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 500 0 0 {name=MNA L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 470 0 1 {name=l5 sig_type=std_logic lab=awake}
C {devices/lab_pin.sym} 380 530 0 1 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 340 500 0 0 {name=l7 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 380 500 0 1 {name=l8 sig_type=std_logic lab=vss}
T {minimum inverter} 420 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 500 0 0 {name=MPZ L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 470 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 740 530 0 1 {name=l10 sig_type=std_logic lab=zero_b}
C {devices/lab_pin.sym} 700 500 0 0 {name=l11 sig_type=std_logic lab=zero}
C {devices/lab_pin.sym} 740 500 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {minimum inverter, zero_b} 780 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 500 0 0 {name=MNZ L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 470 0 1 {name=l13 sig_type=std_logic lab=zero_b}
C {devices/lab_pin.sym} 1100 530 0 1 {name=l14 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1060 500 0 0 {name=l15 sig_type=std_logic lab=zero}
C {devices/lab_pin.sym} 1100 500 0 1 {name=l16 sig_type=std_logic lab=vss}
T {minimum inverter} 1140 440 0 0 0.2 0.2 {}
T {both inputs up} 0 700 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 900 0 0 {name=MPB1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 870 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 930 0 1 {name=l18 sig_type=std_logic lab=both_b}
C {devices/lab_pin.sym} -20 900 0 0 {name=l19 sig_type=std_logic lab=tinn}
C {devices/lab_pin.sym} 20 900 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {both_b = not(tinn and (tinp or zero)), minimum gate} 60 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 900 0 0 {name=MPB2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 870 0 1 {name=l21 sig_type=std_logic lab=bu}
C {devices/lab_pin.sym} 380 930 0 1 {name=l22 sig_type=std_logic lab=both_b}
C {devices/lab_pin.sym} 340 900 0 0 {name=l23 sig_type=std_logic lab=tinp}
C {devices/lab_pin.sym} 380 900 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {minimum gate} 420 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 900 0 0 {name=MPB3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 870 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 740 930 0 1 {name=l26 sig_type=std_logic lab=bu}
C {devices/lab_pin.sym} 700 900 0 0 {name=l27 sig_type=std_logic lab=zero}
C {devices/lab_pin.sym} 740 900 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {minimum gate} 780 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 900 0 0 {name=MNB1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 870 0 1 {name=l29 sig_type=std_logic lab=both_b}
C {devices/lab_pin.sym} 1100 930 0 1 {name=l30 sig_type=std_logic lab=bm}
C {devices/lab_pin.sym} 1060 900 0 0 {name=l31 sig_type=std_logic lab=tinn}
C {devices/lab_pin.sym} 1100 900 0 1 {name=l32 sig_type=std_logic lab=vss}
T {minimum gate} 1140 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 900 0 0 {name=MNB2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 870 0 1 {name=l33 sig_type=std_logic lab=bm}
C {devices/lab_pin.sym} 1460 930 0 1 {name=l34 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 900 0 0 {name=l35 sig_type=std_logic lab=tinp}
C {devices/lab_pin.sym} 1460 900 0 1 {name=l36 sig_type=std_logic lab=vss}
T {minimum gate} 1500 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 900 0 0 {name=MNB3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 870 0 1 {name=l37 sig_type=std_logic lab=bm}
C {devices/lab_pin.sym} 1820 930 0 1 {name=l38 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1780 900 0 0 {name=l39 sig_type=std_logic lab=zero}
C {devices/lab_pin.sym} 1820 900 0 1 {name=l40 sig_type=std_logic lab=vss}
T {in Z, tinn alone starts the line} 1860 840 0 0 0.2 0.2 {}
T {replica line} 0 1100 0 0 0.4 0.4 {}
T {one line on both inputs opens en at the first input and closes it Tcom after the second, for either sign, with half the stages of two crossed lines} 0 1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1300 0 0 {name=MPS1 L=0.25 W=0.42 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1270 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 1330 0 1 {name=l42 sig_type=std_logic lab=ps1}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l43 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 20 1300 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {two narrow units on vbp, as in every gro stage} 60 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 1300 0 0 {name=MPX1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 1270 0 1 {name=l45 sig_type=std_logic lab=ps1}
C {devices/lab_pin.sym} 380 1330 0 1 {name=l46 sig_type=std_logic lab=px1}
C {devices/lab_pin.sym} 340 1300 0 0 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 380 1300 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {input held on, so px1 sits at vdd as in a gated ring} 420 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 1300 0 0 {name=MPG1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 1270 0 1 {name=l49 sig_type=std_logic lab=px1}
C {devices/lab_pin.sym} 740 1330 0 1 {name=l50 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 700 1300 0 0 {name=l51 sig_type=std_logic lab=both_b}
C {devices/lab_pin.sym} 740 1300 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {the edge enters at the gate device next to the node, as en_b restarts n1} 780 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 1300 0 0 {name=MNG1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 1270 0 1 {name=l53 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 1100 1330 0 1 {name=l54 sig_type=std_logic lab=nx1}
C {devices/lab_pin.sym} 1060 1300 0 0 {name=l55 sig_type=std_logic lab=both_b}
C {devices/lab_pin.sym} 1100 1300 0 1 {name=l56 sig_type=std_logic lab=vss}
T {gate device next to the node, minimum} 1140 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 1300 0 0 {name=MNX1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 1270 0 1 {name=l57 sig_type=std_logic lab=nx1}
C {devices/lab_pin.sym} 1460 1330 0 1 {name=l58 sig_type=std_logic lab=ns1}
C {devices/lab_pin.sym} 1420 1300 0 0 {name=l59 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1460 1300 0 1 {name=l60 sig_type=std_logic lab=vss}
T {input held on} 1500 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1300 0 0 {name=MNS1 L=0.5 W=0.42 nf=1 mult=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1270 0 1 {name=l61 sig_type=std_logic lab=ns1}
C {devices/lab_pin.sym} 1820 1330 0 1 {name=l62 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1780 1300 0 0 {name=l63 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1820 1300 0 1 {name=l64 sig_type=std_logic lab=vss}
T {three narrow units on vbn, as in every gro stage} 1860 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1500 0 0 {name=MPL1 L=0.15 W=2.52 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1470 0 1 {name=l65 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 1530 0 1 {name=l66 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l67 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 20 1500 0 1 {name=l68 sig_type=std_logic lab=vdd}
T {gate load of the p0 Schmitt inputs on n1} 60 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 1500 0 0 {name=MNL1 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 1470 0 1 {name=l69 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 380 1530 0 1 {name=l70 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 340 1500 0 0 {name=l71 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 380 1500 0 1 {name=l72 sig_type=std_logic lab=vss}
T {gate load of the p0 Schmitt inputs on n1} 420 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1500 0 0 {name=MNR1 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 1470 0 1 {name=l73 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 740 1530 0 1 {name=l74 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 700 1500 0 0 {name=l75 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 740 1500 0 1 {name=l76 sig_type=std_logic lab=vss}
T {parks d1 low, 1.26 um adds the keeper drains of n1} 780 1440 0 0 0.2 0.2 {}
C {devices/capa.sym} 1080 1500 0 0 {name=C1 m=1 value=1f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1080 1470 0 0 {name=l77 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 1080 1530 0 0 {name=l78 sig_type=std_logic lab=vss}
T {ring node wire} 1120 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1700 0 0 {name=MPS2 L=0.25 W=0.42 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1670 0 1 {name=l79 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 1730 0 1 {name=l80 sig_type=std_logic lab=ps2}
C {devices/lab_pin.sym} -20 1700 0 0 {name=l81 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 20 1700 0 1 {name=l82 sig_type=std_logic lab=vdd}
T {two narrow units on vbp, as in every gro stage} 60 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 1700 0 0 {name=MPX2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 1670 0 1 {name=l83 sig_type=std_logic lab=ps2}
C {devices/lab_pin.sym} 380 1730 0 1 {name=l84 sig_type=std_logic lab=px2}
C {devices/lab_pin.sym} 340 1700 0 0 {name=l85 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 380 1700 0 1 {name=l86 sig_type=std_logic lab=vdd}
T {minimum input, between starver and gate} 420 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 1700 0 0 {name=MPG2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 1670 0 1 {name=l87 sig_type=std_logic lab=px2}
C {devices/lab_pin.sym} 740 1730 0 1 {name=l88 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 700 1700 0 0 {name=l89 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 740 1700 0 1 {name=l90 sig_type=std_logic lab=vdd}
T {gate device held on, next to the node} 780 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 1700 0 0 {name=MNG2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 1670 0 1 {name=l91 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 1100 1730 0 1 {name=l92 sig_type=std_logic lab=nx2}
C {devices/lab_pin.sym} 1060 1700 0 0 {name=l93 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1100 1700 0 1 {name=l94 sig_type=std_logic lab=vss}
T {gate device held on, next to the node} 1140 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 1700 0 0 {name=MNX2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 1670 0 1 {name=l95 sig_type=std_logic lab=nx2}
C {devices/lab_pin.sym} 1460 1730 0 1 {name=l96 sig_type=std_logic lab=ns2}
C {devices/lab_pin.sym} 1420 1700 0 0 {name=l97 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 1460 1700 0 1 {name=l98 sig_type=std_logic lab=vss}
T {minimum input} 1500 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1700 0 0 {name=MNS2 L=0.5 W=0.42 nf=1 mult=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1670 0 1 {name=l99 sig_type=std_logic lab=ns2}
C {devices/lab_pin.sym} 1820 1730 0 1 {name=l100 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1780 1700 0 0 {name=l101 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1820 1700 0 1 {name=l102 sig_type=std_logic lab=vss}
T {three narrow units on vbn, as in every gro stage} 1860 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1900 0 0 {name=MPL2 L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1870 0 1 {name=l103 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 1930 0 1 {name=l104 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 1900 0 0 {name=l105 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 20 1900 0 1 {name=l106 sig_type=std_logic lab=vdd}
T {with MNL2 about 1.6 ring node loads, the pfet share sets N at ff_hot against tt} 60 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 1900 0 0 {name=MNL2 L=0.15 W=5.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 1870 0 1 {name=l107 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 380 1930 0 1 {name=l108 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 340 1900 0 0 {name=l109 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 380 1900 0 1 {name=l110 sig_type=std_logic lab=vss}
T {sets N at tt} 420 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 1900 0 0 {name=MPR2 L=0.15 W=2.1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 1870 0 1 {name=l111 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 740 1930 0 1 {name=l112 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 700 1900 0 0 {name=l113 sig_type=std_logic lab=awake}
C {devices/lab_pin.sym} 740 1900 0 1 {name=l114 sig_type=std_logic lab=vdd}
T {parks d2 high, 2.1 um for the reset and keeper drains of 1.6 ring nodes} 780 1840 0 0 0.2 0.2 {}
C {devices/capa.sym} 1080 1900 0 0 {name=C2 m=1 value=1.6f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1080 1870 0 0 {name=l115 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 1080 1930 0 0 {name=l116 sig_type=std_logic lab=vss}
T {wire of 1.6 ring nodes} 1120 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2100 0 0 {name=MPS3 L=0.25 W=0.42 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2070 0 1 {name=l117 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 2130 0 1 {name=l118 sig_type=std_logic lab=ps3}
C {devices/lab_pin.sym} -20 2100 0 0 {name=l119 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 20 2100 0 1 {name=l120 sig_type=std_logic lab=vdd}
T {two narrow units on vbp, as in every gro stage} 60 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 2100 0 0 {name=MPX3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 2070 0 1 {name=l121 sig_type=std_logic lab=ps3}
C {devices/lab_pin.sym} 380 2130 0 1 {name=l122 sig_type=std_logic lab=px3}
C {devices/lab_pin.sym} 340 2100 0 0 {name=l123 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 380 2100 0 1 {name=l124 sig_type=std_logic lab=vdd}
T {minimum input} 420 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 2100 0 0 {name=MPG3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 2070 0 1 {name=l125 sig_type=std_logic lab=px3}
C {devices/lab_pin.sym} 740 2130 0 1 {name=l126 sig_type=std_logic lab=d3}
C {devices/lab_pin.sym} 700 2100 0 0 {name=l127 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 740 2100 0 1 {name=l128 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1080 2100 0 0 {name=MNG3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 2070 0 1 {name=l129 sig_type=std_logic lab=d3}
C {devices/lab_pin.sym} 1100 2130 0 1 {name=l130 sig_type=std_logic lab=nx3}
C {devices/lab_pin.sym} 1060 2100 0 0 {name=l131 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1100 2100 0 1 {name=l132 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1440 2100 0 0 {name=MNX3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 2070 0 1 {name=l133 sig_type=std_logic lab=nx3}
C {devices/lab_pin.sym} 1460 2130 0 1 {name=l134 sig_type=std_logic lab=ns3}
C {devices/lab_pin.sym} 1420 2100 0 0 {name=l135 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 1460 2100 0 1 {name=l136 sig_type=std_logic lab=vss}
T {minimum input} 1500 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 2100 0 0 {name=MNS3 L=0.5 W=0.42 nf=1 mult=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 2070 0 1 {name=l137 sig_type=std_logic lab=ns3}
C {devices/lab_pin.sym} 1820 2130 0 1 {name=l138 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1780 2100 0 0 {name=l139 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1820 2100 0 1 {name=l140 sig_type=std_logic lab=vss}
T {three narrow units on vbn, as in every gro stage} 1860 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2300 0 0 {name=MPL3 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2270 0 1 {name=l141 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 2330 0 1 {name=l142 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 2300 0 0 {name=l143 sig_type=std_logic lab=d3}
C {devices/lab_pin.sym} 20 2300 0 1 {name=l144 sig_type=std_logic lab=vdd}
T {pfet gate load, with the late tap about 1.6 ring node loads} 60 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 2300 0 0 {name=MNR3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 2270 0 1 {name=l145 sig_type=std_logic lab=d3}
C {devices/lab_pin.sym} 380 2330 0 1 {name=l146 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 340 2300 0 0 {name=l147 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 380 2300 0 1 {name=l148 sig_type=std_logic lab=vss}
T {parks d3 low, minimum} 420 2240 0 0 0.2 0.2 {}
C {devices/capa.sym} 720 2300 0 0 {name=C3 m=1 value=1f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 720 2270 0 0 {name=l149 sig_type=std_logic lab=d3}
C {devices/lab_pin.sym} 720 2330 0 0 {name=l150 sig_type=std_logic lab=vss}
T {ring node wire} 760 2240 0 0 0.2 0.2 {}
T {late tap} 0 2500 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2700 0 0 {name=MPTA L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2670 0 1 {name=l151 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 2730 0 1 {name=l152 sig_type=std_logic lab=tp}
C {devices/lab_pin.sym} -20 2700 0 0 {name=l153 sig_type=std_logic lab=d3}
C {devices/lab_pin.sym} 20 2700 0 1 {name=l154 sig_type=std_logic lab=vdd}
T {copy of the p0 Schmitt, so the line is read where p0 reads n1} 60 2640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 2700 0 0 {name=MPTB L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 2670 0 1 {name=l155 sig_type=std_logic lab=tp}
C {devices/lab_pin.sym} 380 2730 0 1 {name=l156 sig_type=std_logic lab=late_b}
C {devices/lab_pin.sym} 340 2700 0 0 {name=l157 sig_type=std_logic lab=d3}
C {devices/lab_pin.sym} 380 2700 0 1 {name=l158 sig_type=std_logic lab=vdd}
T {1.26 um as in gro} 420 2640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 2700 0 0 {name=MNTB L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 2670 0 1 {name=l159 sig_type=std_logic lab=late_b}
C {devices/lab_pin.sym} 740 2730 0 1 {name=l160 sig_type=std_logic lab=tn}
C {devices/lab_pin.sym} 700 2700 0 0 {name=l161 sig_type=std_logic lab=d3}
C {devices/lab_pin.sym} 740 2700 0 1 {name=l162 sig_type=std_logic lab=vss}
T {0.84 um as in gro} 780 2640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 2700 0 0 {name=MNTA L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 2670 0 1 {name=l163 sig_type=std_logic lab=tn}
C {devices/lab_pin.sym} 1100 2730 0 1 {name=l164 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1060 2700 0 0 {name=l165 sig_type=std_logic lab=d3}
C {devices/lab_pin.sym} 1100 2700 0 1 {name=l166 sig_type=std_logic lab=vss}
T {0.84 um as in gro} 1140 2640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 2700 0 0 {name=MPTF L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 2670 0 1 {name=l167 sig_type=std_logic lab=tp}
C {devices/lab_pin.sym} 1460 2730 0 1 {name=l168 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 2700 0 0 {name=l169 sig_type=std_logic lab=late_b}
C {devices/lab_pin.sym} 1460 2700 0 1 {name=l170 sig_type=std_logic lab=vdd}
T {long feedback, no nfet feedback, as in gro} 1500 2640 0 0 0.2 0.2 {}
T {window} 0 3100 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3300 0 0 {name=MPE1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 3270 0 1 {name=l171 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 3330 0 1 {name=l172 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} -20 3300 0 0 {name=l173 sig_type=std_logic lab=late_b}
C {devices/lab_pin.sym} 20 3300 0 1 {name=l174 sig_type=std_logic lab=vdd}
T {en_b = not(late_b and (tinn or (tinp and zero_b))), minimum gate} 60 3240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 3300 0 0 {name=MPE2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 3270 0 1 {name=l175 sig_type=std_logic lab=eu}
C {devices/lab_pin.sym} 380 3330 0 1 {name=l176 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 340 3300 0 0 {name=l177 sig_type=std_logic lab=tinn}
C {devices/lab_pin.sym} 380 3300 0 1 {name=l178 sig_type=std_logic lab=vdd}
T {minimum gate} 420 3240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 3300 0 0 {name=MPE3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 3270 0 1 {name=l179 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 740 3330 0 1 {name=l180 sig_type=std_logic lab=eu}
C {devices/lab_pin.sym} 700 3300 0 0 {name=l181 sig_type=std_logic lab=tinp}
C {devices/lab_pin.sym} 740 3300 0 1 {name=l182 sig_type=std_logic lab=vdd}
T {minimum gate} 780 3240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 3300 0 0 {name=MPE4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 3270 0 1 {name=l183 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1100 3330 0 1 {name=l184 sig_type=std_logic lab=eu}
C {devices/lab_pin.sym} 1060 3300 0 0 {name=l185 sig_type=std_logic lab=zero_b}
C {devices/lab_pin.sym} 1100 3300 0 1 {name=l186 sig_type=std_logic lab=vdd}
T {minimum gate} 1140 3240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 3300 0 0 {name=MNE1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 3270 0 1 {name=l187 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 1460 3330 0 1 {name=l188 sig_type=std_logic lab=em}
C {devices/lab_pin.sym} 1420 3300 0 0 {name=l189 sig_type=std_logic lab=late_b}
C {devices/lab_pin.sym} 1460 3300 0 1 {name=l190 sig_type=std_logic lab=vss}
T {late_b loads like the p0 inverter in gro} 1500 3240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 3300 0 0 {name=MNE2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 3270 0 1 {name=l191 sig_type=std_logic lab=em}
C {devices/lab_pin.sym} 1820 3330 0 1 {name=l192 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1780 3300 0 0 {name=l193 sig_type=std_logic lab=tinn}
C {devices/lab_pin.sym} 1820 3300 0 1 {name=l194 sig_type=std_logic lab=vss}
T {minimum gate} 1860 3240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3500 0 0 {name=MNE3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 3470 0 1 {name=l195 sig_type=std_logic lab=em}
C {devices/lab_pin.sym} 20 3530 0 1 {name=l196 sig_type=std_logic lab=ek}
C {devices/lab_pin.sym} -20 3500 0 0 {name=l197 sig_type=std_logic lab=tinp}
C {devices/lab_pin.sym} 20 3500 0 1 {name=l198 sig_type=std_logic lab=vss}
T {minimum gate} 60 3440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 3500 0 0 {name=MNE4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 3470 0 1 {name=l199 sig_type=std_logic lab=ek}
C {devices/lab_pin.sym} 380 3530 0 1 {name=l200 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 340 3500 0 0 {name=l201 sig_type=std_logic lab=zero_b}
C {devices/lab_pin.sym} 380 3500 0 1 {name=l202 sig_type=std_logic lab=vss}
T {in Z, tinn alone opens the window} 420 3440 0 0 0.2 0.2 {}
C {devices/capa.sym} 720 3500 0 0 {name=CEB m=1 value=0.5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 720 3470 0 0 {name=l203 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 720 3530 0 0 {name=l204 sig_type=std_logic lab=vss}
T {local wire} 760 3440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 3500 0 0 {name=MPO L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 3470 0 1 {name=l205 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1100 3530 0 1 {name=l206 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1060 3500 0 0 {name=l207 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 1100 3500 0 1 {name=l208 sig_type=std_logic lab=vdd}
T {drives the gro gates and the readout window input} 1140 3440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 3500 0 0 {name=MNO L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 3470 0 1 {name=l209 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1460 3530 0 1 {name=l210 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 3500 0 0 {name=l211 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 1460 3500 0 1 {name=l212 sig_type=std_logic lab=vss}
T {minimum} 1500 3440 0 0 0.2 0.2 {}
C {devices/capa.sym} 1800 3500 0 0 {name=CEN m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1800 3470 0 0 {name=l213 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1800 3530 0 0 {name=l214 sig_type=std_logic lab=vss}
T {route to gro and the readout} 1840 3440 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 0 2900 0 0 {name=MPLK L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2870 0 1 {name=l315 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 2930 0 1 {name=l316 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 2900 0 0 {name=l317 sig_type=std_logic lab=late_b}
C {devices/lab_pin.sym} 20 2900 0 1 {name=l318 sig_type=std_logic lab=vdd}
T {dummy gate, with MNLK the load of the stage 1 keeper on tq1 in gro} 60 2840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 2900 0 0 {name=MNLK L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 2870 0 1 {name=l319 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 380 2930 0 1 {name=l320 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 340 2900 0 0 {name=l321 sig_type=std_logic lab=late_b}
C {devices/lab_pin.sym} 380 2900 0 1 {name=l322 sig_type=std_logic lab=vss}
T {dummy gate, as MNKD1 in gro} 420 2840 0 0 0.2 0.2 {}