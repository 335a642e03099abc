v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -500 -660 0 0 {name=p1 lab=ib_rgc}
C {devices/iopin.sym} -500 -640 0 0 {name=p2 lab=ib_gain}
C {devices/iopin.sym} -500 -620 0 0 {name=p3 lab=ib_dac}
C {devices/iopin.sym} -500 -600 0 0 {name=p4 lab=ib_lim}
C {devices/iopin.sym} -500 -580 0 0 {name=p5 lab=ib_buf}
C {devices/iopin.sym} -500 -560 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -500 -540 0 0 {name=p7 lab=vss}
T {beta multiplier core} -40 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -20 -340 0 0 {name=MP1 L=2 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 0 -310 0 1 {name=l1 lab=p1}
C {devices/lab_pin.sym} -40 -340 0 0 {name=l2 lab=vp}
C {devices/lab_pin.sym} 0 -370 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 0 -340 0 1 {name=l4 lab=vdd}
T {W 10 L 2: 20 uA at VSG 0.86 V} 90 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 380 -340 0 0 {name=MP2 L=2 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 400 -310 0 1 {name=l5 lab=p2}
C {devices/lab_pin.sym} 360 -340 0 0 {name=l6 lab=vp}
C {devices/lab_pin.sym} 400 -370 0 1 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 400 -340 0 1 {name=l8 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 380 -100 0 0 {name=MC L=0.5 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 400 -130 0 1 {name=l9 lab=vcasp}
C {devices/lab_pin.sym} 360 -100 0 0 {name=l10 lab=vcas}
C {devices/lab_pin.sym} 400 -70 0 1 {name=l11 lab=casc}
C {devices/lab_pin.sym} 400 -100 0 1 {name=l12 lab=vss}
T {W 20 L 0.5: holds the MN2 drains still against vdd} 490 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -20 140 0 0 {name=MN1 L=1 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 0 110 0 1 {name=l13 lab=vn}
C {devices/lab_pin.sym} -40 140 0 0 {name=l14 lab=vn}
C {devices/lab_pin.sym} 0 170 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 0 140 0 1 {name=l16 lab=vss}
T {W 20 L 1: near weak inversion} 90 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 380 140 0 0 {name=MN2a L=1 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 400 110 0 1 {name=l17 lab=casc}
C {devices/lab_pin.sym} 360 140 0 0 {name=l18 lab=vn}
C {devices/lab_pin.sym} 400 170 0 1 {name=l19 lab=deg}
C {devices/lab_pin.sym} 400 140 0 1 {name=l20 lab=vss}
T {K = 4, one device each} 490 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 140 0 0 {name=MN2b L=1 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 110 0 1 {name=l21 lab=casc}
C {devices/lab_pin.sym} 760 140 0 0 {name=l22 lab=vn}
C {devices/lab_pin.sym} 800 170 0 1 {name=l23 lab=deg}
C {devices/lab_pin.sym} 800 140 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1180 140 0 0 {name=MN2c L=1 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1200 110 0 1 {name=l25 lab=casc}
C {devices/lab_pin.sym} 1160 140 0 0 {name=l26 lab=vn}
C {devices/lab_pin.sym} 1200 170 0 1 {name=l27 lab=deg}
C {devices/lab_pin.sym} 1200 140 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1580 140 0 0 {name=MN2d L=1 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1600 110 0 1 {name=l29 lab=casc}
C {devices/lab_pin.sym} 1560 140 0 0 {name=l30 lab=vn}
C {devices/lab_pin.sym} 1600 170 0 1 {name=l31 lab=deg}
C {devices/lab_pin.sym} 1600 140 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 400 400 0 0 {name=R1 W=2 L=15.9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 370 0 1 {name=l33 lab=deg}
C {devices/lab_pin.sym} 400 430 0 1 {name=l34 lab=vss}
C {devices/lab_pin.sym} 380 400 0 0 {name=l35 lab=vss}
T {W 2 L 15.9: 2.8k, 56 mV at 20 uA} 490 350 0 0 0.2 0.2 {}
T {NMOS cascode bias} 780 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 -340 0 0 {name=MPC L=2 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 800 -310 0 1 {name=l36 lab=vcas}
C {devices/lab_pin.sym} 760 -340 0 0 {name=l37 lab=vp}
C {devices/lab_pin.sym} 800 -370 0 1 {name=l38 lab=vdd}
C {devices/lab_pin.sym} 800 -340 0 1 {name=l39 lab=vdd}
T {W 2.5: 5 uA} 890 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 -100 0 0 {name=MNC L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 -130 0 1 {name=l40 lab=vcas}
C {devices/lab_pin.sym} 760 -100 0 0 {name=l41 lab=vcas}
C {devices/lab_pin.sym} 800 -70 0 1 {name=l42 lab=vss}
C {devices/lab_pin.sym} 800 -100 0 1 {name=l43 lab=vss}
T {W 1 L 4: vcas near 1 V} 890 -150 0 0 0.2 0.2 {}
T {start-up, no current once the core runs} 1580 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1580 -340 0 0 {name=MS1 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1600 -370 0 1 {name=l44 lab=vcasp}
C {devices/lab_pin.sym} 1560 -340 0 0 {name=l45 lab=vcasp}
C {devices/lab_pin.sym} 1600 -310 0 1 {name=l46 lab=vn}
C {devices/lab_pin.sym} 1600 -340 0 1 {name=l47 lab=vss}
T {W 1 L 1: conducts while vcasp - vn is near the supply, 0.36 V at most when running} 1690 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1580 -100 0 0 {name=MS2 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1600 -130 0 1 {name=l48 lab=vp}
C {devices/lab_pin.sym} 1560 -100 0 0 {name=l49 lab=vp}
C {devices/lab_pin.sym} 1600 -70 0 1 {name=l50 lab=vcas}
C {devices/lab_pin.sym} 1600 -100 0 1 {name=l51 lab=vss}
T {W 1 L 1: opens the cascode, reverse biased when running} 1690 -150 0 0 0.2 0.2 {}
T {outputs} 2380 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2380 -340 0 0 {name=MO1 L=2 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2400 -310 0 1 {name=l52 lab=o1}
C {devices/lab_pin.sym} 2360 -340 0 0 {name=l53 lab=vp}
C {devices/lab_pin.sym} 2400 -370 0 1 {name=l54 lab=vdd}
C {devices/lab_pin.sym} 2400 -340 0 1 {name=l55 lab=vdd}
T {W 10: 20 uA} 2490 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2780 -340 0 0 {name=MO2 L=2 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2800 -310 0 1 {name=l56 lab=o2}
C {devices/lab_pin.sym} 2760 -340 0 0 {name=l57 lab=vp}
C {devices/lab_pin.sym} 2800 -370 0 1 {name=l58 lab=vdd}
C {devices/lab_pin.sym} 2800 -340 0 1 {name=l59 lab=vdd}
T {W 10: 20 uA} 2890 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3180 -340 0 0 {name=MO3 L=2 W=5.06 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3200 -310 0 1 {name=l60 lab=o3}
C {devices/lab_pin.sym} 3160 -340 0 0 {name=l61 lab=vp}
C {devices/lab_pin.sym} 3200 -370 0 1 {name=l62 lab=vdd}
C {devices/lab_pin.sym} 3200 -340 0 1 {name=l63 lab=vdd}
T {W 5.06: 10.1 uA, the current the DAC was sized on} 3290 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3580 -340 0 0 {name=MO4 L=2 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3600 -310 0 1 {name=l64 lab=o4}
C {devices/lab_pin.sym} 3560 -340 0 0 {name=l65 lab=vp}
C {devices/lab_pin.sym} 3600 -370 0 1 {name=l66 lab=vdd}
C {devices/lab_pin.sym} 3600 -340 0 1 {name=l67 lab=vdd}
T {W 10: 20 uA} 3690 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3980 -340 0 0 {name=MO5 L=2 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4000 -310 0 1 {name=l68 lab=o5}
C {devices/lab_pin.sym} 3960 -340 0 0 {name=l69 lab=vp}
C {devices/lab_pin.sym} 4000 -370 0 1 {name=l70 lab=vdd}
C {devices/lab_pin.sym} 4000 -340 0 1 {name=l71 lab=vdd}
T {W 5: 10 uA} 4090 -390 0 0 0.2 0.2 {}
T {wire estimates} 2380 20 0 0 0.2 0.2 {}
C {devices/capa.sym} 2400 140 0 0 {name=C1 m=1 value=5f lvs_ignore=open}
C {devices/lab_pin.sym} 2400 110 0 1 {name=l72 lab=vp}
C {devices/lab_pin.sym} 2400 170 0 1 {name=l73 lab=vss}
C {devices/capa.sym} 2540 140 0 0 {name=C2 m=1 value=2f lvs_ignore=open}
C {devices/lab_pin.sym} 2540 110 0 1 {name=l74 lab=vn}
C {devices/lab_pin.sym} 2540 170 0 1 {name=l75 lab=vss}
C {devices/capa.sym} 2680 140 0 0 {name=C3 m=1 value=2f lvs_ignore=open}
C {devices/lab_pin.sym} 2680 110 0 1 {name=l76 lab=vcas}
C {devices/lab_pin.sym} 2680 170 0 1 {name=l77 lab=vss}
C {devices/capa.sym} 2820 140 0 0 {name=C4 m=1 value=2f lvs_ignore=open}
C {devices/lab_pin.sym} 2820 110 0 1 {name=l78 lab=casc}
C {devices/lab_pin.sym} 2820 170 0 1 {name=l79 lab=vss}
C {devices/capa.sym} 2960 140 0 0 {name=C5 m=1 value=2f lvs_ignore=open}
C {devices/lab_pin.sym} 2960 110 0 1 {name=l80 lab=deg}
C {devices/lab_pin.sym} 2960 170 0 1 {name=l81 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -20 -220 0 0 {name=MCP1 L=0.5 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 0 -190 0 1 {name=l101 lab=vn}
C {devices/lab_pin.sym} -40 -220 0 0 {name=l102 lab=vcasp}
C {devices/lab_pin.sym} 0 -250 0 1 {name=l103 lab=p1}
C {devices/lab_pin.sym} 0 -220 0 1 {name=l104 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 380 -220 0 0 {name=MCP2 L=0.5 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 400 -190 0 1 {name=l105 lab=vp}
C {devices/lab_pin.sym} 360 -220 0 0 {name=l106 lab=vcasp}
C {devices/lab_pin.sym} 400 -250 0 1 {name=l107 lab=p2}
C {devices/lab_pin.sym} 400 -220 0 1 {name=l108 lab=vdd}
T {W 20 L 0.5: MP1 and MP2 drains held together} 490 -250 0 0 0.2 0.2 {}
T {PMOS cascode bias} 1180 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 -220 0 0 {name=RC W=1.41 L=35 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 -250 0 1 {name=l109 lab=vp}
C {devices/lab_pin.sym} 1200 -190 0 1 {name=l110 lab=vcasp}
C {devices/lab_pin.sym} 1180 -220 0 0 {name=l111 lab=vss}
T {W 1.41 L 35: 8.3k, vcasp 0.17 V below vp at 20 uA} 1290 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2380 -220 0 0 {name=MCO1 L=0.5 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2400 -190 0 1 {name=l112 lab=ib_rgc}
C {devices/lab_pin.sym} 2360 -220 0 0 {name=l113 lab=vcasp}
C {devices/lab_pin.sym} 2400 -250 0 1 {name=l114 lab=o1}
C {devices/lab_pin.sym} 2400 -220 0 1 {name=l115 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2780 -220 0 0 {name=MCO2 L=0.5 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2800 -190 0 1 {name=l116 lab=ib_gain}
C {devices/lab_pin.sym} 2760 -220 0 0 {name=l117 lab=vcasp}
C {devices/lab_pin.sym} 2800 -250 0 1 {name=l118 lab=o2}
C {devices/lab_pin.sym} 2800 -220 0 1 {name=l119 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3180 -220 0 0 {name=MCO3 L=0.5 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3200 -190 0 1 {name=l120 lab=ib_dac}
C {devices/lab_pin.sym} 3160 -220 0 0 {name=l121 lab=vcasp}
C {devices/lab_pin.sym} 3200 -250 0 1 {name=l122 lab=o3}
C {devices/lab_pin.sym} 3200 -220 0 1 {name=l123 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3580 -220 0 0 {name=MCO4 L=0.5 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3600 -190 0 1 {name=l124 lab=ib_lim}
C {devices/lab_pin.sym} 3560 -220 0 0 {name=l125 lab=vcasp}
C {devices/lab_pin.sym} 3600 -250 0 1 {name=l126 lab=o4}
C {devices/lab_pin.sym} 3600 -220 0 1 {name=l127 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3980 -220 0 0 {name=MCO5 L=0.5 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4000 -190 0 1 {name=l128 lab=ib_buf}
C {devices/lab_pin.sym} 3960 -220 0 0 {name=l129 lab=vcasp}
C {devices/lab_pin.sym} 4000 -250 0 1 {name=l130 lab=o5}
C {devices/lab_pin.sym} 4000 -220 0 1 {name=l131 lab=vdd}
T {W 20 or 10 L 0.5: output cascodes} 2490 -250 0 0 0.2 0.2 {}
C {devices/capa.sym} 3100 140 0 0 {name=C6 m=1 value=5f lvs_ignore=open}
C {devices/lab_pin.sym} 3100 110 0 1 {name=l132 lab=vcasp}
C {devices/lab_pin.sym} 3100 170 0 1 {name=l133 lab=vss}
