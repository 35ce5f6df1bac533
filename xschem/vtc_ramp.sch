v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=pd}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=ib}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=ramp_rst}
C {devices/opin.sym} -400 120 0 0 {name=p4 lab=ramp}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=vss}
T {Ramp generator} -420 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MDA L=8 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 20 30 0 1 {name=l2 lab=nd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=ib}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {Reference for the sunk ib, built like each output unit.\nLow Vt keeps every unit in weak inversion.} 80 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 160 0 0 {name=MDB L=0.5 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 130 0 1 {name=l5 lab=nd}
C {devices/lab_pin.sym} 20 190 0 1 {name=l6 lab=ib}
C {devices/lab_pin.sym} -20 160 0 0 {name=l7 lab=ib}
C {devices/lab_pin.sym} 20 160 0 1 {name=l8 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 360 0 0 {name=MSA1 L=8 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 330 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 20 390 0 1 {name=l10 lab=ns1}
C {devices/lab_pin.sym} -20 360 0 0 {name=l11 lab=ib}
C {devices/lab_pin.sym} 20 360 0 1 {name=l12 lab=vdd}
T {Two self-cascoded units give about 0.5 uA. The upper device, at 16 times\nthe W/L of the lower one, holds it at a few Ut. The upper device is kept\nsmall: near the top of the ramp it leaves saturation, and the channel\ncharge of a large gate (W = 80, L = 2) coupled the ramp onto ib and\ncut the slope by 11 % at 1.62 V and 125 C.} 80 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 520 0 0 {name=MSB1 L=0.5 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 490 0 1 {name=l13 lab=ns1}
C {devices/lab_pin.sym} 20 550 0 1 {name=l14 lab=ramp}
C {devices/lab_pin.sym} -20 520 0 0 {name=l15 lab=ib}
C {devices/lab_pin.sym} 20 520 0 1 {name=l16 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 720 0 0 {name=MSA2 L=8 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 690 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 20 750 0 1 {name=l18 lab=ns2}
C {devices/lab_pin.sym} -20 720 0 0 {name=l19 lab=ib}
C {devices/lab_pin.sym} 20 720 0 1 {name=l20 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 880 0 0 {name=MSB2 L=0.5 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 850 0 1 {name=l21 lab=ns2}
C {devices/lab_pin.sym} 20 910 0 1 {name=l22 lab=ramp}
C {devices/lab_pin.sym} -20 880 0 0 {name=l23 lab=ib}
C {devices/lab_pin.sym} 20 880 0 1 {name=l24 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1100 0 0 {name=CR model=cap_mim_m3_1 W=24.6 L=24.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1070 0 1 {name=l25 lab=ramp}
C {devices/lab_pin.sym} 0 1130 0 1 {name=l26 lab=vss}
T {C_R with the bottom plate on vss. Sized with the\ntwo comparator inputs (about 0.13 pF) and the small\nsource drains for 0.37 V/us, which keeps S near\n900 counts (0.4 C a code) with fewer ring periods.} 40 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MR L=0.5 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l27 lab=ramp}
C {devices/lab_pin.sym} 620 30 0 1 {name=l28 lab=vss}
C {devices/lab_pin.sym} 580 0 0 0 {name=l29 lab=ramp_rst}
C {devices/lab_pin.sym} 620 0 0 1 {name=l30 lab=vss}
T {Reset. L = 0.5 keeps its leakage at 125 C well under\n0.1 % of the charging current.} 680 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=MP L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 170 0 1 {name=l31 lab=ramp}
C {devices/lab_pin.sym} 620 230 0 1 {name=l32 lab=vss}
C {devices/lab_pin.sym} 580 200 0 0 {name=l33 lab=pd}
C {devices/lab_pin.sym} 620 200 0 1 {name=l34 lab=vss}
T {Holds the ramp at vss in power-down} 680 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 400 0 0 {name=MU L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 370 0 1 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 620 430 0 1 {name=l36 lab=ib}
C {devices/lab_pin.sym} 580 400 0 0 {name=l37 lab=pdb}
C {devices/lab_pin.sym} 620 400 0 1 {name=l38 lab=vdd}
T {Turns the mirror off in power-down} 680 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 600 0 0 {name=MIP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 570 0 1 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 620 630 0 1 {name=l40 lab=pdb}
C {devices/lab_pin.sym} 580 600 0 0 {name=l41 lab=pd}
C {devices/lab_pin.sym} 620 600 0 1 {name=l42 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 760 0 0 {name=MIN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 730 0 1 {name=l43 lab=pdb}
C {devices/lab_pin.sym} 620 790 0 1 {name=l44 lab=vss}
C {devices/lab_pin.sym} 580 760 0 0 {name=l45 lab=pd}
C {devices/lab_pin.sym} 620 760 0 1 {name=l46 lab=vss}
C {devices/capa.sym} 1100 0 0 0 {name=CW1 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1100 -30 0 1 {name=l47 lab=ib}
C {devices/lab_pin.sym} 1100 30 0 1 {name=l48 lab=vss}
C {devices/capa.sym} 1100 200 0 0 {name=CW2 m=1 value=10f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1100 170 0 1 {name=l49 lab=ramp}
C {devices/lab_pin.sym} 1100 230 0 1 {name=l50 lab=vss}
C {devices/capa.sym} 1100 400 0 0 {name=CW3 m=1 value=0.5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1100 370 0 1 {name=l51 lab=pdb}
C {devices/lab_pin.sym} 1100 430 0 1 {name=l52 lab=vss}
C {devices/capa.sym} 1100 600 0 0 {name=CW4 m=1 value=1f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1100 570 0 1 {name=l53 lab=nd}
C {devices/lab_pin.sym} 1100 630 0 1 {name=l54 lab=vss}
C {devices/capa.sym} 1100 800 0 0 {name=CW5 m=1 value=1f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1100 770 0 1 {name=l55 lab=ns1}
C {devices/lab_pin.sym} 1100 830 0 1 {name=l56 lab=vss}
C {devices/capa.sym} 1100 1000 0 0 {name=CW6 m=1 value=1f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1100 970 0 1 {name=l57 lab=ns2}
C {devices/lab_pin.sym} 1100 1030 0 1 {name=l58 lab=vss}
T {The ramp runs to both comparators} 1160 180 0 0 0.2 0.2 {}
