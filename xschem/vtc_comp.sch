v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=pd}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=ib}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=vin}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=ramp}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=track}
C {devices/opin.sym} -400 200 0 0 {name=p6 lab=out}
C {devices/iopin.sym} -400 240 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -400 280 0 0 {name=p8 lab=vss}
T {Auto-zeroed ramp comparator} -420 -200 0 0 0.2 0.2 {}
T {Bias} -20 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MB L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 20 30 0 1 {name=l2 lab=ib}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=ib}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {Diode for the sunk ib (0.25 uA)} 80 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MU L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 20 230 0 1 {name=l6 lab=ib}
C {devices/lab_pin.sym} -20 200 0 0 {name=l7 lab=pdb}
C {devices/lab_pin.sym} 20 200 0 1 {name=l8 lab=vdd}
T {Turns every mirror off in power-down} 80 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 400 0 0 {name=MCP L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 20 430 0 1 {name=l10 lab=vcas}
C {devices/lab_pin.sym} -20 400 0 0 {name=l11 lab=ib}
C {devices/lab_pin.sym} 20 400 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MCN L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 1 {name=l13 lab=vcas}
C {devices/lab_pin.sym} 20 630 0 1 {name=l14 lab=vss}
C {devices/lab_pin.sym} -20 600 0 0 {name=l15 lab=vcas}
C {devices/lab_pin.sym} 20 600 0 1 {name=l16 lab=vss}
T {Long diode sets vcas near 0.75 V, which puts x about\n0.3 V below the auto-zero level of a.} 80 580 0 0 0.2 0.2 {}
T {Input network} 780 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 0 0 0 {name=CIN model=cap_mim_m3_1 W=6.9 L=6.9 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 -30 0 1 {name=l17 lab=top}
C {devices/lab_pin.sym} 800 30 0 1 {name=l18 lab=plate}
T {Input, 0.1 pF. With CP it forms a divider of about 0.35, so\nthe top plate stays above -0.2 V for a 1.43 V step.} 840 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 200 0 0 {name=CP model=cap_mim_m3_1 W=9.3 L=9.3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 170 0 1 {name=l19 lab=top}
C {devices/lab_pin.sym} 800 230 0 1 {name=l20 lab=vss}
T {Divider, 0.18 pF} 840 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 400 0 0 {name=CINJ model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 370 0 1 {name=l21 lab=top}
C {devices/lab_pin.sym} 800 430 0 1 {name=l22 lab=t4}
T {Shift. Its step of -vdd on t4 moves every crossing by\nvdd CINJ / CIN (48 mV at 1.8 V). The first-stage delay\nadds about 20 mV at 0.3 V/us. 1 x 1 um is the least MIM.} 840 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=MAZ L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 570 0 1 {name=l23 lab=a}
C {devices/lab_pin.sym} 820 630 0 1 {name=l24 lab=top}
C {devices/lab_pin.sym} 780 600 0 0 {name=l25 lab=track}
C {devices/lab_pin.sym} 820 600 0 1 {name=l26 lab=vss}
T {Auto-zero, opened by track itself, about 1 ns before\nthe plate leaves vin.} 880 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 800 0 0 {name=MVN L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 770 0 1 {name=l27 lab=vin}
C {devices/lab_pin.sym} 820 830 0 1 {name=l28 lab=plate}
C {devices/lab_pin.sym} 780 800 0 0 {name=l29 lab=t4}
C {devices/lab_pin.sym} 820 800 0 1 {name=l30 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 960 0 0 {name=MVP L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 930 0 1 {name=l31 lab=vin}
C {devices/lab_pin.sym} 820 990 0 1 {name=l32 lab=plate}
C {devices/lab_pin.sym} 780 960 0 0 {name=l33 lab=t3}
C {devices/lab_pin.sym} 820 960 0 1 {name=l34 lab=vdd}
T {Plate to vin while tracking} 880 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1160 0 0 {name=MRN L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1130 0 1 {name=l35 lab=ramp}
C {devices/lab_pin.sym} 820 1190 0 1 {name=l36 lab=plate}
C {devices/lab_pin.sym} 780 1160 0 0 {name=l37 lab=t3}
C {devices/lab_pin.sym} 820 1160 0 1 {name=l38 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 1320 0 0 {name=MRP L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1290 0 1 {name=l39 lab=ramp}
C {devices/lab_pin.sym} 820 1350 0 1 {name=l40 lab=plate}
C {devices/lab_pin.sym} 780 1320 0 0 {name=l41 lab=t4}
C {devices/lab_pin.sym} 820 1320 0 1 {name=l42 lab=vdd}
T {Plate to ramp while converting} 880 1300 0 0 0.2 0.2 {}
T {First stage} 1580 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 0 0 0 {name=ML1 L=4 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l44 lab=a}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l45 lab=ib}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l46 lab=vdd}
T {0.75 uA load. It slews the 0.29 pF top plate back to the\nauto-zero level within the 1 us track phase.} 1680 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 200 0 0 {name=M2 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 170 0 1 {name=l47 lab=a}
C {devices/lab_pin.sym} 1620 230 0 1 {name=l48 lab=x}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l49 lab=vcas}
C {devices/lab_pin.sym} 1620 200 0 1 {name=l50 lab=vss}
T {Cascode. It keeps x still while a swings, so that\nlittle Miller charge reaches the ramp.} 1680 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 400 0 0 {name=M1 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 370 0 1 {name=l51 lab=x}
C {devices/lab_pin.sym} 1620 430 0 1 {name=l52 lab=vss}
C {devices/lab_pin.sym} 1580 400 0 0 {name=l53 lab=top}
C {devices/lab_pin.sym} 1620 400 0 1 {name=l54 lab=vss}
T {Input. Small, because auto-zero removes its offset\nand its Cgd carries the kickback.} 1680 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 600 0 0 {name=MK L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 570 0 1 {name=l55 lab=a}
C {devices/lab_pin.sym} 1620 630 0 1 {name=l56 lab=vss}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l57 lab=vss}
C {devices/lab_pin.sym} 1620 600 0 1 {name=l58 lab=vdd}
T {Clamps a near 1.1 V before the trip. The smaller swing\nshortens the delay and its spread between copies.} 1680 580 0 0 0.2 0.2 {}
T {Second stage and output} 2380 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 0 0 0 {name=ML2 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2420 -30 0 1 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 2420 30 0 1 {name=l60 lab=b}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l61 lab=ib}
C {devices/lab_pin.sym} 2420 0 0 1 {name=l62 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2400 200 0 0 {name=M4 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 170 0 1 {name=l63 lab=b}
C {devices/lab_pin.sym} 2420 230 0 1 {name=l64 lab=vss}
C {devices/lab_pin.sym} 2380 200 0 0 {name=l65 lab=a}
C {devices/lab_pin.sym} 2420 200 0 1 {name=l66 lab=vss}
T {W/L of M1 at a third of its current, so b stays\nlow while a sits at the auto-zero level. Kept small\nbecause the gate load on a sets the delay.} 2480 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 400 0 0 {name=MBR L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 370 0 1 {name=l67 lab=b}
C {devices/lab_pin.sym} 2420 430 0 1 {name=l68 lab=vss}
C {devices/lab_pin.sym} 2380 400 0 0 {name=l69 lab=rst}
C {devices/lab_pin.sym} 2420 400 0 1 {name=l70 lab=vss}
T {Holds b low during track and power-down} 2480 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 600 0 0 {name=MF L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 570 0 1 {name=l71 lab=vdd}
C {devices/lab_pin.sym} 2420 630 0 1 {name=l72 lab=b}
C {devices/lab_pin.sym} 2380 600 0 0 {name=l73 lab=c}
C {devices/lab_pin.sym} 2420 600 0 1 {name=l74 lab=vdd}
T {Weak positive feedback that snaps b high once c falls.\nMBR overrides it when rst rises.} 2480 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 800 0 0 {name=MO1P L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 770 0 1 {name=l75 lab=vdd}
C {devices/lab_pin.sym} 2420 830 0 1 {name=l76 lab=c}
C {devices/lab_pin.sym} 2380 800 0 0 {name=l77 lab=b}
C {devices/lab_pin.sym} 2420 800 0 1 {name=l78 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2400 960 0 0 {name=MO1N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 930 0 1 {name=l79 lab=c}
C {devices/lab_pin.sym} 2420 990 0 1 {name=l80 lab=vss}
C {devices/lab_pin.sym} 2380 960 0 0 {name=l81 lab=b}
C {devices/lab_pin.sym} 2420 960 0 1 {name=l82 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1160 0 0 {name=MO2P L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 1130 0 1 {name=l83 lab=vdd}
C {devices/lab_pin.sym} 2420 1190 0 1 {name=l84 lab=out}
C {devices/lab_pin.sym} 2380 1160 0 0 {name=l85 lab=c}
C {devices/lab_pin.sym} 2420 1160 0 1 {name=l86 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1320 0 0 {name=MO2N L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 1290 0 1 {name=l87 lab=out}
C {devices/lab_pin.sym} 2420 1350 0 1 {name=l88 lab=vss}
C {devices/lab_pin.sym} 2380 1320 0 0 {name=l89 lab=c}
C {devices/lab_pin.sym} 2420 1320 0 1 {name=l90 lab=vss}
T {Control} 3180 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 0 0 0 {name=MGP1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 -30 0 1 {name=l91 lab=vdd}
C {devices/lab_pin.sym} 3220 30 0 1 {name=l92 lab=run1}
C {devices/lab_pin.sym} 3180 0 0 0 {name=l93 lab=track}
C {devices/lab_pin.sym} 3220 0 0 1 {name=l94 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3200 160 0 0 {name=MGP2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 130 0 1 {name=l95 lab=run1}
C {devices/lab_pin.sym} 3220 190 0 1 {name=l96 lab=run}
C {devices/lab_pin.sym} 3180 160 0 0 {name=l97 lab=pd}
C {devices/lab_pin.sym} 3220 160 0 1 {name=l98 lab=vdd}
T {run = not (track or pd)} 3280 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 360 0 0 {name=MGN1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 330 0 1 {name=l99 lab=run}
C {devices/lab_pin.sym} 3220 390 0 1 {name=l100 lab=vss}
C {devices/lab_pin.sym} 3180 360 0 0 {name=l101 lab=track}
C {devices/lab_pin.sym} 3220 360 0 1 {name=l102 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3200 520 0 0 {name=MGN2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 490 0 1 {name=l103 lab=run}
C {devices/lab_pin.sym} 3220 550 0 1 {name=l104 lab=vss}
C {devices/lab_pin.sym} 3180 520 0 0 {name=l105 lab=pd}
C {devices/lab_pin.sym} 3220 520 0 1 {name=l106 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3200 720 0 0 {name=MRSP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 690 0 1 {name=l107 lab=vdd}
C {devices/lab_pin.sym} 3220 750 0 1 {name=l108 lab=rst}
C {devices/lab_pin.sym} 3180 720 0 0 {name=l109 lab=run}
C {devices/lab_pin.sym} 3220 720 0 1 {name=l110 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3200 880 0 0 {name=MRSN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 850 0 1 {name=l111 lab=rst}
C {devices/lab_pin.sym} 3220 910 0 1 {name=l112 lab=vss}
C {devices/lab_pin.sym} 3180 880 0 0 {name=l113 lab=run}
C {devices/lab_pin.sym} 3220 880 0 1 {name=l114 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3200 1080 0 0 {name=MPDP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 1050 0 1 {name=l115 lab=vdd}
C {devices/lab_pin.sym} 3220 1110 0 1 {name=l116 lab=pdb}
C {devices/lab_pin.sym} 3180 1080 0 0 {name=l117 lab=pd}
C {devices/lab_pin.sym} 3220 1080 0 1 {name=l118 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3200 1240 0 0 {name=MPDN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 1210 0 1 {name=l119 lab=pdb}
C {devices/lab_pin.sym} 3220 1270 0 1 {name=l120 lab=vss}
C {devices/lab_pin.sym} 3180 1240 0 0 {name=l121 lab=pd}
C {devices/lab_pin.sym} 3220 1240 0 1 {name=l122 lab=vss}
T {Plate delay} 3980 -120 0 0 0.2 0.2 {}
T {Long devices in the first two stages delay the plate\nswitches by about 1 ns after MAZ opens.} 3980 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4000 40 0 0 {name=MDP1 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4020 10 0 1 {name=l123 lab=vdd}
C {devices/lab_pin.sym} 4020 70 0 1 {name=l124 lab=t1}
C {devices/lab_pin.sym} 3980 40 0 0 {name=l125 lab=track}
C {devices/lab_pin.sym} 4020 40 0 1 {name=l126 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4000 200 0 0 {name=MDN1 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4020 170 0 1 {name=l127 lab=t1}
C {devices/lab_pin.sym} 4020 230 0 1 {name=l128 lab=vss}
C {devices/lab_pin.sym} 3980 200 0 0 {name=l129 lab=track}
C {devices/lab_pin.sym} 4020 200 0 1 {name=l130 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4000 400 0 0 {name=MDP2 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4020 370 0 1 {name=l131 lab=vdd}
C {devices/lab_pin.sym} 4020 430 0 1 {name=l132 lab=t2}
C {devices/lab_pin.sym} 3980 400 0 0 {name=l133 lab=t1}
C {devices/lab_pin.sym} 4020 400 0 1 {name=l134 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4000 560 0 0 {name=MDN2 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4020 530 0 1 {name=l135 lab=t2}
C {devices/lab_pin.sym} 4020 590 0 1 {name=l136 lab=vss}
C {devices/lab_pin.sym} 3980 560 0 0 {name=l137 lab=t1}
C {devices/lab_pin.sym} 4020 560 0 1 {name=l138 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4000 760 0 0 {name=MDP3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4020 730 0 1 {name=l139 lab=vdd}
C {devices/lab_pin.sym} 4020 790 0 1 {name=l140 lab=t3}
C {devices/lab_pin.sym} 3980 760 0 0 {name=l141 lab=t2}
C {devices/lab_pin.sym} 4020 760 0 1 {name=l142 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4000 920 0 0 {name=MDN3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4020 890 0 1 {name=l143 lab=t3}
C {devices/lab_pin.sym} 4020 950 0 1 {name=l144 lab=vss}
C {devices/lab_pin.sym} 3980 920 0 0 {name=l145 lab=t2}
C {devices/lab_pin.sym} 4020 920 0 1 {name=l146 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4000 1120 0 0 {name=MDP4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4020 1090 0 1 {name=l147 lab=vdd}
C {devices/lab_pin.sym} 4020 1150 0 1 {name=l148 lab=t4}
C {devices/lab_pin.sym} 3980 1120 0 0 {name=l149 lab=t3}
C {devices/lab_pin.sym} 4020 1120 0 1 {name=l150 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4000 1280 0 0 {name=MDN4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4020 1250 0 1 {name=l151 lab=t4}
C {devices/lab_pin.sym} 4020 1310 0 1 {name=l152 lab=vss}
C {devices/lab_pin.sym} 3980 1280 0 0 {name=l153 lab=t3}
C {devices/lab_pin.sym} 4020 1280 0 1 {name=l154 lab=vss}
T {Wire loads} 4780 -120 0 0 0.2 0.2 {}
C {devices/capa.sym} 4800 0 0 0 {name=CW1 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 4800 -30 0 1 {name=l155 lab=top}
C {devices/lab_pin.sym} 4800 30 0 1 {name=l156 lab=vss}
C {devices/capa.sym} 4940 0 0 0 {name=CW2 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 4940 -30 0 1 {name=l157 lab=plate}
C {devices/lab_pin.sym} 4940 30 0 1 {name=l158 lab=vss}
C {devices/capa.sym} 5080 0 0 0 {name=CW3 m=1 value=1f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 5080 -30 0 1 {name=l159 lab=a}
C {devices/lab_pin.sym} 5080 30 0 1 {name=l160 lab=vss}
C {devices/capa.sym} 5220 0 0 0 {name=CW4 m=1 value=0.5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 5220 -30 0 1 {name=l161 lab=x}
C {devices/lab_pin.sym} 5220 30 0 1 {name=l162 lab=vss}
C {devices/capa.sym} 5360 0 0 0 {name=CW5 m=1 value=1f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 5360 -30 0 1 {name=l163 lab=b}
C {devices/lab_pin.sym} 5360 30 0 1 {name=l164 lab=vss}
C {devices/capa.sym} 4800 200 0 0 {name=CW6 m=1 value=1f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 4800 170 0 1 {name=l165 lab=c}
C {devices/lab_pin.sym} 4800 230 0 1 {name=l166 lab=vss}
C {devices/capa.sym} 4940 200 0 0 {name=CW7 m=1 value=1f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 4940 170 0 1 {name=l167 lab=vcas}
C {devices/lab_pin.sym} 4940 230 0 1 {name=l168 lab=vss}
C {devices/capa.sym} 5080 200 0 0 {name=CW8 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 5080 170 0 1 {name=l169 lab=ib}
C {devices/lab_pin.sym} 5080 230 0 1 {name=l170 lab=vss}
C {devices/capa.sym} 5220 200 0 0 {name=CW9 m=1 value=1f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 5220 170 0 1 {name=l171 lab=t3}
C {devices/lab_pin.sym} 5220 230 0 1 {name=l172 lab=vss}
C {devices/capa.sym} 5360 200 0 0 {name=CW10 m=1 value=1.5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 5360 170 0 1 {name=l173 lab=t4}
C {devices/lab_pin.sym} 5360 230 0 1 {name=l174 lab=vss}
C {devices/capa.sym} 4800 400 0 0 {name=CW11 m=1 value=1f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 4800 370 0 1 {name=l175 lab=rst}
C {devices/lab_pin.sym} 4800 430 0 1 {name=l176 lab=vss}
C {devices/capa.sym} 4940 400 0 0 {name=CW12 m=1 value=0.5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 4940 370 0 1 {name=l177 lab=run}
C {devices/lab_pin.sym} 4940 430 0 1 {name=l178 lab=vss}
C {devices/capa.sym} 5080 400 0 0 {name=CW13 m=1 value=0.5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 5080 370 0 1 {name=l179 lab=pdb}
C {devices/lab_pin.sym} 5080 430 0 1 {name=l180 lab=vss}
