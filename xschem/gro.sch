v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=en}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=rst}
C {devices/iopin.sym} -400 80 0 0 {name=p3 lab=ib}
C {devices/opin.sym} -400 120 0 0 {name=p4 lab=vbn}
C {devices/opin.sym} -400 160 0 0 {name=p5 lab=vbp}
C {devices/opin.sym} -400 200 0 0 {name=p6 lab=ring_clk}
C {devices/iopin.sym} -400 240 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -400 280 0 0 {name=p8 lab=vss}
T {gro} -400 -120 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=MPD L=6.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 330 0 1 {name=l2 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} -20 300 0 0 {name=l3 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 20 300 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {long L sets the 1:50 copy into the ring starvers at 0.25 uA} 60 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 360 300 0 0 {name=RB W=0.35 L=2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 360 270 0 0 {name=l5 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 360 330 0 0 {name=l6 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 340 300 0 0 {name=l7 sig_type=std_logic lab=vss}
T {separates the vbp pin from the ib pin, no dc current} 400 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 300 0 0 {name=CBP model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 270 0 0 {name=l8 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 720 330 0 0 {name=l9 sig_type=std_logic lab=vdd}
T {about 0.45 pF, holds vbp against the starvers gate kick} 760 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 300 0 0 {name=MPM L=6.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 270 0 1 {name=l10 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1100 330 0 1 {name=l11 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1060 300 0 0 {name=l12 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1100 300 0 1 {name=l13 sig_type=std_logic lab=vdd}
T {same size as MPD, copies ib into the NMOS diode} 1140 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 300 0 0 {name=MND L=6.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 270 0 1 {name=l14 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1460 330 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 300 0 0 {name=l16 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1460 300 0 1 {name=l17 sig_type=std_logic lab=vss}
T {long L sets the 1:50 copy into the ring starvers} 1500 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 300 0 0 {name=CBN model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 270 0 0 {name=l18 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1800 330 0 0 {name=l19 sig_type=std_logic lab=vss}
T {about 0.45 pF, holds vbn against gate kick} 1840 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 500 0 0 {name=MPS1 L=0.5 W=1.68 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 470 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 530 0 1 {name=l21 sig_type=std_logic lab=ps1}
C {devices/lab_pin.sym} -20 500 0 0 {name=l22 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 20 500 0 1 {name=l23 sig_type=std_logic lab=vdd}
T {four 0.42 um fingers, about 13 uA while switching, sets the period} 60 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 500 0 0 {name=MNS1 L=0.5 W=1.68 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 470 0 1 {name=l24 sig_type=std_logic lab=ns1}
C {devices/lab_pin.sym} 380 530 0 1 {name=l25 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 340 500 0 0 {name=l26 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 380 500 0 1 {name=l27 sig_type=std_logic lab=vss}
T {four fingers, ctoi replicas use two of them} 420 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 500 0 0 {name=MPX1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 470 0 1 {name=l28 sig_type=std_logic lab=ps1}
C {devices/lab_pin.sym} 740 530 0 1 {name=l29 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 700 500 0 0 {name=l30 sig_type=std_logic lab=n5}
C {devices/lab_pin.sym} 740 500 0 1 {name=l31 sig_type=std_logic lab=vdd}
T {minimum switches keep every ring node near 5 fF} 780 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 500 0 0 {name=MPE1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 470 0 1 {name=l32 sig_type=std_logic lab=ps1}
C {devices/lab_pin.sym} 1100 530 0 1 {name=l33 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 1060 500 0 0 {name=l34 sig_type=std_logic lab=en_l}
C {devices/lab_pin.sym} 1100 500 0 1 {name=l35 sig_type=std_logic lab=vdd}
T {en_l low holds n1 high, so the ring stops with all nodes at the rails} 1140 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 500 0 0 {name=MNX1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 470 0 1 {name=l36 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 1460 530 0 1 {name=l37 sig_type=std_logic lab=nm1}
C {devices/lab_pin.sym} 1420 500 0 0 {name=l38 sig_type=std_logic lab=n5}
C {devices/lab_pin.sym} 1460 500 0 1 {name=l39 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 500 0 0 {name=MNE1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 470 0 1 {name=l40 sig_type=std_logic lab=nm1}
C {devices/lab_pin.sym} 1820 530 0 1 {name=l41 sig_type=std_logic lab=ns1}
C {devices/lab_pin.sym} 1780 500 0 0 {name=l42 sig_type=std_logic lab=en_l}
C {devices/lab_pin.sym} 1820 500 0 1 {name=l43 sig_type=std_logic lab=vss}
C {devices/capa.sym} 0 700 0 0 {name=C1 m=1 value=1f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 0 670 0 0 {name=l44 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 0 730 0 0 {name=l45 sig_type=std_logic lab=vss}
T {ring node wire, 1 fF each} 40 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 700 0 0 {name=MPS2 L=0.5 W=1.68 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 670 0 1 {name=l46 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 730 0 1 {name=l47 sig_type=std_logic lab=ps2}
C {devices/lab_pin.sym} 340 700 0 0 {name=l48 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 380 700 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 720 700 0 0 {name=MNS2 L=0.5 W=1.68 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 670 0 1 {name=l50 sig_type=std_logic lab=ns2}
C {devices/lab_pin.sym} 740 730 0 1 {name=l51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 700 700 0 0 {name=l52 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 740 700 0 1 {name=l53 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1080 700 0 0 {name=MPX2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 670 0 1 {name=l54 sig_type=std_logic lab=ps2}
C {devices/lab_pin.sym} 1100 730 0 1 {name=l55 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 1060 700 0 0 {name=l56 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 1100 700 0 1 {name=l57 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1440 700 0 0 {name=MNX2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 670 0 1 {name=l58 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 1460 730 0 1 {name=l59 sig_type=std_logic lab=ns2}
C {devices/lab_pin.sym} 1420 700 0 0 {name=l60 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 1460 700 0 1 {name=l61 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1800 700 0 0 {name=C2 m=1 value=1f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1800 670 0 0 {name=l62 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 1800 730 0 0 {name=l63 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 900 0 0 {name=MPS3 L=0.5 W=1.68 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 870 0 1 {name=l64 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 930 0 1 {name=l65 sig_type=std_logic lab=ps3}
C {devices/lab_pin.sym} -20 900 0 0 {name=l66 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 20 900 0 1 {name=l67 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 360 900 0 0 {name=MNS3 L=0.5 W=1.68 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 870 0 1 {name=l68 sig_type=std_logic lab=ns3}
C {devices/lab_pin.sym} 380 930 0 1 {name=l69 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 340 900 0 0 {name=l70 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 380 900 0 1 {name=l71 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 720 900 0 0 {name=MPX3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 870 0 1 {name=l72 sig_type=std_logic lab=ps3}
C {devices/lab_pin.sym} 740 930 0 1 {name=l73 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 700 900 0 0 {name=l74 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 740 900 0 1 {name=l75 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1080 900 0 0 {name=MNX3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 870 0 1 {name=l76 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 1100 930 0 1 {name=l77 sig_type=std_logic lab=ns3}
C {devices/lab_pin.sym} 1060 900 0 0 {name=l78 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 1100 900 0 1 {name=l79 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1440 900 0 0 {name=C3 m=1 value=1f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1440 870 0 0 {name=l80 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 1440 930 0 0 {name=l81 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 900 0 0 {name=MPS4 L=0.5 W=1.68 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 870 0 1 {name=l82 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1820 930 0 1 {name=l83 sig_type=std_logic lab=ps4}
C {devices/lab_pin.sym} 1780 900 0 0 {name=l84 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1820 900 0 1 {name=l85 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1100 0 0 {name=MNS4 L=0.5 W=1.68 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l86 sig_type=std_logic lab=ns4}
C {devices/lab_pin.sym} 20 1130 0 1 {name=l87 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l88 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 20 1100 0 1 {name=l89 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 360 1100 0 0 {name=MPX4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 1070 0 1 {name=l90 sig_type=std_logic lab=ps4}
C {devices/lab_pin.sym} 380 1130 0 1 {name=l91 sig_type=std_logic lab=n4}
C {devices/lab_pin.sym} 340 1100 0 0 {name=l92 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 380 1100 0 1 {name=l93 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 720 1100 0 0 {name=MNX4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 1070 0 1 {name=l94 sig_type=std_logic lab=n4}
C {devices/lab_pin.sym} 740 1130 0 1 {name=l95 sig_type=std_logic lab=ns4}
C {devices/lab_pin.sym} 700 1100 0 0 {name=l96 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 740 1100 0 1 {name=l97 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1080 1100 0 0 {name=C4 m=1 value=1f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1080 1070 0 0 {name=l98 sig_type=std_logic lab=n4}
C {devices/lab_pin.sym} 1080 1130 0 0 {name=l99 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1440 1100 0 0 {name=MPS5 L=0.5 W=1.68 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 1070 0 1 {name=l100 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1460 1130 0 1 {name=l101 sig_type=std_logic lab=ps5}
C {devices/lab_pin.sym} 1420 1100 0 0 {name=l102 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1460 1100 0 1 {name=l103 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1100 0 0 {name=MNS5 L=0.5 W=1.68 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1070 0 1 {name=l104 sig_type=std_logic lab=ns5}
C {devices/lab_pin.sym} 1820 1130 0 1 {name=l105 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1780 1100 0 0 {name=l106 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1820 1100 0 1 {name=l107 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 1300 0 0 {name=MPX5 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1270 0 1 {name=l108 sig_type=std_logic lab=ps5}
C {devices/lab_pin.sym} 20 1330 0 1 {name=l109 sig_type=std_logic lab=n5}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l110 sig_type=std_logic lab=n4}
C {devices/lab_pin.sym} 20 1300 0 1 {name=l111 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 360 1300 0 0 {name=MNX5 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 1270 0 1 {name=l112 sig_type=std_logic lab=n5}
C {devices/lab_pin.sym} 380 1330 0 1 {name=l113 sig_type=std_logic lab=ns5}
C {devices/lab_pin.sym} 340 1300 0 0 {name=l114 sig_type=std_logic lab=n4}
C {devices/lab_pin.sym} 380 1300 0 1 {name=l115 sig_type=std_logic lab=vss}
C {devices/capa.sym} 720 1300 0 0 {name=C5 m=1 value=1f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 720 1270 0 0 {name=l116 sig_type=std_logic lab=n5}
C {devices/lab_pin.sym} 720 1330 0 0 {name=l117 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1080 1300 0 0 {name=MPR L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 1270 0 1 {name=l118 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1100 1330 0 1 {name=l119 sig_type=std_logic lab=rst_b}
C {devices/lab_pin.sym} 1060 1300 0 0 {name=l120 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 1100 1300 0 1 {name=l121 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1440 1300 0 0 {name=MNR L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 1270 0 1 {name=l122 sig_type=std_logic lab=rst_b}
C {devices/lab_pin.sym} 1460 1330 0 1 {name=l123 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 1300 0 0 {name=l124 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 1460 1300 0 1 {name=l125 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1300 0 0 {name=MNL1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1270 0 1 {name=l126 sig_type=std_logic lab=en_lb}
C {devices/lab_pin.sym} 1820 1330 0 1 {name=l127 sig_type=std_logic lab=pd1}
C {devices/lab_pin.sym} 1780 1300 0 0 {name=l128 sig_type=std_logic lab=rst_b}
C {devices/lab_pin.sym} 1820 1300 0 1 {name=l129 sig_type=std_logic lab=vss}
T {en sets en_l at once but clears it only while n3 and n5 are both low, when n1 is rising anyway} 1860 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1500 0 0 {name=MNL2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1470 0 1 {name=l130 sig_type=std_logic lab=pd1}
C {devices/lab_pin.sym} 20 1530 0 1 {name=l131 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l132 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 20 1500 0 1 {name=l133 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 360 1500 0 0 {name=MNL3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 1470 0 1 {name=l134 sig_type=std_logic lab=pd1}
C {devices/lab_pin.sym} 380 1530 0 1 {name=l135 sig_type=std_logic lab=pd2}
C {devices/lab_pin.sym} 340 1500 0 0 {name=l136 sig_type=std_logic lab=en_l}
C {devices/lab_pin.sym} 380 1500 0 1 {name=l137 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 720 1500 0 0 {name=MNL4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 1470 0 1 {name=l138 sig_type=std_logic lab=pd2}
C {devices/lab_pin.sym} 740 1530 0 1 {name=l139 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 700 1500 0 0 {name=l140 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 740 1500 0 1 {name=l141 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1080 1500 0 0 {name=MNL5 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 1470 0 1 {name=l142 sig_type=std_logic lab=pd2}
C {devices/lab_pin.sym} 1100 1530 0 1 {name=l143 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1060 1500 0 0 {name=l144 sig_type=std_logic lab=n5}
C {devices/lab_pin.sym} 1100 1500 0 1 {name=l145 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1440 1500 0 0 {name=MPL1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 1470 0 1 {name=l146 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1460 1530 0 1 {name=l147 sig_type=std_logic lab=en_lb}
C {devices/lab_pin.sym} 1420 1500 0 0 {name=l148 sig_type=std_logic lab=rst_b}
C {devices/lab_pin.sym} 1460 1500 0 1 {name=l149 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1500 0 0 {name=MPL2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1470 0 1 {name=l150 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1820 1530 0 1 {name=l151 sig_type=std_logic lab=pu1}
C {devices/lab_pin.sym} 1780 1500 0 0 {name=l152 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1820 1500 0 1 {name=l153 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 1700 0 0 {name=MPL3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1670 0 1 {name=l154 sig_type=std_logic lab=pu1}
C {devices/lab_pin.sym} 20 1730 0 1 {name=l155 sig_type=std_logic lab=en_lb}
C {devices/lab_pin.sym} -20 1700 0 0 {name=l156 sig_type=std_logic lab=en_l}
C {devices/lab_pin.sym} 20 1700 0 1 {name=l157 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 360 1700 0 0 {name=MPL4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 1670 0 1 {name=l158 sig_type=std_logic lab=pu1}
C {devices/lab_pin.sym} 380 1730 0 1 {name=l159 sig_type=std_logic lab=pu2}
C {devices/lab_pin.sym} 340 1700 0 0 {name=l160 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 380 1700 0 1 {name=l161 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 720 1700 0 0 {name=MPL5 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 1670 0 1 {name=l162 sig_type=std_logic lab=pu2}
C {devices/lab_pin.sym} 740 1730 0 1 {name=l163 sig_type=std_logic lab=en_lb}
C {devices/lab_pin.sym} 700 1700 0 0 {name=l164 sig_type=std_logic lab=n5}
C {devices/lab_pin.sym} 740 1700 0 1 {name=l165 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1080 1700 0 0 {name=MPL6 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 1670 0 1 {name=l166 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1100 1730 0 1 {name=l167 sig_type=std_logic lab=en_l}
C {devices/lab_pin.sym} 1060 1700 0 0 {name=l168 sig_type=std_logic lab=en_lb}
C {devices/lab_pin.sym} 1100 1700 0 1 {name=l169 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1440 1700 0 0 {name=MNL6 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 1670 0 1 {name=l170 sig_type=std_logic lab=en_l}
C {devices/lab_pin.sym} 1460 1730 0 1 {name=l171 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 1700 0 0 {name=l172 sig_type=std_logic lab=en_lb}
C {devices/lab_pin.sym} 1460 1700 0 1 {name=l173 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1800 1700 0 0 {name=C6 m=1 value=1f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1800 1670 0 0 {name=l174 sig_type=std_logic lab=en_l}
C {devices/lab_pin.sym} 1800 1730 0 0 {name=l175 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 1900 0 0 {name=MPT1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1870 0 1 {name=l176 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 1930 0 1 {name=l177 sig_type=std_logic lab=tp}
C {devices/lab_pin.sym} -20 1900 0 0 {name=l178 sig_type=std_logic lab=n4}
C {devices/lab_pin.sym} 20 1900 0 1 {name=l179 sig_type=std_logic lab=vdd}
T {Schmitt on the ring tap, so no runt passes} 60 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 1900 0 0 {name=MPT2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 1870 0 1 {name=l180 sig_type=std_logic lab=tp}
C {devices/lab_pin.sym} 380 1930 0 1 {name=l181 sig_type=std_logic lab=tq}
C {devices/lab_pin.sym} 340 1900 0 0 {name=l182 sig_type=std_logic lab=n4}
C {devices/lab_pin.sym} 380 1900 0 1 {name=l183 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 720 1900 0 0 {name=MNT2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 1870 0 1 {name=l184 sig_type=std_logic lab=tq}
C {devices/lab_pin.sym} 740 1930 0 1 {name=l185 sig_type=std_logic lab=tn}
C {devices/lab_pin.sym} 700 1900 0 0 {name=l186 sig_type=std_logic lab=n4}
C {devices/lab_pin.sym} 740 1900 0 1 {name=l187 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1080 1900 0 0 {name=MNT1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 1870 0 1 {name=l188 sig_type=std_logic lab=tn}
C {devices/lab_pin.sym} 1100 1930 0 1 {name=l189 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1060 1900 0 0 {name=l190 sig_type=std_logic lab=n4}
C {devices/lab_pin.sym} 1100 1900 0 1 {name=l191 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1440 1900 0 0 {name=MPT3 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 1870 0 1 {name=l192 sig_type=std_logic lab=tp}
C {devices/lab_pin.sym} 1460 1930 0 1 {name=l193 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 1900 0 0 {name=l194 sig_type=std_logic lab=tq}
C {devices/lab_pin.sym} 1460 1900 0 1 {name=l195 sig_type=std_logic lab=vdd}
T {weak hysteresis feedback, long L keeps the crowbar charge low} 1500 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1900 0 0 {name=MNT3 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1870 0 1 {name=l196 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1820 1930 0 1 {name=l197 sig_type=std_logic lab=tn}
C {devices/lab_pin.sym} 1780 1900 0 0 {name=l198 sig_type=std_logic lab=tq}
C {devices/lab_pin.sym} 1820 1900 0 1 {name=l199 sig_type=std_logic lab=vss}
C {devices/capa.sym} 0 2100 0 0 {name=C7 m=1 value=0.5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 0 2070 0 0 {name=l200 sig_type=std_logic lab=tq}
C {devices/lab_pin.sym} 0 2130 0 0 {name=l201 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 360 2100 0 0 {name=MPO L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 2070 0 1 {name=l202 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 2130 0 1 {name=l203 sig_type=std_logic lab=ring_clk}
C {devices/lab_pin.sym} 340 2100 0 0 {name=l204 sig_type=std_logic lab=tq}
C {devices/lab_pin.sym} 380 2100 0 1 {name=l205 sig_type=std_logic lab=vdd}
T {minimum driver, two flop clocks and the route} 420 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 2100 0 0 {name=MNO L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 2070 0 1 {name=l206 sig_type=std_logic lab=ring_clk}
C {devices/lab_pin.sym} 740 2130 0 1 {name=l207 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 700 2100 0 0 {name=l208 sig_type=std_logic lab=tq}
C {devices/lab_pin.sym} 740 2100 0 1 {name=l209 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1080 2100 0 0 {name=C8 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1080 2070 0 0 {name=l210 sig_type=std_logic lab=ring_clk}
C {devices/lab_pin.sym} 1080 2130 0 0 {name=l211 sig_type=std_logic lab=vss}
T {route to the counter} 1120 2040 0 0 0.2 0.2 {}
