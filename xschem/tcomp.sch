v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=tinp}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=tinn}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=rst}
C {devices/opin.sym} -400 120 0 0 {name=p4 lab=sign}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=vss}
T {tcomp} -400 -120 0 0 0.5 0.5 {}
T {reset} 0 300 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 500 0 0 {name=MPR L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 470 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 530 0 1 {name=l2 sig_type=std_logic lab=rst_b}
C {devices/lab_pin.sym} -20 500 0 0 {name=l3 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 20 500 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 360 500 0 0 {name=MNR L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 470 0 1 {name=l5 sig_type=std_logic lab=rst_b}
C {devices/lab_pin.sym} 380 530 0 1 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 340 500 0 0 {name=l7 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 380 500 0 1 {name=l8 sig_type=std_logic lab=vss}
T {first stage} 0 700 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 900 0 0 {name=MPPP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 870 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 930 0 1 {name=l10 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} -20 900 0 0 {name=l11 sig_type=std_logic lab=rst_b}
C {devices/lab_pin.sym} 20 900 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {precharge while rst is high} 60 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 900 0 0 {name=MPPN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 870 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 930 0 1 {name=l14 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 340 900 0 0 {name=l15 sig_type=std_logic lab=rst_b}
C {devices/lab_pin.sym} 380 900 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 720 900 0 0 {name=MNIP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 870 0 1 {name=l17 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} 740 930 0 1 {name=l18 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 700 900 0 0 {name=l19 sig_type=std_logic lab=tinp}
C {devices/lab_pin.sym} 740 900 0 1 {name=l20 sig_type=std_logic lab=vss}
T {minimum matched inputs, each discharges its d node in about 50 ps} 780 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 900 0 0 {name=MNIN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 870 0 1 {name=l21 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 1100 930 0 1 {name=l22 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1060 900 0 0 {name=l23 sig_type=std_logic lab=tinn}
C {devices/lab_pin.sym} 1100 900 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1440 900 0 0 {name=MNT1 L=0.3 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 870 0 1 {name=l25 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1460 930 0 1 {name=l26 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 900 0 0 {name=l27 sig_type=std_logic lab=rst_b}
C {devices/lab_pin.sym} 1460 900 0 1 {name=l28 sig_type=std_logic lab=vss}
T {first tail, off in reset, L=0.3 shares it between both sides} 1500 840 0 0 0.2 0.2 {}
C {devices/capa.sym} 1800 900 0 0 {name=C1 m=1 value=1f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1800 870 0 0 {name=l29 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} 1800 930 0 0 {name=l30 sig_type=std_logic lab=vss}
C {devices/capa.sym} 0 1100 0 0 {name=C2 m=1 value=1f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 0 1070 0 0 {name=l31 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 0 1130 0 0 {name=l32 sig_type=std_logic lab=vss}
C {devices/capa.sym} 360 1100 0 0 {name=C3 m=1 value=0.5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 360 1070 0 0 {name=l33 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 360 1130 0 0 {name=l34 sig_type=std_logic lab=vss}
T {second stage latch} 0 1300 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1500 0 0 {name=MPT2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1470 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 1530 0 1 {name=l36 sig_type=std_logic lab=vt}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l37 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 20 1500 0 1 {name=l38 sig_type=std_logic lab=vdd}
T {second tail, off in reset, twice the width of the latch devices} 60 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 1500 0 0 {name=MPTP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 1470 0 1 {name=l39 sig_type=std_logic lab=vt}
C {devices/lab_pin.sym} 380 1530 0 1 {name=l40 sig_type=std_logic lab=vlp}
C {devices/lab_pin.sym} 340 1500 0 0 {name=l41 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} 380 1500 0 1 {name=l42 sig_type=std_logic lab=vdd}
T {each side gets its pull-up only once its own d node falls, so nothing fights while waiting} 420 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 1500 0 0 {name=MPTN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 1470 0 1 {name=l43 sig_type=std_logic lab=vt}
C {devices/lab_pin.sym} 740 1530 0 1 {name=l44 sig_type=std_logic lab=vln}
C {devices/lab_pin.sym} 700 1500 0 0 {name=l45 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 740 1500 0 1 {name=l46 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1080 1500 0 0 {name=MPLP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 1470 0 1 {name=l47 sig_type=std_logic lab=vlp}
C {devices/lab_pin.sym} 1100 1530 0 1 {name=l48 sig_type=std_logic lab=wp}
C {devices/lab_pin.sym} 1060 1500 0 0 {name=l49 sig_type=std_logic lab=wn}
C {devices/lab_pin.sym} 1100 1500 0 1 {name=l50 sig_type=std_logic lab=vdd}
T {cross-coupled nor latch, minimum devices for a short time constant} 1140 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 1500 0 0 {name=MPLN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 1470 0 1 {name=l51 sig_type=std_logic lab=vln}
C {devices/lab_pin.sym} 1460 1530 0 1 {name=l52 sig_type=std_logic lab=wn}
C {devices/lab_pin.sym} 1420 1500 0 0 {name=l53 sig_type=std_logic lab=wp}
C {devices/lab_pin.sym} 1460 1500 0 1 {name=l54 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1500 0 0 {name=MNLP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1470 0 1 {name=l55 sig_type=std_logic lab=wp}
C {devices/lab_pin.sym} 1820 1530 0 1 {name=l56 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1780 1500 0 0 {name=l57 sig_type=std_logic lab=wn}
C {devices/lab_pin.sym} 1820 1500 0 1 {name=l58 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 1700 0 0 {name=MNLN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1670 0 1 {name=l59 sig_type=std_logic lab=wn}
C {devices/lab_pin.sym} 20 1730 0 1 {name=l60 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 1700 0 0 {name=l61 sig_type=std_logic lab=wp}
C {devices/lab_pin.sym} 20 1700 0 1 {name=l62 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 360 1700 0 0 {name=MNRP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 1670 0 1 {name=l63 sig_type=std_logic lab=wp}
C {devices/lab_pin.sym} 380 1730 0 1 {name=l64 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 340 1700 0 0 {name=l65 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} 380 1700 0 1 {name=l66 sig_type=std_logic lab=vss}
T {holds wp low until dp falls} 420 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1700 0 0 {name=MNRN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 1670 0 1 {name=l67 sig_type=std_logic lab=wn}
C {devices/lab_pin.sym} 740 1730 0 1 {name=l68 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 700 1700 0 0 {name=l69 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 740 1700 0 1 {name=l70 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1080 1700 0 0 {name=C4 m=1 value=1f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1080 1670 0 0 {name=l71 sig_type=std_logic lab=wp}
C {devices/lab_pin.sym} 1080 1730 0 0 {name=l72 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1440 1700 0 0 {name=C5 m=1 value=1f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1440 1670 0 0 {name=l73 sig_type=std_logic lab=wn}
C {devices/lab_pin.sym} 1440 1730 0 0 {name=l74 sig_type=std_logic lab=vss}
T {metastability filter} 0 1900 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2100 0 0 {name=MNFN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2070 0 1 {name=l75 sig_type=std_logic lab=fn}
C {devices/lab_pin.sym} 20 2130 0 1 {name=l76 sig_type=std_logic lab=wp}
C {devices/lab_pin.sym} -20 2100 0 0 {name=l77 sig_type=std_logic lab=wn}
C {devices/lab_pin.sym} 20 2100 0 1 {name=l78 sig_type=std_logic lab=vss}
T {fn falls only once wn is a threshold above wp} 60 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 2100 0 0 {name=MPFN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 2070 0 1 {name=l79 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 2130 0 1 {name=l80 sig_type=std_logic lab=fn}
C {devices/lab_pin.sym} 340 2100 0 0 {name=l81 sig_type=std_logic lab=wn}
C {devices/lab_pin.sym} 380 2100 0 1 {name=l82 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 720 2100 0 0 {name=MNFP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 2070 0 1 {name=l83 sig_type=std_logic lab=fp}
C {devices/lab_pin.sym} 740 2130 0 1 {name=l84 sig_type=std_logic lab=wn}
C {devices/lab_pin.sym} 700 2100 0 0 {name=l85 sig_type=std_logic lab=wp}
C {devices/lab_pin.sym} 740 2100 0 1 {name=l86 sig_type=std_logic lab=vss}
T {mirror filter keeps the latch loads equal} 780 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 2100 0 0 {name=MPFP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 2070 0 1 {name=l87 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1100 2130 0 1 {name=l88 sig_type=std_logic lab=fp}
C {devices/lab_pin.sym} 1060 2100 0 0 {name=l89 sig_type=std_logic lab=wp}
C {devices/lab_pin.sym} 1100 2100 0 1 {name=l90 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1440 2100 0 0 {name=MPS L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 2070 0 1 {name=l91 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1460 2130 0 1 {name=l92 sig_type=std_logic lab=sign}
C {devices/lab_pin.sym} 1420 2100 0 0 {name=l93 sig_type=std_logic lab=fn}
C {devices/lab_pin.sym} 1460 2100 0 1 {name=l94 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 2100 0 0 {name=MNS L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 2070 0 1 {name=l95 sig_type=std_logic lab=sign}
C {devices/lab_pin.sym} 1820 2130 0 1 {name=l96 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1780 2100 0 0 {name=l97 sig_type=std_logic lab=fn}
C {devices/lab_pin.sym} 1820 2100 0 1 {name=l98 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 2300 0 0 {name=MPD L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2270 0 1 {name=l99 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 2330 0 1 {name=l100 sig_type=std_logic lab=fp_b}
C {devices/lab_pin.sym} -20 2300 0 0 {name=l101 sig_type=std_logic lab=fp}
C {devices/lab_pin.sym} 20 2300 0 1 {name=l102 sig_type=std_logic lab=vdd}
T {dummy output stage} 60 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 2300 0 0 {name=MND L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 2270 0 1 {name=l103 sig_type=std_logic lab=fp_b}
C {devices/lab_pin.sym} 380 2330 0 1 {name=l104 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 340 2300 0 0 {name=l105 sig_type=std_logic lab=fp}
C {devices/lab_pin.sym} 380 2300 0 1 {name=l106 sig_type=std_logic lab=vss}
C {devices/capa.sym} 720 2300 0 0 {name=C6 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 720 2270 0 0 {name=l107 sig_type=std_logic lab=sign}
C {devices/lab_pin.sym} 720 2330 0 0 {name=l108 sig_type=std_logic lab=vss}
T {route to the logic} 760 2240 0 0 0.2 0.2 {}
