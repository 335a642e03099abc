v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -500 -580 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -500 -560 0 0 {name=p2 lab=inn}
C {devices/iopin.sym} -500 -540 0 0 {name=p3 lab=ib}
C {devices/ipin.sym} -500 -520 0 0 {name=p4 lab=cal_done}
C {devices/opin.sym} -500 -500 0 0 {name=p5 lab=sign}
C {devices/opin.sym} -500 -480 0 0 {name=p6 lab=detect}
C {devices/opin.sym} -500 -420 0 0 {name=p9 lab=hold}
C {devices/iopin.sym} -500 -460 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -500 -440 0 0 {name=p8 lab=vss}
T {first stage, stage falls when inp > inn} -40 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -20 -300 0 0 {name=MP2 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 0 -270 0 1 {name=l1 lab=stage}
C {devices/lab_pin.sym} -40 -300 0 0 {name=l2 lab=mirror}
C {devices/lab_pin.sym} 0 -330 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 0 -300 0 1 {name=l4 lab=vdd}
T {W 2 L 0.5: rests near 0.97 V} 90 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 380 -300 0 0 {name=MP1 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 400 -270 0 1 {name=l5 lab=mirror}
C {devices/lab_pin.sym} 360 -300 0 0 {name=l6 lab=mirror}
C {devices/lab_pin.sym} 400 -330 0 1 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 400 -300 0 1 {name=l8 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -20 -40 0 0 {name=M1 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 0 -70 0 1 {name=l9 lab=stage}
C {devices/lab_pin.sym} -40 -40 0 0 {name=l10 lab=inp}
C {devices/lab_pin.sym} 0 -10 0 1 {name=l11 lab=tail}
C {devices/lab_pin.sym} 0 -40 0 1 {name=l12 lab=vss}
T {W 2 L 0.5: lvt keeps the tail at 0.57 V} 90 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 380 -40 0 0 {name=M2 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 400 -70 0 1 {name=l13 lab=mirror}
C {devices/lab_pin.sym} 360 -40 0 0 {name=l14 lab=inn}
C {devices/lab_pin.sym} 400 -10 0 1 {name=l15 lab=tail}
C {devices/lab_pin.sym} 400 -40 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 180 220 0 0 {name=MT L=1 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 200 190 0 1 {name=l17 lab=tail}
C {devices/lab_pin.sym} 160 220 0 0 {name=l18 lab=ib}
C {devices/lab_pin.sym} 200 250 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 200 220 0 1 {name=l20 lab=vss}
T {W 8: 4 x MB, 40 uA} 290 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -420 220 0 0 {name=MB L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -400 190 0 1 {name=l21 lab=ib}
C {devices/lab_pin.sym} -440 220 0 0 {name=l22 lab=ib}
C {devices/lab_pin.sym} -400 250 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} -400 220 0 1 {name=l24 lab=vss}
T {W 2 L 1: ib at 0.78 V for 10 uA} -310 170 0 0 0.2 0.2 {}
T {inverters, sign is the full-swing node} 860 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 -300 0 0 {name=MI1P L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 -270 0 1 {name=l25 lab=rise}
C {devices/lab_pin.sym} 860 -300 0 0 {name=l26 lab=stage}
C {devices/lab_pin.sym} 900 -330 0 1 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 900 -300 0 1 {name=l28 lab=vdd}
T {W 2: threshold near the stage rest level} 990 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 -40 0 0 {name=MI1N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 -70 0 1 {name=l29 lab=rise}
C {devices/lab_pin.sym} 860 -40 0 0 {name=l30 lab=stage}
C {devices/lab_pin.sym} 900 -10 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 900 -40 0 1 {name=l32 lab=vss}
T {W 0.42: weak, so the threshold sits high} 990 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 -300 0 0 {name=MI2P L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 -270 0 1 {name=l33 lab=fall}
C {devices/lab_pin.sym} 1260 -300 0 0 {name=l34 lab=rise}
C {devices/lab_pin.sym} 1300 -330 0 1 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 1300 -300 0 1 {name=l36 lab=vdd}
T {W 1: restores the rails} 1390 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 -40 0 0 {name=MI2N L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 -70 0 1 {name=l37 lab=fall}
C {devices/lab_pin.sym} 1260 -40 0 0 {name=l38 lab=rise}
C {devices/lab_pin.sym} 1300 -10 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 1300 -40 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1680 -300 0 0 {name=MI3P L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 -270 0 1 {name=l41 lab=sign}
C {devices/lab_pin.sym} 1660 -300 0 0 {name=l42 lab=fall}
C {devices/lab_pin.sym} 1700 -330 0 1 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 1700 -300 0 1 {name=l44 lab=vdd}
T {W 2: sign and the gate} 1790 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 -40 0 0 {name=MI3N L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 -70 0 1 {name=l45 lab=sign}
C {devices/lab_pin.sym} 1660 -40 0 0 {name=l46 lab=fall}
C {devices/lab_pin.sym} 1700 -10 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 1700 -40 0 1 {name=l48 lab=vss}
T {detect held low until cal_done} 2160 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2180 -300 0 0 {name=MGP1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2200 -270 0 1 {name=l49 lab=gate}
C {devices/lab_pin.sym} 2160 -300 0 0 {name=l50 lab=sign}
C {devices/lab_pin.sym} 2200 -330 0 1 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 2200 -300 0 1 {name=l52 lab=vdd}
T {W 1: NAND of sign and cal_done} 2290 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2580 -300 0 0 {name=MGP2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2600 -270 0 1 {name=l53 lab=gate}
C {devices/lab_pin.sym} 2560 -300 0 0 {name=l54 lab=cal_done}
C {devices/lab_pin.sym} 2600 -330 0 1 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 2600 -300 0 1 {name=l56 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2180 -40 0 0 {name=MGN1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2200 -70 0 1 {name=l57 lab=gate}
C {devices/lab_pin.sym} 2160 -40 0 0 {name=l58 lab=sign}
C {devices/lab_pin.sym} 2200 -10 0 1 {name=l59 lab=stack}
C {devices/lab_pin.sym} 2200 -40 0 1 {name=l60 lab=vss}
T {W 1: series pair} 2290 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2180 220 0 0 {name=MGN2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2200 190 0 1 {name=l61 lab=stack}
C {devices/lab_pin.sym} 2160 220 0 0 {name=l62 lab=cal_done}
C {devices/lab_pin.sym} 2200 250 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 2200 220 0 1 {name=l64 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2980 -300 0 0 {name=MDP L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3000 -270 0 1 {name=l65 lab=detect}
C {devices/lab_pin.sym} 2960 -300 0 0 {name=l66 lab=gate}
C {devices/lab_pin.sym} 3000 -330 0 1 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 3000 -300 0 1 {name=l68 lab=vdd}
T {W 3: buf_2 input and 20 fF in 0.1 ns} 3090 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2980 -40 0 0 {name=MDN L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3000 -70 0 1 {name=l69 lab=detect}
C {devices/lab_pin.sym} 2960 -40 0 0 {name=l70 lab=gate}
C {devices/lab_pin.sym} 3000 -10 0 1 {name=l71 lab=vss}
C {devices/lab_pin.sym} 3000 -40 0 1 {name=l72 lab=vss}
T {wire estimates} 3440 -420 0 0 0.2 0.2 {}
C {devices/capa.sym} 3460 -300 0 0 {name=C1 m=1 value=2f lvs_ignore=open}
C {devices/lab_pin.sym} 3460 -330 0 1 {name=l73 lab=stage}
C {devices/lab_pin.sym} 3460 -270 0 1 {name=l74 lab=vss}
C {devices/capa.sym} 3600 -300 0 0 {name=C2 m=1 value=2f lvs_ignore=open}
C {devices/lab_pin.sym} 3600 -330 0 1 {name=l75 lab=tail}
C {devices/lab_pin.sym} 3600 -270 0 1 {name=l76 lab=vss}
C {devices/capa.sym} 3460 -40 0 0 {name=C3 m=1 value=1f lvs_ignore=open}
C {devices/lab_pin.sym} 3460 -70 0 1 {name=l77 lab=rise}
C {devices/lab_pin.sym} 3460 -10 0 1 {name=l78 lab=vss}
C {devices/capa.sym} 3600 -40 0 0 {name=C4 m=1 value=1f lvs_ignore=open}
C {devices/lab_pin.sym} 3600 -70 0 1 {name=l79 lab=fall}
C {devices/lab_pin.sym} 3600 -10 0 1 {name=l80 lab=vss}
C {devices/capa.sym} 3740 -40 0 0 {name=C5 m=1 value=1f lvs_ignore=open}
C {devices/lab_pin.sym} 3740 -70 0 1 {name=l81 lab=gate}
C {devices/lab_pin.sym} 3740 -10 0 1 {name=l82 lab=vss}
T {hold: fall low with cal_done high, one gate after the full-swing node} 860 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 700 0 0 {name=MCP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 670 0 1 {name=l83 lab=vdd}
C {devices/lab_pin.sym} 860 700 0 0 {name=l84 lab=cal_done}
C {devices/lab_pin.sym} 900 730 0 1 {name=l85 lab=cal_b}
C {devices/lab_pin.sym} 900 700 0 1 {name=l86 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 880 960 0 0 {name=MCN L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 930 0 1 {name=l87 lab=cal_b}
C {devices/lab_pin.sym} 860 960 0 0 {name=l88 lab=cal_done}
C {devices/lab_pin.sym} 900 990 0 1 {name=l89 lab=vss}
C {devices/lab_pin.sym} 900 960 0 1 {name=l90 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1280 700 0 0 {name=MHP1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 670 0 1 {name=l91 lab=vdd}
C {devices/lab_pin.sym} 1260 700 0 0 {name=l92 lab=fall}
C {devices/lab_pin.sym} 1300 730 0 1 {name=l93 lab=hold_stack}
C {devices/lab_pin.sym} 1300 700 0 1 {name=l94 lab=vdd}
T {W 2 in series: NOR of fall and cal_b} 1370 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 700 0 0 {name=MHP2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 670 0 1 {name=l95 lab=hold_stack}
C {devices/lab_pin.sym} 1660 700 0 0 {name=l96 lab=cal_b}
C {devices/lab_pin.sym} 1700 730 0 1 {name=l97 lab=hold}
C {devices/lab_pin.sym} 1700 700 0 1 {name=l98 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1280 960 0 0 {name=MHN1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 930 0 1 {name=l99 lab=hold}
C {devices/lab_pin.sym} 1260 960 0 0 {name=l100 lab=fall}
C {devices/lab_pin.sym} 1300 990 0 1 {name=l101 lab=vss}
C {devices/lab_pin.sym} 1300 960 0 1 {name=l102 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1680 960 0 0 {name=MHN2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 930 0 1 {name=l103 lab=hold}
C {devices/lab_pin.sym} 1660 960 0 0 {name=l104 lab=cal_b}
C {devices/lab_pin.sym} 1700 990 0 1 {name=l105 lab=vss}
C {devices/lab_pin.sym} 1700 960 0 1 {name=l106 lab=vss}
T {stage pulled down while hold is high, so the first stage snaps} 2160 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2180 700 0 0 {name=MSS L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2200 670 0 1 {name=l107 lab=stage}
C {devices/lab_pin.sym} 2160 700 0 0 {name=l108 lab=hold}
C {devices/lab_pin.sym} 2200 730 0 1 {name=l109 lab=sink}
C {devices/lab_pin.sym} 2200 700 0 1 {name=l110 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2180 960 0 0 {name=MST L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2200 930 0 1 {name=l111 lab=sink}
C {devices/lab_pin.sym} 2160 960 0 0 {name=l112 lab=ib}
C {devices/lab_pin.sym} 2200 990 0 1 {name=l113 lab=vss}
C {devices/lab_pin.sym} 2200 960 0 1 {name=l114 lab=vss}
T {W 2 L 1: 10 uA, as MB} 2270 910 0 0 0.2 0.2 {}
