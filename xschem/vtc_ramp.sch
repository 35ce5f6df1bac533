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
T {Reference} -20 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MRA L=4 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 20 30 0 1 {name=l2 lab=ndr}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=y}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {Reference unit, matched to the four output units. L = 4 keeps\nits current from following its VSD, and nf = 2 halves the\ndrain capacitance of each unit.} 80 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 200 0 0 {name=MRB L=0.5 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=l5 lab=ndr}
C {devices/lab_pin.sym} 20 230 0 1 {name=l6 lab=y}
C {devices/lab_pin.sym} -20 200 0 0 {name=l7 lab=y}
C {devices/lab_pin.sym} 20 200 0 1 {name=l8 lab=vdd}
T {Self-cascode top. At 8 times the W/L of MRA it sets ndr\n0.12 to 0.13 V below vdd at every corner, which leaves the\noutput cascode about 65 mV at the 1.43 V top at 1.62 V.} 80 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MND L=18 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 1 {name=l9 lab=y}
C {devices/lab_pin.sym} 20 430 0 1 {name=l10 lab=ib}
C {devices/lab_pin.sym} -20 400 0 0 {name=l11 lab=ndr}
C {devices/lab_pin.sym} 20 400 0 1 {name=l12 lab=vss}
T {Passes the reference's share of the ib sink. Its gate on ndr\nholds ib at 0.57 V or more, which the bias block's output\nneeds. Longer than MT, which runs at only 0.12 to 0.17 V of\nVDS, so that the sink splits evenly. Sharing the sink with MT\nmeans the amplifier adds no supply current.\nL = 18, because at 19.5 and 20 the ss model fails to start\nfrom 0 V at -40 C.} 80 380 0 0 0.2 0.2 {}
T {Output} 580 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 0 0 0 {name=MO1 L=4 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 620 30 0 1 {name=l14 lab=ns}
C {devices/lab_pin.sym} 580 0 0 0 {name=l15 lab=y}
C {devices/lab_pin.sym} 620 0 0 1 {name=l16 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 200 0 0 {name=MO2 L=4 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 170 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 620 230 0 1 {name=l18 lab=ns}
C {devices/lab_pin.sym} 580 200 0 0 {name=l19 lab=y}
C {devices/lab_pin.sym} 620 200 0 1 {name=l20 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 400 0 0 {name=MO3 L=4 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 370 0 1 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 620 430 0 1 {name=l22 lab=ns}
C {devices/lab_pin.sym} 580 400 0 0 {name=l23 lab=y}
C {devices/lab_pin.sym} 620 400 0 1 {name=l24 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 600 0 0 {name=MO4 L=4 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 570 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 620 630 0 1 {name=l26 lab=ns}
C {devices/lab_pin.sym} 580 600 0 0 {name=l27 lab=y}
C {devices/lab_pin.sym} 620 600 0 1 {name=l28 lab=vdd}
T {Four units of MRA for 0.5 uA. Separate instances, so that\neach has its own mismatch draw.} 680 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 800 0 0 {name=MC L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 770 0 1 {name=l29 lab=ns}
C {devices/lab_pin.sym} 620 830 0 1 {name=l30 lab=ramp}
C {devices/lab_pin.sym} 580 800 0 0 {name=l31 lab=g}
C {devices/lab_pin.sym} 620 800 0 1 {name=l32 lab=vdd}
T {Cascode, driven by the amplifier, so ns stays put even where\nMC leaves saturation near the top. Its gate charge moves\nwith g there and is taken from the ramp, so it is small.} 680 780 0 0 0.2 0.2 {}
T {Gain boost} 1180 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MT L=16 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l33 lab=t}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l34 lab=ib}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l35 lab=ndr}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l36 lab=vss}
T {Tail, 0.125 uA. Long and narrow, so that its VGS exceeds\nthe pair's by the VDS it needs.} 1280 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=MA L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 170 0 1 {name=l37 lab=g}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l38 lab=t}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l39 lab=ns}
C {devices/lab_pin.sym} 1220 200 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 400 0 0 {name=MB L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 370 0 1 {name=l41 lab=h}
C {devices/lab_pin.sym} 1220 430 0 1 {name=l42 lab=t}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l43 lab=ndr}
C {devices/lab_pin.sym} 1220 400 0 1 {name=l44 lab=vss}
T {Pair, ns against ndr. Regular Vt and narrow, so that t\nsits low enough for g to reach 0.84 V at ss and -40 C.} 1280 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 600 0 0 {name=MLH L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 570 0 1 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 1220 630 0 1 {name=l46 lab=h}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l47 lab=h}
C {devices/lab_pin.sym} 1220 600 0 1 {name=l48 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 800 0 0 {name=MLG L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 770 0 1 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 1220 830 0 1 {name=l50 lab=g}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l51 lab=h}
C {devices/lab_pin.sym} 1220 800 0 1 {name=l52 lab=vdd}
T {Load. Low Vt, so that it stays saturated with g at 1.41 V\nat ff, 1.62 V and 125 C.} 1280 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1000 0 0 {name=CC model=cap_mim_m3_1 W=2.1 L=2.1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 970 0 1 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 1200 1030 0 1 {name=l54 lab=g}
T {10 fF on g sets the loop's dominant pole, for at least\n65 deg of phase margin at every corner.} 1280 980 0 0 0.2 0.2 {}
T {Ramp capacitor, reset and power-down} 1780 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 0 0 0 {name=CR model=cap_mim_m3_1 W=25.3 L=25.3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 -30 0 1 {name=l55 lab=ramp}
C {devices/lab_pin.sym} 1800 30 0 1 {name=l56 lab=vss}
T {1.30 pF with the bottom plate on vss. With the two comparator\ninputs and the drains the node holds about 1.45 pF, which\n0.5 uA charges at about 0.36 V/us at tt, the slope that\nthe ring's stage delay is sized against.} 1880 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 200 0 0 {name=MR L=0.5 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 170 0 1 {name=l57 lab=ramp}
C {devices/lab_pin.sym} 1820 230 0 1 {name=l58 lab=vss}
C {devices/lab_pin.sym} 1780 200 0 0 {name=l59 lab=ramp_rst}
C {devices/lab_pin.sym} 1820 200 0 1 {name=l60 lab=vss}
T {Reset. L = 0.5 keeps its leakage at 125 C well under\n0.1 % of the charging current.} 1880 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 400 0 0 {name=MP L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 370 0 1 {name=l61 lab=ramp}
C {devices/lab_pin.sym} 1820 430 0 1 {name=l62 lab=vss}
C {devices/lab_pin.sym} 1780 400 0 0 {name=l63 lab=pd}
C {devices/lab_pin.sym} 1820 400 0 1 {name=l64 lab=vss}
T {Holds the ramp at vss in power-down} 1880 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 600 0 0 {name=MU L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 570 0 1 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 1820 630 0 1 {name=l66 lab=y}
C {devices/lab_pin.sym} 1780 600 0 0 {name=l67 lab=pdb}
C {devices/lab_pin.sym} 1820 600 0 1 {name=l68 lab=vdd}
T {Pulls y to vdd in power-down, which turns every PMOS off} 1880 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1200 0 0 {name=MUN L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1170 0 1 {name=l69 lab=vdd}
C {devices/lab_pin.sym} 1820 1230 0 1 {name=l70 lab=ndr}
C {devices/lab_pin.sym} 1780 1200 0 0 {name=l71 lab=pdb}
C {devices/lab_pin.sym} 1820 1200 0 1 {name=l72 lab=vdd}
T {Precharges ndr in power-down, so that MND and MT conduct\nat once on enable} 1880 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 800 0 0 {name=MIP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 770 0 1 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 1820 830 0 1 {name=l74 lab=pdb}
C {devices/lab_pin.sym} 1780 800 0 0 {name=l75 lab=pd}
C {devices/lab_pin.sym} 1820 800 0 1 {name=l76 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1000 0 0 {name=MIN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 970 0 1 {name=l77 lab=pdb}
C {devices/lab_pin.sym} 1820 1030 0 1 {name=l78 lab=vss}
C {devices/lab_pin.sym} 1780 1000 0 0 {name=l79 lab=pd}
C {devices/lab_pin.sym} 1820 1000 0 1 {name=l80 lab=vss}
T {Minimum inverter for pdb} 1880 780 0 0 0.2 0.2 {}
T {Estimated wire loads} 2380 -120 0 0 0.2 0.2 {}
C {devices/capa.sym} 2400 0 0 0 {name=CW1 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2400 -30 0 1 {name=l81 lab=ib}
C {devices/lab_pin.sym} 2400 30 0 1 {name=l82 lab=vss}
C {devices/capa.sym} 2400 200 0 0 {name=CW2 m=1 value=10f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2400 170 0 1 {name=l83 lab=ramp}
C {devices/lab_pin.sym} 2400 230 0 1 {name=l84 lab=vss}
C {devices/capa.sym} 2400 400 0 0 {name=CW3 m=1 value=0.5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2400 370 0 1 {name=l85 lab=pdb}
C {devices/lab_pin.sym} 2400 430 0 1 {name=l86 lab=vss}
C {devices/capa.sym} 2400 600 0 0 {name=CW4 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2400 570 0 1 {name=l87 lab=y}
C {devices/lab_pin.sym} 2400 630 0 1 {name=l88 lab=vss}
C {devices/capa.sym} 2400 800 0 0 {name=CW5 m=1 value=1f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2400 770 0 1 {name=l89 lab=ndr}
C {devices/lab_pin.sym} 2400 830 0 1 {name=l90 lab=vss}
C {devices/capa.sym} 2400 1000 0 0 {name=CW6 m=1 value=1f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2400 970 0 1 {name=l91 lab=ns}
C {devices/lab_pin.sym} 2400 1030 0 1 {name=l92 lab=vss}
C {devices/capa.sym} 2400 1200 0 0 {name=CW7 m=1 value=1f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2400 1170 0 1 {name=l93 lab=g}
C {devices/lab_pin.sym} 2400 1230 0 1 {name=l94 lab=vss}
C {devices/capa.sym} 2400 1400 0 0 {name=CW8 m=1 value=1f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2400 1370 0 1 {name=l95 lab=h}
C {devices/lab_pin.sym} 2400 1430 0 1 {name=l96 lab=vss}
C {devices/capa.sym} 2400 1600 0 0 {name=CW9 m=1 value=1f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2400 1570 0 1 {name=l97 lab=t}
C {devices/lab_pin.sym} 2400 1630 0 1 {name=l98 lab=vss}
