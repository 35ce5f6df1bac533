v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=pd}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=ib}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=inn}
C {devices/opin.sym} -400 160 0 0 {name=p5 lab=pg}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -400 240 0 0 {name=p7 lab=vss}
T {PTAT loop amplifier: NMOS pair, PMOS CS, pg diode mirror} -400 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=M1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 330 0 1 {name=l1 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} -20 300 0 0 {name=l2 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 20 270 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 300 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 270 0 1 {name=l5 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 380 300 0 0 {name=l6 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 420 330 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 300 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 300 0 0 {name=M3 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 330 0 1 {name=l9 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 780 300 0 0 {name=l10 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 820 270 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 300 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {diode for the 0.25 uA sink from bias} 840 335 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 300 0 0 {name=M4 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 330 0 1 {name=l13 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l14 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 1220 270 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 300 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 300 0 0 {name=M5 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 270 0 1 {name=l17 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l18 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1620 330 0 1 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 300 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 300 0 0 {name=M6 L=4 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 270 0 1 {name=l21 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1980 300 0 0 {name=l22 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 2020 330 0 1 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2020 300 0 1 {name=l24 sig_type=std_logic lab=vss}
T {tail 1 uA, weak inversion keeps VDS 0.1 V at 125 C. Four times the sink, because the pair's gm grows with the current and the loads' only with its root} 2040 335 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 300 0 0 {name=M7 L=2 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 270 0 1 {name=l25 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 2380 300 0 0 {name=l26 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 2420 330 0 1 {name=l27 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 2420 300 0 1 {name=l28 sig_type=std_logic lab=vss}
T {NMOS pair, 4 units of 40 um2 a side. At L = 8 its gate charge kicked d1 above vdd at start-up and cost 16 deg at the crossover} 2440 335 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 300 0 0 {name=M8 L=2 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 270 0 1 {name=l29 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 2780 300 0 0 {name=l30 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 2820 330 0 1 {name=l31 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 2820 300 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=M9 L=2 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 1 {name=l33 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} -20 600 0 0 {name=l34 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 20 630 0 1 {name=l35 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 20 600 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=M10 L=2 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 570 0 1 {name=l37 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 380 600 0 0 {name=l38 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 420 630 0 1 {name=l39 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 420 600 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=M11 L=2 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 570 0 1 {name=l41 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 780 600 0 0 {name=l42 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 820 630 0 1 {name=l43 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 820 600 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=M12 L=2 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 570 0 1 {name=l45 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l46 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 1220 630 0 1 {name=l47 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1220 600 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 600 0 0 {name=M13 L=2 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 570 0 1 {name=l49 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l50 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 1620 630 0 1 {name=l51 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1620 600 0 1 {name=l52 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 600 0 0 {name=M14 L=2 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 570 0 1 {name=l53 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 1980 600 0 0 {name=l54 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 2020 630 0 1 {name=l55 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 2020 600 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2400 600 0 0 {name=M15 L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 630 0 1 {name=l57 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 2380 600 0 0 {name=l58 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 2420 570 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2420 600 0 1 {name=l60 sig_type=std_logic lab=vdd}
T {regular Vt, 32 um2 a side, for 0.57 of the 0.69 mV offset sigma (lvt loads of 4 um2 gave 2.66 mV; design notes, amplifier loads at regular Vt). At ss_cold d1 sits at 0.37 V, 0.44 V under the pair's gates} 2440 635 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 600 0 0 {name=M16 L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 630 0 1 {name=l61 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 2780 600 0 0 {name=l62 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 2820 570 0 1 {name=l63 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2820 600 0 1 {name=l64 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 900 0 0 {name=M17 L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 930 0 1 {name=l65 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} -20 900 0 0 {name=l66 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 20 870 0 1 {name=l67 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 900 0 1 {name=l68 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 900 0 0 {name=M18 L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 930 0 1 {name=l69 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 380 900 0 0 {name=l70 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 420 870 0 1 {name=l71 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 900 0 1 {name=l72 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 900 0 0 {name=M19 L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 930 0 1 {name=l73 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 780 900 0 0 {name=l74 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 820 870 0 1 {name=l75 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 900 0 1 {name=l76 sig_type=std_logic lab=vdd}
T {same density as the load, no systematic offset} 840 935 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 900 0 0 {name=M20 L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 930 0 1 {name=l77 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 1180 900 0 0 {name=l78 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 1220 870 0 1 {name=l79 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 900 0 1 {name=l80 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 900 0 0 {name=M21 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 870 0 1 {name=l81 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 1580 900 0 0 {name=l82 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 1620 930 0 1 {name=l83 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 900 0 1 {name=l84 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 900 0 0 {name=M22 L=2 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 870 0 1 {name=l85 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 1980 900 0 0 {name=l86 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 2020 930 0 1 {name=l87 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2020 900 0 1 {name=l88 sig_type=std_logic lab=vss}
T {x1.5 mirror, 0.75 uA into the pg diode. L = 2 takes the n2 pole out of the crossover} 2040 935 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 900 0 0 {name=M23 L=2 W=15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 930 0 1 {name=l89 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 2380 900 0 0 {name=l90 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 2420 870 0 1 {name=l91 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2420 900 0 1 {name=l92 sig_type=std_logic lab=vdd}
T {density of the 2 uA sources (40/2); its gm sets the pg pole, and the low impedance rejects kicks} 2440 935 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 900 0 0 {name=C1 model=cap_mim_m3_1 W=44 L=44 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2800 870 0 0 {name=l93 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 2800 930 0 0 {name=l94 sig_type=std_logic lab=vdd}
T {dominant pole, about 4 pF for the pair's fourfold gm} 2840 935 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=M27 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l95 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l96 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l97 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l98 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 1200 0 0 {name=M28 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1230 0 1 {name=l99 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l100 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 420 1170 0 1 {name=l101 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 1200 0 1 {name=l102 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 1200 0 0 {name=M35 L=2 W=64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1170 0 1 {name=l103 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 780 1200 0 0 {name=l104 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 820 1230 0 1 {name=l105 sig_type=std_logic lab=ks}
C {devices/lab_pin.sym} 820 1200 0 1 {name=l106 sig_type=std_logic lab=vss}
T {about 26 ib pulls o1 onto the clamp, scaled with C1. L = 2 keeps the load on nbias small, so the sinks work 0.3 us after enable} 840 1235 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1200 0 0 {name=M32 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1170 0 1 {name=l107 sig_type=std_logic lab=ks}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l108 sig_type=std_logic lab=kick}
C {devices/lab_pin.sym} 1220 1230 0 1 {name=l109 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 1200 0 1 {name=l110 sig_type=std_logic lab=vss}
T {switch below the sink keeps ks at ground through pd. Above it, ks charged through the switch and read as 1.5 nA of standby} 1240 1235 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1200 0 0 {name=M34 L=2 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1170 0 1 {name=l111 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 1580 1200 0 0 {name=l112 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1620 1230 0 1 {name=l113 sig_type=std_logic lab=ps}
C {devices/lab_pin.sym} 1620 1200 0 1 {name=l114 sig_type=std_logic lab=vss}
T {about 6.5 ib on pg until the detector trips} 1640 1235 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1200 0 0 {name=M26 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1170 0 1 {name=l115 sig_type=std_logic lab=ps}
C {devices/lab_pin.sym} 1980 1200 0 0 {name=l116 sig_type=std_logic lab=kick}
C {devices/lab_pin.sym} 2020 1230 0 1 {name=l117 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2020 1200 0 1 {name=l118 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1200 0 0 {name=M36 L=4 W=32 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 1230 0 1 {name=l119 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 2380 1200 0 0 {name=l120 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 2420 1170 0 1 {name=l121 sig_type=std_logic lab=cs}
C {devices/lab_pin.sym} 2420 1200 0 1 {name=l122 sig_type=std_logic lab=vdd}
T {clamp of the loads' Vt near their density, so o1 lands near its operating point} 2440 1235 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 1200 0 0 {name=M37 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 1230 0 1 {name=l123 sig_type=std_logic lab=cs}
C {devices/lab_pin.sym} 2780 1200 0 0 {name=l124 sig_type=std_logic lab=kickb}
C {devices/lab_pin.sym} 2820 1170 0 1 {name=l125 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2820 1200 0 1 {name=l126 sig_type=std_logic lab=vdd}
T {switch on the vdd side has the full VSG at ss_cold, where on the o1 side it let o1 fall 0.2 V under the clamp. L = 1 keeps its leakage off o1 at ff_hot, and W = 4 passes the fourfold kick} 2840 1235 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1500 0 0 {name=M38 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1530 0 1 {name=l127 sig_type=std_logic lab=kickb}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l128 sig_type=std_logic lab=kick}
C {devices/lab_pin.sym} 20 1470 0 1 {name=l129 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 1500 0 1 {name=l130 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 1500 0 0 {name=M39 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1470 0 1 {name=l131 sig_type=std_logic lab=kickb}
C {devices/lab_pin.sym} 380 1500 0 0 {name=l132 sig_type=std_logic lab=kick}
C {devices/lab_pin.sym} 420 1530 0 1 {name=l133 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 1500 0 1 {name=l134 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 1500 0 0 {name=M40 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1530 0 1 {name=l135 sig_type=std_logic lab=ready}
C {devices/lab_pin.sym} 780 1500 0 0 {name=l136 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 820 1470 0 1 {name=l137 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 1500 0 1 {name=l138 sig_type=std_logic lab=vdd}
T {detector on pg, W/L 1 against the diode's 7.5, trips at 45 to 60 % of the loop current. Sensing sense_a instead released at 20 times the current at ss_cold} 840 1535 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1500 0 0 {name=M41 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1470 0 1 {name=l139 sig_type=std_logic lab=ready}
C {devices/lab_pin.sym} 1180 1500 0 0 {name=l140 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1220 1530 0 1 {name=l141 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 1500 0 1 {name=l142 sig_type=std_logic lab=vss}
T {ib / 4 threshold} 1240 1535 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1500 0 0 {name=M42 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1470 0 1 {name=l143 sig_type=std_logic lab=ready}
C {devices/lab_pin.sym} 1580 1500 0 0 {name=l144 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 1620 1530 0 1 {name=l145 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 1500 0 1 {name=l146 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1500 0 0 {name=M43 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1530 0 1 {name=l147 sig_type=std_logic lab=kick}
C {devices/lab_pin.sym} 1980 1500 0 0 {name=l148 sig_type=std_logic lab=ready}
C {devices/lab_pin.sym} 2020 1470 0 1 {name=l149 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2020 1500 0 1 {name=l150 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1500 0 0 {name=M44 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 1470 0 1 {name=l151 sig_type=std_logic lab=kick}
C {devices/lab_pin.sym} 2380 1500 0 0 {name=l152 sig_type=std_logic lab=ready}
C {devices/lab_pin.sym} 2420 1530 0 1 {name=l153 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2420 1500 0 1 {name=l154 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2800 1500 0 0 {name=M45 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 1530 0 1 {name=l155 sig_type=std_logic lab=ready}
C {devices/lab_pin.sym} 2780 1500 0 0 {name=l156 sig_type=std_logic lab=kick}
C {devices/lab_pin.sym} 2820 1470 0 1 {name=l157 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2820 1500 0 1 {name=l158 sig_type=std_logic lab=vdd}
T {latch holds the release until pd. Without it the operating point can settle with the kick half on} 2840 1535 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1800 0 0 {name=M33 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1770 0 1 {name=l159 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l160 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 20 1830 0 1 {name=l161 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 1800 0 1 {name=l162 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 1800 0 0 {name=M29 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1830 0 1 {name=l163 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 380 1800 0 0 {name=l164 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 420 1770 0 1 {name=l165 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 1800 0 1 {name=l166 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 1800 0 0 {name=M30 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1770 0 1 {name=l167 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 780 1800 0 0 {name=l168 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 820 1830 0 1 {name=l169 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 1800 0 1 {name=l170 sig_type=std_logic lab=vss}
C {devices/capa.sym} 0 2100 0 0 {name=C1 m=1 value=1f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 0 2070 0 0 {name=l171 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 0 2130 0 0 {name=l172 sig_type=std_logic lab=vss}
C {devices/capa.sym} 400 2100 0 0 {name=C2 m=1 value=1f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 400 2070 0 0 {name=l173 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 400 2130 0 0 {name=l174 sig_type=std_logic lab=vss}
C {devices/capa.sym} 800 2100 0 0 {name=C3 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 800 2070 0 0 {name=l175 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 800 2130 0 0 {name=l176 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1200 2100 0 0 {name=C4 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1200 2070 0 0 {name=l177 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 1200 2130 0 0 {name=l178 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1600 2100 0 0 {name=C5 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1600 2070 0 0 {name=l179 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 1600 2130 0 0 {name=l180 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2000 2100 0 0 {name=C6 m=1 value=1f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2000 2070 0 0 {name=l181 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 2000 2130 0 0 {name=l182 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2400 2100 0 0 {name=C7 m=1 value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2400 2070 0 0 {name=l183 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 2400 2130 0 0 {name=l184 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2800 2100 0 0 {name=C8 m=1 value=1f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2800 2070 0 0 {name=l185 sig_type=std_logic lab=kick}
C {devices/lab_pin.sym} 2800 2130 0 0 {name=l186 sig_type=std_logic lab=vss}
C {devices/capa.sym} 0 2400 0 0 {name=C9 m=1 value=1f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 0 2370 0 0 {name=l187 sig_type=std_logic lab=kickb}
C {devices/lab_pin.sym} 0 2430 0 0 {name=l188 sig_type=std_logic lab=vss}
C {devices/capa.sym} 400 2400 0 0 {name=C10 m=1 value=0.5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 400 2370 0 0 {name=l189 sig_type=std_logic lab=ks}
C {devices/lab_pin.sym} 400 2430 0 0 {name=l190 sig_type=std_logic lab=vss}
C {devices/capa.sym} 800 2400 0 0 {name=C11 m=1 value=0.5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 800 2370 0 0 {name=l191 sig_type=std_logic lab=ps}
C {devices/lab_pin.sym} 800 2430 0 0 {name=l192 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1200 2400 0 0 {name=C12 m=1 value=1f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1200 2370 0 0 {name=l193 sig_type=std_logic lab=cs}
C {devices/lab_pin.sym} 1200 2430 0 0 {name=l194 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1600 2400 0 0 {name=C13 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1600 2370 0 0 {name=l195 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 1600 2430 0 0 {name=l196 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2000 2400 0 0 {name=C14 m=1 value=1f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2000 2370 0 0 {name=l197 sig_type=std_logic lab=ready}
C {devices/lab_pin.sym} 2000 2430 0 0 {name=l198 sig_type=std_logic lab=vss}
