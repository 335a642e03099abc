v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -1700 -1000 0 0 {name=p1 lab=code5}
C {devices/ipin.sym} -1700 -980 0 0 {name=p2 lab=code4}
C {devices/ipin.sym} -1700 -960 0 0 {name=p3 lab=code3}
C {devices/ipin.sym} -1700 -940 0 0 {name=p4 lab=code2}
C {devices/ipin.sym} -1700 -920 0 0 {name=p5 lab=code1}
C {devices/ipin.sym} -1700 -900 0 0 {name=p6 lab=code0}
C {devices/ipin.sym} -1700 -880 0 0 {name=p7 lab=half}
C {devices/iopin.sym} -1700 -860 0 0 {name=p8 lab=outp}
C {devices/iopin.sym} -1700 -840 0 0 {name=p9 lab=outn}
C {devices/ipin.sym} -1700 -820 0 0 {name=p10 lab=ib}
C {devices/iopin.sym} -1700 -800 0 0 {name=p11 lab=vdd}
C {devices/iopin.sym} -1700 -780 0 0 {name=p12 lab=vss}
T {Code inverters: bN is the complement, tN the true level} -1500 -1080 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -1500 -940 0 0 {name=MIP01 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1480 -910 0 1 {name=l1 sig_type=std_logic lab=b0}
C {devices/lab_pin.sym} -1520 -940 0 0 {name=l2 sig_type=std_logic lab=code0}
C {devices/lab_pin.sym} -1480 -970 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -1480 -940 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {minimum size, every row} -1380 -946 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1500 -860 0 0 {name=MIN01 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1480 -890 0 1 {name=l5 sig_type=std_logic lab=b0}
C {devices/lab_pin.sym} -1520 -860 0 0 {name=l6 sig_type=std_logic lab=code0}
C {devices/lab_pin.sym} -1480 -830 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -1480 -860 0 1 {name=l8 sig_type=std_logic lab=vss}
T {minimum size, every row} -1380 -866 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -1100 -940 0 0 {name=MIP02 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1080 -910 0 1 {name=l9 sig_type=std_logic lab=t0}
C {devices/lab_pin.sym} -1120 -940 0 0 {name=l10 sig_type=std_logic lab=b0}
C {devices/lab_pin.sym} -1080 -970 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -1080 -940 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {minimum size, every row} -980 -946 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1100 -860 0 0 {name=MIN02 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1080 -890 0 1 {name=l13 sig_type=std_logic lab=t0}
C {devices/lab_pin.sym} -1120 -860 0 0 {name=l14 sig_type=std_logic lab=b0}
C {devices/lab_pin.sym} -1080 -830 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -1080 -860 0 1 {name=l16 sig_type=std_logic lab=vss}
T {minimum size, every row} -980 -866 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -1500 -740 0 0 {name=MIP11 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1480 -710 0 1 {name=l17 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} -1520 -740 0 0 {name=l18 sig_type=std_logic lab=code1}
C {devices/lab_pin.sym} -1480 -770 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -1480 -740 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -1500 -660 0 0 {name=MIN11 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1480 -690 0 1 {name=l21 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} -1520 -660 0 0 {name=l22 sig_type=std_logic lab=code1}
C {devices/lab_pin.sym} -1480 -630 0 1 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -1480 -660 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -1100 -740 0 0 {name=MIP12 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1080 -710 0 1 {name=l25 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} -1120 -740 0 0 {name=l26 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} -1080 -770 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -1080 -740 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -1100 -660 0 0 {name=MIN12 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1080 -690 0 1 {name=l29 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} -1120 -660 0 0 {name=l30 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} -1080 -630 0 1 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -1080 -660 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -1500 -540 0 0 {name=MIP21 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1480 -510 0 1 {name=l33 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} -1520 -540 0 0 {name=l34 sig_type=std_logic lab=code2}
C {devices/lab_pin.sym} -1480 -570 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -1480 -540 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -1500 -460 0 0 {name=MIN21 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1480 -490 0 1 {name=l37 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} -1520 -460 0 0 {name=l38 sig_type=std_logic lab=code2}
C {devices/lab_pin.sym} -1480 -430 0 1 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -1480 -460 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -1100 -540 0 0 {name=MIP22 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1080 -510 0 1 {name=l41 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} -1120 -540 0 0 {name=l42 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} -1080 -570 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -1080 -540 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -1100 -460 0 0 {name=MIN22 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1080 -490 0 1 {name=l45 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} -1120 -460 0 0 {name=l46 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} -1080 -430 0 1 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -1080 -460 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -1500 -340 0 0 {name=MIP31 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1480 -310 0 1 {name=l49 sig_type=std_logic lab=b3}
C {devices/lab_pin.sym} -1520 -340 0 0 {name=l50 sig_type=std_logic lab=code3}
C {devices/lab_pin.sym} -1480 -370 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -1480 -340 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -1500 -260 0 0 {name=MIN31 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1480 -290 0 1 {name=l53 sig_type=std_logic lab=b3}
C {devices/lab_pin.sym} -1520 -260 0 0 {name=l54 sig_type=std_logic lab=code3}
C {devices/lab_pin.sym} -1480 -230 0 1 {name=l55 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -1480 -260 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -1100 -340 0 0 {name=MIP32 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1080 -310 0 1 {name=l57 sig_type=std_logic lab=t3}
C {devices/lab_pin.sym} -1120 -340 0 0 {name=l58 sig_type=std_logic lab=b3}
C {devices/lab_pin.sym} -1080 -370 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -1080 -340 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -1100 -260 0 0 {name=MIN32 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1080 -290 0 1 {name=l61 sig_type=std_logic lab=t3}
C {devices/lab_pin.sym} -1120 -260 0 0 {name=l62 sig_type=std_logic lab=b3}
C {devices/lab_pin.sym} -1080 -230 0 1 {name=l63 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -1080 -260 0 1 {name=l64 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -1500 -140 0 0 {name=MIP41 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1480 -110 0 1 {name=l65 sig_type=std_logic lab=b4}
C {devices/lab_pin.sym} -1520 -140 0 0 {name=l66 sig_type=std_logic lab=code4}
C {devices/lab_pin.sym} -1480 -170 0 1 {name=l67 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -1480 -140 0 1 {name=l68 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -1500 -60 0 0 {name=MIN41 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1480 -90 0 1 {name=l69 sig_type=std_logic lab=b4}
C {devices/lab_pin.sym} -1520 -60 0 0 {name=l70 sig_type=std_logic lab=code4}
C {devices/lab_pin.sym} -1480 -30 0 1 {name=l71 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -1480 -60 0 1 {name=l72 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -1100 -140 0 0 {name=MIP42 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1080 -110 0 1 {name=l73 sig_type=std_logic lab=t4}
C {devices/lab_pin.sym} -1120 -140 0 0 {name=l74 sig_type=std_logic lab=b4}
C {devices/lab_pin.sym} -1080 -170 0 1 {name=l75 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -1080 -140 0 1 {name=l76 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -1100 -60 0 0 {name=MIN42 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1080 -90 0 1 {name=l77 sig_type=std_logic lab=t4}
C {devices/lab_pin.sym} -1120 -60 0 0 {name=l78 sig_type=std_logic lab=b4}
C {devices/lab_pin.sym} -1080 -30 0 1 {name=l79 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -1080 -60 0 1 {name=l80 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -1500 60 0 0 {name=MIP51 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1480 90 0 1 {name=l81 sig_type=std_logic lab=b5}
C {devices/lab_pin.sym} -1520 60 0 0 {name=l82 sig_type=std_logic lab=code5}
C {devices/lab_pin.sym} -1480 30 0 1 {name=l83 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -1480 60 0 1 {name=l84 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -1500 140 0 0 {name=MIN51 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1480 110 0 1 {name=l85 sig_type=std_logic lab=b5}
C {devices/lab_pin.sym} -1520 140 0 0 {name=l86 sig_type=std_logic lab=code5}
C {devices/lab_pin.sym} -1480 170 0 1 {name=l87 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -1480 140 0 1 {name=l88 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -1100 60 0 0 {name=MIP52 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1080 90 0 1 {name=l89 sig_type=std_logic lab=t5}
C {devices/lab_pin.sym} -1120 60 0 0 {name=l90 sig_type=std_logic lab=b5}
C {devices/lab_pin.sym} -1080 30 0 1 {name=l91 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -1080 60 0 1 {name=l92 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -1100 140 0 0 {name=MIN52 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1080 110 0 1 {name=l93 sig_type=std_logic lab=t5}
C {devices/lab_pin.sym} -1120 140 0 0 {name=l94 sig_type=std_logic lab=b5}
C {devices/lab_pin.sym} -1080 170 0 1 {name=l95 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -1080 140 0 1 {name=l96 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -1500 260 0 0 {name=MIPh1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1480 290 0 1 {name=l97 sig_type=std_logic lab=bh}
C {devices/lab_pin.sym} -1520 260 0 0 {name=l98 sig_type=std_logic lab=half}
C {devices/lab_pin.sym} -1480 230 0 1 {name=l99 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -1480 260 0 1 {name=l100 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -1500 340 0 0 {name=MINh1 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1480 310 0 1 {name=l101 sig_type=std_logic lab=bh}
C {devices/lab_pin.sym} -1520 340 0 0 {name=l102 sig_type=std_logic lab=half}
C {devices/lab_pin.sym} -1480 370 0 1 {name=l103 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -1480 340 0 1 {name=l104 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -1100 260 0 0 {name=MIPh2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1080 290 0 1 {name=l105 sig_type=std_logic lab=th}
C {devices/lab_pin.sym} -1120 260 0 0 {name=l106 sig_type=std_logic lab=bh}
C {devices/lab_pin.sym} -1080 230 0 1 {name=l107 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -1080 260 0 1 {name=l108 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -1100 340 0 0 {name=MINh2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1080 310 0 1 {name=l109 sig_type=std_logic lab=th}
C {devices/lab_pin.sym} -1120 340 0 0 {name=l110 sig_type=std_logic lab=bh}
C {devices/lab_pin.sym} -1080 370 0 1 {name=l111 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -1080 340 0 1 {name=l112 sig_type=std_logic lab=vss}
T {Reference: VBE / R2 plus a share of ib, both through MPA and MPB} -600 -1080 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} -600 -900 0 0 {name=MB0[7:0] L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -580 -930 0 1 {name=l113 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} -620 -900 0 0 {name=l114 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} -580 -870 0 1 {name=l115 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -580 -900 0 1 {name=l116 sig_type=std_logic lab=vss}
T {ib diode, 8 units of 1.25 uA} -480 -906 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 -900 0 0 {name=MK[4:0] L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 -930 0 1 {name=l117 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} -220 -900 0 0 {name=l118 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} -180 -870 0 1 {name=l119 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -180 -900 0 1 {name=l120 sig_type=std_logic lab=vss}
T {5 units: PTAT share, from x} -80 -906 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -900 0 0 {name=MK2[1:0] L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -930 0 1 {name=l121 sig_type=std_logic lab=pp}
C {devices/lab_pin.sym} 180 -900 0 0 {name=l122 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 220 -870 0 1 {name=l123 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 -900 0 1 {name=l124 sig_type=std_logic lab=vss}
T {2 units: 2.5 uA for the PNP} 320 -906 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -900 0 0 {name=MT L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -930 0 1 {name=l125 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 580 -900 0 0 {name=l126 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 620 -870 0 1 {name=l127 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 -900 0 1 {name=l128 sig_type=std_logic lab=vss}
T {1 unit: 1.25 uA OTA tail} 720 -906 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -600 -600 0 0 {name=MPP L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -580 -570 0 1 {name=l129 sig_type=std_logic lab=pp}
C {devices/lab_pin.sym} -620 -600 0 0 {name=l130 sig_type=std_logic lab=pp}
C {devices/lab_pin.sym} -580 -630 0 1 {name=l131 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -580 -600 0 1 {name=l132 sig_type=std_logic lab=vdd}
T {L 4: PNP bias mirror} -480 -606 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -200 -600 0 0 {name=MPP2 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -180 -570 0 1 {name=l133 sig_type=std_logic lab=e}
C {devices/lab_pin.sym} -220 -600 0 0 {name=l134 sig_type=std_logic lab=pp}
C {devices/lab_pin.sym} -180 -630 0 1 {name=l135 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -180 -600 0 1 {name=l136 sig_type=std_logic lab=vdd}
T {PNP bias mirror} -80 -606 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} -200 -400 0 0 {name=Q1 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -180 -430 0 1 {name=l137 sig_type=std_logic lab=e}
C {devices/lab_pin.sym} -220 -400 0 0 {name=l138 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -180 -370 0 1 {name=l139 sig_type=std_logic lab=vss}
T {VBE at 2.5 uA} -80 -406 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -600 0 0 {name=ML1 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -570 0 1 {name=l140 sig_type=std_logic lab=dl}
C {devices/lab_pin.sym} 180 -600 0 0 {name=l141 sig_type=std_logic lab=dl}
C {devices/lab_pin.sym} 220 -630 0 1 {name=l142 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 -600 0 1 {name=l143 sig_type=std_logic lab=vdd}
T {lvt: keeps dl high} 320 -606 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -600 0 0 {name=ML2 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -570 0 1 {name=l144 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 580 -600 0 0 {name=l145 sig_type=std_logic lab=dl}
C {devices/lab_pin.sym} 620 -630 0 1 {name=l146 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 -600 0 1 {name=l147 sig_type=std_logic lab=vdd}
T {OTA load} 720 -606 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -400 0 0 {name=MI1 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -430 0 1 {name=l148 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 580 -400 0 0 {name=l149 sig_type=std_logic lab=e}
C {devices/lab_pin.sym} 620 -370 0 1 {name=l150 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 620 -400 0 1 {name=l151 sig_type=std_logic lab=vss}
T {lvt W 4: tail above 0.14 V at 85 C} 720 -406 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -400 0 0 {name=MI2 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -430 0 1 {name=l152 sig_type=std_logic lab=dl}
C {devices/lab_pin.sym} 180 -400 0 0 {name=l153 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 220 -370 0 1 {name=l154 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 220 -400 0 1 {name=l155 sig_type=std_logic lab=vss}
T {small gate: x pole near 30 MHz} 320 -406 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -600 -150 0 0 {name=MPA L=4 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -580 -120 0 1 {name=l156 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} -620 -150 0 0 {name=l157 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} -580 -180 0 1 {name=l158 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -580 -150 0 1 {name=l159 sig_type=std_logic lab=vdd}
T {W 8 L 4 lvt: 6 uA, copy within 1.4 %} -480 -156 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -200 -150 0 0 {name=MPB L=4 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -180 -120 0 1 {name=l160 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} -220 -150 0 0 {name=l161 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} -180 -180 0 1 {name=l162 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -180 -150 0 1 {name=l163 sig_type=std_logic lab=vdd}
T {second half of the pass device} -80 -156 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -150 0 0 {name=MCO L=4 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -120 0 1 {name=l164 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 180 -150 0 0 {name=l165 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 220 -180 0 1 {name=l166 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 -150 0 1 {name=l167 sig_type=std_logic lab=vdd}
T {copy of one half: 6 uA to MND} 320 -156 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -600 100 0 0 {name=R2 W=1 L=372 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -600 70 0 1 {name=l168 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} -600 130 0 1 {name=l169 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -620 100 0 0 {name=l170 sig_type=std_logic lab=vss}
T {121 k: VBE / R2 is 5.8 uA} -480 94 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -200 100 0 0 {name=CC model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -200 70 0 1 {name=l171 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} -200 130 0 1 {name=l172 sig_type=std_logic lab=z}
T {0.3 pF Miller: PM over 65 deg} -80 94 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -200 300 0 0 {name=RZ W=1 L=40 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -200 270 0 1 {name=l173 sig_type=std_logic lab=z}
C {devices/lab_pin.sym} -200 330 0 1 {name=l174 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} -220 300 0 0 {name=l175 sig_type=std_logic lab=vss}
T {13 k, near 1 / gm of the pass pair} -80 294 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=MND[24:0] L=16 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 70 0 1 {name=l176 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 180 100 0 0 {name=l177 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 220 130 0 1 {name=l178 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 100 0 1 {name=l179 sig_type=std_logic lab=vss}
T {25 units: 0.24 uA each, LSB 0.485 uA} 320 94 0 0 0.2 0.2 {}
T {Power-up helper} 600 -240 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -150 0 0 {name=MHL L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -120 0 1 {name=l180 sig_type=std_logic lab=h}
C {devices/lab_pin.sym} 580 -150 0 0 {name=l181 sig_type=std_logic lab=pp}
C {devices/lab_pin.sym} 620 -180 0 1 {name=l182 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 -150 0 1 {name=l183 sig_type=std_logic lab=vdd}
T {0.5 uA pull-up} 720 -156 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=MC L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 70 0 1 {name=l184 sig_type=std_logic lab=h}
C {devices/lab_pin.sym} 580 100 0 0 {name=l185 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 620 130 0 1 {name=l186 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 100 0 1 {name=l187 sig_type=std_logic lab=vss}
T {L 2: trips 50 mV below the line} 720 94 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 350 0 0 {name=MH L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 320 0 1 {name=l188 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 350 0 0 {name=l189 sig_type=std_logic lab=h}
C {devices/lab_pin.sym} 620 380 0 1 {name=l190 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 620 350 0 1 {name=l191 sig_type=std_logic lab=vss}
T {fast charge, off once h falls} 720 344 0 0 0.2 0.2 {}
C {devices/capa.sym} -600 550 0 0 {name=C1 m=1 value=2f lvs_ignore=open}
C {devices/lab_pin.sym} -600 520 0 1 {name=l192 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} -600 580 0 1 {name=l193 sig_type=std_logic lab=vss}
T {wire estimate} -510 544 0 0 0.2 0.2 {}
C {devices/capa.sym} -200 550 0 0 {name=C2 m=1 value=2f lvs_ignore=open}
C {devices/lab_pin.sym} -200 520 0 1 {name=l194 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} -200 580 0 1 {name=l195 sig_type=std_logic lab=vss}
T {wire estimate} -110 544 0 0 0.2 0.2 {}
C {devices/capa.sym} 200 550 0 0 {name=C3 m=1 value=10f lvs_ignore=open}
C {devices/lab_pin.sym} 200 520 0 1 {name=l196 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 200 580 0 1 {name=l197 sig_type=std_logic lab=vss}
T {wire estimate} 290 544 0 0 0.2 0.2 {}
T {Steering cells: a bit at 1 sinks from outn} 1100 -1080 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -840 0 0 {name=MS0 L=16 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -870 0 1 {name=l198 sig_type=std_logic lab=d0}
C {devices/lab_pin.sym} 1080 -840 0 0 {name=l199 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 1120 -810 0 1 {name=l200 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1120 -840 0 1 {name=l201 sig_type=std_logic lab=vss}
T {1 unit of W 1 L 16} 1220 -846 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -960 0 0 {name=MWN0 L=1.2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -990 0 1 {name=l202 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1480 -960 0 0 {name=l203 sig_type=std_logic lab=t0}
C {devices/lab_pin.sym} 1520 -930 0 1 {name=l204 sig_type=std_logic lab=d0}
C {devices/lab_pin.sym} 1520 -960 0 1 {name=l205 sig_type=std_logic lab=vss}
T {W/L follows the bit weight} 1620 -966 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -960 0 0 {name=MWP0 L=1.2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 -990 0 1 {name=l206 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1880 -960 0 0 {name=l207 sig_type=std_logic lab=b0}
C {devices/lab_pin.sym} 1920 -930 0 1 {name=l208 sig_type=std_logic lab=d0}
C {devices/lab_pin.sym} 1920 -960 0 1 {name=l209 sig_type=std_logic lab=vss}
T {matches MWN0} 2020 -966 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -580 0 0 {name=MS1[1:0] L=16 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -610 0 1 {name=l210 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 1080 -580 0 0 {name=l211 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 1120 -550 0 1 {name=l212 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1120 -580 0 1 {name=l213 sig_type=std_logic lab=vss}
T {2 units of W 1 L 16} 1220 -586 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -700 0 0 {name=MWN1 L=0.6 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -730 0 1 {name=l214 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1480 -700 0 0 {name=l215 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} 1520 -670 0 1 {name=l216 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 1520 -700 0 1 {name=l217 sig_type=std_logic lab=vss}
T {same density as MWN0} 1620 -706 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -700 0 0 {name=MWP1 L=0.6 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 -730 0 1 {name=l218 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1880 -700 0 0 {name=l219 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 1920 -670 0 1 {name=l220 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 1920 -700 0 1 {name=l221 sig_type=std_logic lab=vss}
T {matches MWN1} 2020 -706 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -320 0 0 {name=MS2[3:0] L=16 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -350 0 1 {name=l222 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 1080 -320 0 0 {name=l223 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 1120 -290 0 1 {name=l224 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1120 -320 0 1 {name=l225 sig_type=std_logic lab=vss}
T {4 units of W 1 L 16} 1220 -326 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -440 0 0 {name=MWN2 L=0.3 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -470 0 1 {name=l226 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1480 -440 0 0 {name=l227 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} 1520 -410 0 1 {name=l228 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 1520 -440 0 1 {name=l229 sig_type=std_logic lab=vss}
T {same density as MWN0} 1620 -446 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -440 0 0 {name=MWP2 L=0.3 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 -470 0 1 {name=l230 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1880 -440 0 0 {name=l231 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 1920 -410 0 1 {name=l232 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 1920 -440 0 1 {name=l233 sig_type=std_logic lab=vss}
T {matches MWN2} 2020 -446 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -60 0 0 {name=MS3[7:0] L=16 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -90 0 1 {name=l234 sig_type=std_logic lab=d3}
C {devices/lab_pin.sym} 1080 -60 0 0 {name=l235 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 1120 -30 0 1 {name=l236 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1120 -60 0 1 {name=l237 sig_type=std_logic lab=vss}
T {8 units of W 1 L 16} 1220 -66 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -180 0 0 {name=MWN3 L=0.3 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -210 0 1 {name=l238 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1480 -180 0 0 {name=l239 sig_type=std_logic lab=t3}
C {devices/lab_pin.sym} 1520 -150 0 1 {name=l240 sig_type=std_logic lab=d3}
C {devices/lab_pin.sym} 1520 -180 0 1 {name=l241 sig_type=std_logic lab=vss}
T {same density as MWN0} 1620 -186 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -180 0 0 {name=MWP3 L=0.3 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 -210 0 1 {name=l242 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1880 -180 0 0 {name=l243 sig_type=std_logic lab=b3}
C {devices/lab_pin.sym} 1920 -150 0 1 {name=l244 sig_type=std_logic lab=d3}
C {devices/lab_pin.sym} 1920 -180 0 1 {name=l245 sig_type=std_logic lab=vss}
T {matches MWN3} 2020 -186 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 200 0 0 {name=MS4[15:0] L=16 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 170 0 1 {name=l246 sig_type=std_logic lab=d4}
C {devices/lab_pin.sym} 1080 200 0 0 {name=l247 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 1120 230 0 1 {name=l248 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1120 200 0 1 {name=l249 sig_type=std_logic lab=vss}
T {16 units of W 1 L 16} 1220 194 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 80 0 0 {name=MWN4 L=0.3 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 50 0 1 {name=l250 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1480 80 0 0 {name=l251 sig_type=std_logic lab=t4}
C {devices/lab_pin.sym} 1520 110 0 1 {name=l252 sig_type=std_logic lab=d4}
C {devices/lab_pin.sym} 1520 80 0 1 {name=l253 sig_type=std_logic lab=vss}
T {same density as MWN0} 1620 74 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 80 0 0 {name=MWP4 L=0.3 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 50 0 1 {name=l254 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1880 80 0 0 {name=l255 sig_type=std_logic lab=b4}
C {devices/lab_pin.sym} 1920 110 0 1 {name=l256 sig_type=std_logic lab=d4}
C {devices/lab_pin.sym} 1920 80 0 1 {name=l257 sig_type=std_logic lab=vss}
T {matches MWN4} 2020 74 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 460 0 0 {name=MS5[31:0] L=16 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 430 0 1 {name=l258 sig_type=std_logic lab=d5}
C {devices/lab_pin.sym} 1080 460 0 0 {name=l259 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 1120 490 0 1 {name=l260 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1120 460 0 1 {name=l261 sig_type=std_logic lab=vss}
T {32 units of W 1 L 16} 1220 454 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 340 0 0 {name=MWN5 L=0.3 W=3.36 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 310 0 1 {name=l262 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1480 340 0 0 {name=l263 sig_type=std_logic lab=t5}
C {devices/lab_pin.sym} 1520 370 0 1 {name=l264 sig_type=std_logic lab=d5}
C {devices/lab_pin.sym} 1520 340 0 1 {name=l265 sig_type=std_logic lab=vss}
T {same density as MWN0} 1620 334 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 340 0 0 {name=MWP5 L=0.3 W=3.36 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 310 0 1 {name=l266 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1880 340 0 0 {name=l267 sig_type=std_logic lab=b5}
C {devices/lab_pin.sym} 1920 370 0 1 {name=l268 sig_type=std_logic lab=d5}
C {devices/lab_pin.sym} 1920 340 0 1 {name=l269 sig_type=std_logic lab=vss}
T {matches MWN5} 2020 334 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 720 0 0 {name=MSF[9:0] L=16 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 690 0 1 {name=l270 sig_type=std_logic lab=dfix}
C {devices/lab_pin.sym} 1080 720 0 0 {name=l271 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 1120 750 0 1 {name=l272 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1120 720 0 1 {name=l273 sig_type=std_logic lab=vss}
T {fixed 5 LSB, 10 units} 1220 714 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 600 0 0 {name=MWF L=0.3 W=1.05 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 570 0 1 {name=l274 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1480 600 0 0 {name=l275 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1520 630 0 1 {name=l276 sig_type=std_logic lab=dfix}
C {devices/lab_pin.sym} 1520 600 0 1 {name=l277 sig_type=std_logic lab=vss}
T {always on, same drop as a switch} 1620 594 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 980 0 0 {name=MSH L=16 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 950 0 1 {name=l278 sig_type=std_logic lab=dh}
C {devices/lab_pin.sym} 1080 980 0 0 {name=l279 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 1120 1010 0 1 {name=l280 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1120 980 0 1 {name=l281 sig_type=std_logic lab=vss}
T {half LSB, 1 unit} 1220 974 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 860 0 0 {name=MWH L=1.2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 830 0 1 {name=l282 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1480 860 0 0 {name=l283 sig_type=std_logic lab=th}
C {devices/lab_pin.sym} 1520 890 0 1 {name=l284 sig_type=std_logic lab=dh}
C {devices/lab_pin.sym} 1520 860 0 1 {name=l285 sig_type=std_logic lab=vss}
T {half to outp} 1620 854 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 860 0 0 {name=MWD L=1.2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 830 0 1 {name=l286 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1880 860 0 0 {name=l287 sig_type=std_logic lab=bh}
C {devices/lab_pin.sym} 1920 890 0 1 {name=l288 sig_type=std_logic lab=dh}
C {devices/lab_pin.sym} 1920 860 0 1 {name=l289 sig_type=std_logic lab=vss}
T {half dumped to vdd} 2020 854 0 0 0.2 0.2 {}
