v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=pd}
C {devices/opin.sym} -400 40 0 0 {name=p2 lab=ib_amp}
C {devices/opin.sym} -400 80 0 0 {name=p3 lab=ib_ramp}
C {devices/opin.sym} -400 120 0 0 {name=p4 lab=ib_cmpp}
C {devices/opin.sym} -400 160 0 0 {name=p5 lab=ib_cmpn}
C {devices/opin.sym} -400 200 0 0 {name=p6 lab=ib_ring}
C {devices/iopin.sym} -400 240 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -400 280 0 0 {name=p8 lab=vss}
T {Beta-multiplier reference, 0.25 uA a branch, one-shot start-up} -400 -120 0 0 0.2 0.2 {}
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
C {devices/lab_pin.sym} 820 330 0 1 {name=l9 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 780 300 0 0 {name=l10 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 820 270 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 300 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {lvt for headroom at 1.62 V and -40 C, long L against the drain step} 840 335 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 300 0 0 {name=M4 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 330 0 1 {name=l13 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l14 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 1220 270 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 300 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 300 0 0 {name=M5 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 270 0 1 {name=l17 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l18 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1620 330 0 1 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 300 0 1 {name=l20 sig_type=std_logic lab=vss}
T {unit, weak inversion at 0.25 uA} 1640 335 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 300 0 0 {name=M6 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 270 0 1 {name=l21 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 1980 300 0 0 {name=l22 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 2020 330 0 1 {name=l23 sig_type=std_logic lab=ns}
C {devices/lab_pin.sym} 2020 300 0 1 {name=l24 sig_type=std_logic lab=vss}
T {K=4 as four units} 2040 335 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 300 0 0 {name=M7 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 270 0 1 {name=l25 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 2380 300 0 0 {name=l26 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 2420 330 0 1 {name=l27 sig_type=std_logic lab=ns}
C {devices/lab_pin.sym} 2420 300 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2800 300 0 0 {name=M8 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 270 0 1 {name=l29 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 2780 300 0 0 {name=l30 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 2820 330 0 1 {name=l31 sig_type=std_logic lab=ns}
C {devices/lab_pin.sym} 2820 300 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=M9 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 1 {name=l33 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} -20 600 0 0 {name=l34 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 20 630 0 1 {name=l35 sig_type=std_logic lab=ns}
C {devices/lab_pin.sym} 20 600 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 400 600 0 0 {name=R1 W=0.35 L=32 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 570 0 0 {name=l37 sig_type=std_logic lab=ns}
C {devices/lab_pin.sym} 400 630 0 0 {name=l38 sig_type=std_logic lab=r1}
C {devices/lab_pin.sym} 380 600 0 0 {name=l39 sig_type=std_logic lab=vss}
T {sets 0.25 uA, n VT ln4 across 225k} 440 635 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 600 0 0 {name=R2 W=0.35 L=32 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 570 0 0 {name=l40 sig_type=std_logic lab=r1}
C {devices/lab_pin.sym} 800 630 0 0 {name=l41 sig_type=std_logic lab=r2}
C {devices/lab_pin.sym} 780 600 0 0 {name=l42 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1200 600 0 0 {name=R3 W=0.35 L=32 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 570 0 0 {name=l43 sig_type=std_logic lab=r2}
C {devices/lab_pin.sym} 1200 630 0 0 {name=l44 sig_type=std_logic lab=r3}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l45 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1600 600 0 0 {name=R4 W=0.35 L=32 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 570 0 0 {name=l46 sig_type=std_logic lab=r3}
C {devices/lab_pin.sym} 1600 630 0 0 {name=l47 sig_type=std_logic lab=r4}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l48 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2000 600 0 0 {name=R5 W=0.35 L=32 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 570 0 0 {name=l49 sig_type=std_logic lab=r4}
C {devices/lab_pin.sym} 2000 630 0 0 {name=l50 sig_type=std_logic lab=r5}
C {devices/lab_pin.sym} 1980 600 0 0 {name=l51 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2400 600 0 0 {name=R6 W=0.35 L=32 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2400 570 0 0 {name=l52 sig_type=std_logic lab=r5}
C {devices/lab_pin.sym} 2400 630 0 0 {name=l53 sig_type=std_logic lab=r6}
C {devices/lab_pin.sym} 2380 600 0 0 {name=l54 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2800 600 0 0 {name=R7 W=0.35 L=32 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2800 570 0 0 {name=l55 sig_type=std_logic lab=r6}
C {devices/lab_pin.sym} 2800 630 0 0 {name=l56 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2780 600 0 0 {name=l57 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=M10 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 870 0 1 {name=l58 sig_type=std_logic lab=ib_amp}
C {devices/lab_pin.sym} -20 900 0 0 {name=l59 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 20 930 0 1 {name=l60 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 900 0 1 {name=l61 sig_type=std_logic lab=vss}
T {copies the unit} 40 935 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 900 0 0 {name=M11 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 870 0 1 {name=l62 sig_type=std_logic lab=ib_ramp}
C {devices/lab_pin.sym} 380 900 0 0 {name=l63 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 420 930 0 1 {name=l64 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 900 0 1 {name=l65 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 900 0 0 {name=M12 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 870 0 1 {name=l66 sig_type=std_logic lab=ib_cmpp}
C {devices/lab_pin.sym} 780 900 0 0 {name=l67 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 820 930 0 1 {name=l68 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 900 0 1 {name=l69 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 900 0 0 {name=M13 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 870 0 1 {name=l70 sig_type=std_logic lab=ib_cmpn}
C {devices/lab_pin.sym} 1180 900 0 0 {name=l71 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1220 930 0 1 {name=l72 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 900 0 1 {name=l73 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 900 0 0 {name=M14 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 870 0 1 {name=l74 sig_type=std_logic lab=ib_ring}
C {devices/lab_pin.sym} 1580 900 0 0 {name=l75 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1620 930 0 1 {name=l76 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 900 0 1 {name=l77 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 900 0 0 {name=M15 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 870 0 1 {name=l78 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1980 900 0 0 {name=l79 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 2020 930 0 1 {name=l80 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2020 900 0 1 {name=l81 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2400 900 0 0 {name=M16 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 930 0 1 {name=l82 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 2380 900 0 0 {name=l83 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 2420 870 0 1 {name=l84 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2420 900 0 1 {name=l85 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2800 900 0 0 {name=M17 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 930 0 1 {name=l86 sig_type=std_logic lab=kick}
C {devices/lab_pin.sym} 2780 900 0 0 {name=l87 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 2820 870 0 1 {name=l88 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2820 900 0 1 {name=l89 sig_type=std_logic lab=vdd}
T {precharges kick while pd is high} 2840 935 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=M18 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l90 sig_type=std_logic lab=kick}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l91 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l92 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l93 sig_type=std_logic lab=vss}
T {clears kick once nb rises, no static path} 40 1235 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1200 0 0 {name=M19 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1170 0 1 {name=l94 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l95 sig_type=std_logic lab=kick}
C {devices/lab_pin.sym} 420 1230 0 1 {name=l96 sig_type=std_logic lab=kx}
C {devices/lab_pin.sym} 420 1200 0 1 {name=l97 sig_type=std_logic lab=vss}
T {pulls pb down at enable} 440 1235 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1200 0 0 {name=M20 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1170 0 1 {name=l98 sig_type=std_logic lab=kx}
C {devices/lab_pin.sym} 780 1200 0 0 {name=l99 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 820 1230 0 1 {name=l100 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 1200 0 1 {name=l101 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1200 1200 0 0 {name=C1 m=1 value=1f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1200 1170 0 0 {name=l102 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 1200 1230 0 0 {name=l103 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1600 1200 0 0 {name=C2 m=1 value=3f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1600 1170 0 0 {name=l104 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1600 1230 0 0 {name=l105 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2000 1200 0 0 {name=C3 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2000 1170 0 0 {name=l106 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 2000 1230 0 0 {name=l107 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2400 1200 0 0 {name=C4 m=1 value=1f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2400 1170 0 0 {name=l108 sig_type=std_logic lab=ns}
C {devices/lab_pin.sym} 2400 1230 0 0 {name=l109 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2800 1200 0 0 {name=C5 m=1 value=1f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2800 1170 0 0 {name=l110 sig_type=std_logic lab=kick}
C {devices/lab_pin.sym} 2800 1230 0 0 {name=l111 sig_type=std_logic lab=vss}
C {devices/capa.sym} 0 1500 0 0 {name=C6 m=1 value=0.5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 0 1470 0 0 {name=l112 sig_type=std_logic lab=kx}
C {devices/lab_pin.sym} 0 1530 0 0 {name=l113 sig_type=std_logic lab=vss}
