v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -560 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -400 -540 0 0 {name=p2 lab=inn}
C {devices/opin.sym} -400 -520 0 0 {name=p3 lab=outp}
C {devices/opin.sym} -400 -500 0 0 {name=p4 lab=outn}
C {devices/iopin.sym} -400 -480 0 0 {name=p5 lab=ib}
C {devices/ipin.sym} -400 -420 0 0 {name=p8 lab=hold}
C {devices/iopin.sym} -400 -460 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -400 -440 0 0 {name=p7 lab=vss}
T {first stage} -40 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 -300 0 0 {name=R1a W=2 L=9.6 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -330 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 0 -270 0 1 {name=l2 lab=mid_n}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l3 lab=vss}
T {W 2 L 9.6: 1.75k, 0.43 V drop, wide for matching} 90 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 -300 0 0 {name=R1b W=2 L=9.6 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 -330 0 1 {name=l4 lab=vdd}
C {devices/lab_pin.sym} 400 -270 0 1 {name=l5 lab=mid_p}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l6 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -20 -40 0 0 {name=M1a L=0.18 W=36 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 0 -70 0 1 {name=l7 lab=mid_n}
C {devices/lab_pin.sym} -40 -40 0 0 {name=l8 lab=inp}
C {devices/lab_pin.sym} 0 -10 0 1 {name=l9 lab=tail1}
C {devices/lab_pin.sym} 0 -40 0 1 {name=l10 lab=vss}
T {W 36 L 0.18: gm 4.3 mS at 245 uA, 15 dB} 90 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 380 -40 0 0 {name=M1b L=0.18 W=36 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 400 -70 0 1 {name=l11 lab=mid_p}
C {devices/lab_pin.sym} 360 -40 0 0 {name=l12 lab=inn}
C {devices/lab_pin.sym} 400 -10 0 1 {name=l13 lab=tail1}
C {devices/lab_pin.sym} 400 -40 0 1 {name=l14 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 180 220 0 0 {name=MT1 L=0.5 W=66 nf=11 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 200 190 0 1 {name=l15 lab=tail1}
C {devices/lab_pin.sym} 160 220 0 0 {name=l16 lab=ib}
C {devices/lab_pin.sym} 200 250 0 1 {name=l17 lab=vss}
C {devices/lab_pin.sym} 200 220 0 1 {name=l18 lab=vss}
T {W 66: 22 x MB, 490 uA} 290 170 0 0 0.2 0.2 {}
T {second stage, outp on the side driven by mid_n keeps the sign} 860 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 -300 0 0 {name=R2a W=2 L=9.6 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 -330 0 1 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 900 -270 0 1 {name=l20 lab=outn}
C {devices/lab_pin.sym} 880 -300 0 0 {name=l21 lab=vss}
T {as R1a, output at 1.37 V} 990 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1300 -300 0 0 {name=R2b W=2 L=9.6 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1300 -330 0 1 {name=l22 lab=vdd}
C {devices/lab_pin.sym} 1300 -270 0 1 {name=l23 lab=outp}
C {devices/lab_pin.sym} 1280 -300 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 880 -40 0 0 {name=M2a L=0.18 W=36 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 900 -70 0 1 {name=l25 lab=outn}
C {devices/lab_pin.sym} 860 -40 0 0 {name=l26 lab=mid_p}
C {devices/lab_pin.sym} 900 -10 0 1 {name=l27 lab=tail2}
C {devices/lab_pin.sym} 900 -40 0 1 {name=l28 lab=vss}
T {W 36 L 0.18: as M1a, buffer pair as load} 990 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1280 -40 0 0 {name=M2b L=0.18 W=36 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1300 -70 0 1 {name=l29 lab=outp}
C {devices/lab_pin.sym} 1260 -40 0 0 {name=l30 lab=mid_n}
C {devices/lab_pin.sym} 1300 -10 0 1 {name=l31 lab=tail2}
C {devices/lab_pin.sym} 1300 -40 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1080 220 0 0 {name=MT2 L=0.5 W=66 nf=11 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 190 0 1 {name=l33 lab=tail2}
C {devices/lab_pin.sym} 1060 220 0 0 {name=l34 lab=ib}
C {devices/lab_pin.sym} 1100 250 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 1100 220 0 1 {name=l36 lab=vss}
T {W 66: 22 x MB, 490 uA} 1190 170 0 0 0.2 0.2 {}
T {bias} -440 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -420 220 0 0 {name=MB L=0.5 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -400 190 0 1 {name=l37 lab=ib}
C {devices/lab_pin.sym} -440 220 0 0 {name=l38 lab=ib}
C {devices/lab_pin.sym} -400 250 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} -400 220 0 1 {name=l40 lab=vss}
T {W 3 L 0.5: ib at 0.78 V for 20 uA} -310 170 0 0 0.2 0.2 {}
T {wire estimates} 1740 -420 0 0 0.2 0.2 {}
C {devices/capa.sym} 1760 -300 0 0 {name=C1 m=1 value=4f lvs_ignore=open}
C {devices/lab_pin.sym} 1760 -330 0 1 {name=l41 lab=mid_p}
C {devices/lab_pin.sym} 1760 -270 0 1 {name=l42 lab=vss}
C {devices/capa.sym} 1900 -300 0 0 {name=C2 m=1 value=4f lvs_ignore=open}
C {devices/lab_pin.sym} 1900 -330 0 1 {name=l43 lab=mid_n}
C {devices/lab_pin.sym} 1900 -270 0 1 {name=l44 lab=vss}
C {devices/capa.sym} 1760 -40 0 0 {name=C3 m=1 value=2f lvs_ignore=open}
C {devices/lab_pin.sym} 1760 -70 0 1 {name=l45 lab=tail1}
C {devices/lab_pin.sym} 1760 -10 0 1 {name=l46 lab=vss}
C {devices/capa.sym} 1900 -40 0 0 {name=C4 m=1 value=2f lvs_ignore=open}
C {devices/lab_pin.sym} 1900 -70 0 1 {name=l47 lab=tail2}
C {devices/lab_pin.sym} 1900 -10 0 1 {name=l48 lab=vss}
T {fast hysteresis, 1.2 uA at the input while hold is high} -40 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 700 0 0 {name=MHT L=0.5 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 670 0 1 {name=l49 lab=htail}
C {devices/lab_pin.sym} -20 700 0 0 {name=l50 lab=ib}
C {devices/lab_pin.sym} 20 730 0 1 {name=l51 lab=vss}
C {devices/lab_pin.sym} 20 700 0 1 {name=l52 lab=vss}
T {W 3: 20 uA, as MB} 90 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 700 0 0 {name=MHS L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 670 0 1 {name=l53 lab=mid_n}
C {devices/lab_pin.sym} 380 700 0 0 {name=l54 lab=hold}
C {devices/lab_pin.sym} 420 730 0 1 {name=l55 lab=htail}
C {devices/lab_pin.sym} 420 700 0 1 {name=l56 lab=vss}
T {small, so its gate kicks mid_n little} 490 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 700 0 0 {name=MHD L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 670 0 1 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 780 700 0 0 {name=l58 lab=hold_b}
C {devices/lab_pin.sym} 820 730 0 1 {name=l59 lab=htail}
C {devices/lab_pin.sym} 820 700 0 1 {name=l60 lab=vss}
T {dump, so the source never starves} 890 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 700 0 0 {name=MHC L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 670 0 1 {name=l61 lab=mid_n}
C {devices/lab_pin.sym} 1180 700 0 0 {name=l62 lab=hold_b}
C {devices/lab_pin.sym} 1220 730 0 1 {name=l63 lab=mid_n}
C {devices/lab_pin.sym} 1220 700 0 1 {name=l64 lab=vss}
T {cancels MHS's gate kick on mid_n} 1290 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 700 0 0 {name=MHIP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 670 0 1 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 1580 700 0 0 {name=l66 lab=hold}
C {devices/lab_pin.sym} 1620 730 0 1 {name=l67 lab=hold_b}
C {devices/lab_pin.sym} 1620 700 0 1 {name=l68 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 960 0 0 {name=MHIN L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 930 0 1 {name=l69 lab=hold_b}
C {devices/lab_pin.sym} 1580 960 0 0 {name=l70 lab=hold}
C {devices/lab_pin.sym} 1620 990 0 1 {name=l71 lab=vss}
C {devices/lab_pin.sym} 1620 960 0 1 {name=l72 lab=vss}
