v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -560 -520 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -560 -500 0 0 {name=p2 lab=inn}
C {devices/opin.sym} -560 -480 0 0 {name=p3 lab=outp}
C {devices/opin.sym} -560 -460 0 0 {name=p4 lab=outn}
C {devices/ipin.sym} -560 -440 0 0 {name=p5 lab=ib}
C {devices/iopin.sym} -560 -420 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -560 -400 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -200 -380 0 0 {name=RL1a W=2.85 L=6.71 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -200 -410 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -200 -350 0 1 {name=l41 sig_type=std_logic lab=rl1}
C {devices/lab_pin.sym} -220 -380 0 0 {name=l42 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} -200 -300 0 0 {name=RL1b W=2.85 L=6.71 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -200 -330 0 1 {name=l43 sig_type=std_logic lab=rl1}
C {devices/lab_pin.sym} -200 -270 0 1 {name=l44 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} -220 -300 0 0 {name=l45 sig_type=std_logic lab=vss}
T {1.8 k as two series halves for the common centroid: outputs at 1.2 V, 38 um2 to match} -80 -306 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 -380 0 0 {name=RL2a W=2.85 L=6.71 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 -410 0 1 {name=l46 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 300 -350 0 1 {name=l47 sig_type=std_logic lab=rl2}
C {devices/lab_pin.sym} 280 -380 0 0 {name=l48 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 300 -300 0 0 {name=RL2b W=2.85 L=6.71 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 -330 0 1 {name=l49 sig_type=std_logic lab=rl2}
C {devices/lab_pin.sym} 300 -270 0 1 {name=l50 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l51 sig_type=std_logic lab=vss}
T {1.8 k} 420 -306 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -200 -580 0 0 {name=RF1a W=1.41 L=12.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -200 -610 0 1 {name=l52 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} -200 -550 0 1 {name=l53 sig_type=std_logic lab=rf1}
C {devices/lab_pin.sym} -220 -580 0 0 {name=l54 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} -200 -500 0 0 {name=RF1b W=1.41 L=12.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -200 -530 0 1 {name=l55 sig_type=std_logic lab=rf1}
C {devices/lab_pin.sym} -200 -470 0 1 {name=l56 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} -220 -500 0 0 {name=l57 sig_type=std_logic lab=vss}
T {6.2 k as two series halves: Zt 3.8 kOhm with A of 6, 35 um2} -80 -506 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 -580 0 0 {name=RF2a W=1.41 L=12.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 -610 0 1 {name=l58 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 300 -550 0 1 {name=l59 sig_type=std_logic lab=rf2}
C {devices/lab_pin.sym} 280 -580 0 0 {name=l60 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 300 -500 0 0 {name=RF2b W=1.41 L=12.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 -530 0 1 {name=l61 sig_type=std_logic lab=rf2}
C {devices/lab_pin.sym} 300 -470 0 1 {name=l62 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 280 -500 0 0 {name=l63 sig_type=std_logic lab=vss}
T {6.2 k} 420 -506 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 -100 0 0 {name=M1 L=0.3 W=60 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 -130 0 1 {name=l13 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} -220 -100 0 0 {name=l14 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} -180 -70 0 1 {name=l15 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} -180 -100 0 1 {name=l16 sig_type=std_logic lab=vss}
T {gm 5 mS at 330 uA, offset 1.3 mV sigma} -80 -106 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -100 0 0 {name=M2 L=0.3 W=60 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -130 0 1 {name=l17 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 280 -100 0 0 {name=l18 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 320 -70 0 1 {name=l19 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 320 -100 0 1 {name=l20 sig_type=std_logic lab=vss}
T {matches M1} 420 -106 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 100 0 0 {name=M0 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 70 0 1 {name=l21 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} -220 100 0 0 {name=l22 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} -180 130 0 1 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -180 100 0 1 {name=l24 sig_type=std_logic lab=vss}
T {20 uA diode, ib at 0.75 V} -80 94 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 100 0 0 {name=M3 L=0.5 W=140 nf=35 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 70 0 1 {name=l25 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 280 100 0 0 {name=l26 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 320 130 0 1 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 100 0 1 {name=l28 sig_type=std_logic lab=vss}
T {35 x M0: 0.66 mA tail} 420 94 0 0 0.2 0.2 {}
C {devices/capa.sym} 750 -100 0 0 {name=C1 m=1 value=5f lvs_ignore=open}
C {devices/lab_pin.sym} 750 -130 0 1 {name=l29 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 750 -70 0 1 {name=l30 sig_type=std_logic lab=vss}
T {wire estimate} 840 -106 0 0 0.2 0.2 {}
C {devices/capa.sym} 750 100 0 0 {name=C2 m=1 value=3f lvs_ignore=open}
C {devices/lab_pin.sym} 750 70 0 1 {name=l31 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 750 130 0 1 {name=l32 sig_type=std_logic lab=vss}
T {wire estimate} 840 94 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -400 -500 0 0 {name=CF1 W=5.4 L=5.4 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} -400 -530 0 1 {name=l33 lab=inp}
C {devices/lab_pin.sym} -400 -470 0 1 {name=l34 lab=outp}
T {62 fF across Rf: the 4 ns pulse needs a few hundred MHz, not 1 GHz} -560 -580 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 -500 0 0 {name=CF2 W=5.4 L=5.4 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 100 -530 0 1 {name=l35 lab=inn}
C {devices/lab_pin.sym} 100 -470 0 1 {name=l36 lab=outn}
T {as CF1} 140 -506 0 0 0.2 0.2 {}
