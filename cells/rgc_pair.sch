v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -760 -640 0 0 {name=p1 lab=in}
C {devices/opin.sym} -760 -610 0 0 {name=p2 lab=out_main}
C {devices/opin.sym} -760 -580 0 0 {name=p3 lab=out_dummy}
C {devices/ipin.sym} -760 -550 0 0 {name=p4 lab=ib}
C {devices/iopin.sym} -760 -520 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -760 -490 0 0 {name=p6 lab=well}
C {devices/iopin.sym} -760 -460 0 0 {name=p7 lab=vss}
C {devices/iopin.sym} -760 -430 0 0 {name=p8 lab=vss_pd}
T {main RGC} -460 -720 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} -400 -640 0 0 {name=RB_main_a W=0.69 L=5.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -400 -670 0 1 {name=l80 lab=vdd}
C {devices/lab_pin.sym} -400 -610 0 1 {name=l81 lab=rb_main}
C {devices/lab_pin.sym} -420 -640 0 0 {name=l82 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -400 -560 0 0 {name=RB_main_b W=0.69 L=5.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -400 -590 0 1 {name=l83 lab=rb_main}
C {devices/lab_pin.sym} -400 -530 0 1 {name=l84 lab=boost_main}
C {devices/lab_pin.sym} -420 -560 0 0 {name=l85 lab=vss}
T {RB 6.2 k in two series halves for the common centroid: 51 uA, booster gain 3.8} -290 -580 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 180 -640 0 0 {name=RD_main_a W=2.85 L=38.22 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 180 -670 0 1 {name=l86 lab=vdd}
C {devices/lab_pin.sym} 180 -610 0 1 {name=l87 lab=out_main}
C {devices/lab_pin.sym} 160 -640 0 0 {name=l88 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 240 -640 0 0 {name=RD_main_b W=2.85 L=38.22 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 240 -670 0 1 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 240 -610 0 1 {name=l90 lab=out_main}
C {devices/lab_pin.sym} 220 -640 0 0 {name=l91 lab=vss}
T {RD 2.2 k as two parallel 2.85 um units, 220 um2 so the two RD match to 0.3%} 290 -580 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} -400 -400 0 0 {name=RG_main W=2.85 L=0.51 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -400 -430 0 1 {name=l7 lab=boost_main}
C {devices/lab_pin.sym} -400 -370 0 1 {name=l8 lab=gate_main}
C {devices/lab_pin.sym} -420 -400 0 0 {name=l9 lab=vss}
T {RG 0.2 k: loop-gain probe point, pole with M1 gate above 30 GHz, L 0.51 the shortest that draws clean} -290 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 160 -300 0 0 {name=M1_main L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 180 -330 0 1 {name=l10 lab=out_main}
C {devices/lab_pin.sym} 140 -300 0 0 {name=l11 lab=gate_main}
C {devices/lab_pin.sym} 180 -270 0 1 {name=l12 lab=in}
C {devices/lab_pin.sym} 180 -300 0 1 {name=l13 lab=vss_pd}
T {W 8 L 0.15: gm 2.6 mS at 267 uA} 270 -320 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -420 -180 0 0 {name=MB_main L=0.5 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -400 -210 0 1 {name=l14 lab=boost_main}
C {devices/lab_pin.sym} -440 -180 0 0 {name=l15 lab=in}
C {devices/lab_pin.sym} -400 -150 0 1 {name=l16 lab=vss_pd}
C {devices/lab_pin.sym} -400 -180 0 1 {name=l17 lab=vss_pd}
T {W 8 L 0.5: gm 0.6 mS, short L keeps the load on the input small} -310 -200 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 160 -60 0 0 {name=MS_main L=3 W=39 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 -90 0 1 {name=l18 lab=in}
C {devices/lab_pin.sym} 140 -60 0 0 {name=l19 lab=ib}
C {devices/lab_pin.sym} 180 -30 0 1 {name=l20 lab=vss_pd}
C {devices/lab_pin.sym} 180 -60 0 1 {name=l21 lab=vss_pd}
T {W 39 L 3: 117 um2 at 0.4 V overdrive for matching} 270 -80 0 0 0.25 0.25 {}
C {devices/capa.sym} -540 -460 0 0 {name=C_boost_main m=1 value=3f lvs_ignore=open}
C {devices/lab_pin.sym} -540 -490 0 1 {name=l22 lab=boost_main}
C {devices/lab_pin.sym} -540 -430 0 1 {name=l23 lab=vss_pd}
T {wire estimate} -670 -465 0 0 0.2 0.2 {}
C {devices/capa.sym} -540 -300 0 0 {name=C_gate_main m=1 value=1f lvs_ignore=open}
C {devices/lab_pin.sym} -540 -330 0 1 {name=l24 lab=gate_main}
C {devices/lab_pin.sym} -540 -270 0 1 {name=l25 lab=vss_pd}
T {wire estimate} -670 -305 0 0 0.2 0.2 {}
C {devices/capa.sym} 20 -140 0 0 {name=C_in m=1 value=4f lvs_ignore=open}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l26 lab=in}
C {devices/lab_pin.sym} 20 -110 0 1 {name=l27 lab=vss_pd}
T {wire estimate} -110 -145 0 0 0.2 0.2 {}
T {dummy RGC} 840 -720 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 900 -640 0 0 {name=RB_dummy_a W=0.69 L=5.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 -670 0 1 {name=l92 lab=vdd}
C {devices/lab_pin.sym} 900 -610 0 1 {name=l93 lab=rb_dummy}
C {devices/lab_pin.sym} 880 -640 0 0 {name=l94 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 900 -560 0 0 {name=RB_dummy_b W=0.69 L=5.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 -590 0 1 {name=l95 lab=rb_dummy}
C {devices/lab_pin.sym} 900 -530 0 1 {name=l96 lab=boost_dummy}
C {devices/lab_pin.sym} 880 -560 0 0 {name=l97 lab=vss}
T {RB 6.2 k in two series halves for the common centroid: 51 uA, booster gain 3.8} 1010 -580 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 1480 -640 0 0 {name=RD_dummy_a W=2.85 L=38.22 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1480 -670 0 1 {name=l98 lab=vdd}
C {devices/lab_pin.sym} 1480 -610 0 1 {name=l99 lab=out_dummy}
C {devices/lab_pin.sym} 1460 -640 0 0 {name=l100 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1540 -640 0 0 {name=RD_dummy_b W=2.85 L=38.22 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1540 -670 0 1 {name=l101 lab=vdd}
C {devices/lab_pin.sym} 1540 -610 0 1 {name=l102 lab=out_dummy}
C {devices/lab_pin.sym} 1520 -640 0 0 {name=l103 lab=vss}
T {RD 2.2 k as two parallel 2.85 um units, 220 um2 so the two RD match to 0.3%} 1590 -580 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 900 -400 0 0 {name=RG_dummy W=2.85 L=0.51 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 -430 0 1 {name=l34 lab=boost_dummy}
C {devices/lab_pin.sym} 900 -370 0 1 {name=l35 lab=gate_dummy}
C {devices/lab_pin.sym} 880 -400 0 0 {name=l36 lab=vss}
T {RG 0.2 k: loop-gain probe point, pole with M1 gate above 30 GHz, L 0.51 the shortest that draws clean} 1010 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1460 -300 0 0 {name=M1_dummy L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1480 -330 0 1 {name=l37 lab=out_dummy}
C {devices/lab_pin.sym} 1440 -300 0 0 {name=l38 lab=gate_dummy}
C {devices/lab_pin.sym} 1480 -270 0 1 {name=l39 lab=in_dummy}
C {devices/lab_pin.sym} 1480 -300 0 1 {name=l40 lab=vss_pd}
T {W 8 L 0.15: gm 2.6 mS at 267 uA} 1570 -320 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 880 -180 0 0 {name=MB_dummy L=0.5 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 900 -210 0 1 {name=l41 lab=boost_dummy}
C {devices/lab_pin.sym} 860 -180 0 0 {name=l42 lab=in_dummy}
C {devices/lab_pin.sym} 900 -150 0 1 {name=l43 lab=vss_pd}
C {devices/lab_pin.sym} 900 -180 0 1 {name=l44 lab=vss_pd}
T {W 8 L 0.5: gm 0.6 mS, short L keeps the load on the input small} 990 -200 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 -60 0 0 {name=MS_dummy L=3 W=39 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 -90 0 1 {name=l45 lab=in_dummy}
C {devices/lab_pin.sym} 1440 -60 0 0 {name=l46 lab=ib}
C {devices/lab_pin.sym} 1480 -30 0 1 {name=l47 lab=vss_pd}
C {devices/lab_pin.sym} 1480 -60 0 1 {name=l48 lab=vss_pd}
T {W 39 L 3: 117 um2 at 0.4 V overdrive for matching} 1570 -80 0 0 0.25 0.25 {}
C {devices/capa.sym} 760 -460 0 0 {name=C_boost_dummy m=1 value=3f lvs_ignore=open}
C {devices/lab_pin.sym} 760 -490 0 1 {name=l49 lab=boost_dummy}
C {devices/lab_pin.sym} 760 -430 0 1 {name=l50 lab=vss_pd}
T {wire estimate} 630 -465 0 0 0.2 0.2 {}
C {devices/capa.sym} 760 -300 0 0 {name=C_gate_dummy m=1 value=1f lvs_ignore=open}
C {devices/lab_pin.sym} 760 -330 0 1 {name=l51 lab=gate_dummy}
C {devices/lab_pin.sym} 760 -270 0 1 {name=l52 lab=vss_pd}
T {wire estimate} 630 -305 0 0 0.2 0.2 {}
C {devices/capa.sym} 1320 -140 0 0 {name=C_in_dummy m=1 value=4f lvs_ignore=open}
C {devices/lab_pin.sym} 1320 -170 0 1 {name=l53 lab=in_dummy}
C {devices/lab_pin.sym} 1320 -110 0 1 {name=l54 lab=vss_pd}
T {wire estimate} 1190 -145 0 0 0.2 0.2 {}
T {dummy input load} 1340 40 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1460 120 0 0 {name=CPD W=15.62 L=15.62 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1460 90 0 1 {name=l55 lab=in_dummy}
C {devices/lab_pin.sym} 1460 150 0 1 {name=l56 lab=pd_dummy}
T {MIM 15.62 x 15.62: 500 fF like the photodiode} 1570 100 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 1460 280 0 0 {name=RPD1 W=5.73 L=0.51 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1460 250 0 1 {name=l57 lab=pd_dummy}
C {devices/lab_pin.sym} 1460 310 0 1 {name=l58 lab=vss_pd}
C {devices/lab_pin.sym} 1440 280 0 0 {name=l59 lab=vss_pd}
T {RPD1 and RPD2 in parallel, 101 Ohm each: photodiode series resistance} 1570 260 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 1460 420 0 0 {name=RPD2 W=5.73 L=0.51 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1460 390 0 1 {name=l66 lab=pd_dummy}
C {devices/lab_pin.sym} 1460 450 0 1 {name=l67 lab=vss_pd}
C {devices/lab_pin.sym} 1440 420 0 0 {name=l68 lab=vss_pd}
T {pad and ESD of in_dummy} 1940 40 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 1980 140 0 0 {name=MESD_N_dummy L=0.5 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2000 110 0 1 {name=l69 lab=in_dummy}
C {devices/lab_pin.sym} 1960 140 0 0 {name=l70 lab=vss}
C {devices/lab_pin.sym} 2000 170 0 1 {name=l75 lab=vss}
C {devices/lab_pin.sym} 2000 140 0 1 {name=l76 lab=vss}
T {grounded-gate clamp to vss} 2090 120 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1980 300 0 0 {name=MESD_P_dummy L=0.5 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2000 270 0 1 {name=l71 lab=vdd}
C {devices/lab_pin.sym} 1960 300 0 0 {name=l72 lab=vdd}
C {devices/lab_pin.sym} 2000 330 0 1 {name=l77 lab=in_dummy}
C {devices/lab_pin.sym} 2000 300 0 1 {name=l78 lab=vdd}
T {gate-tied clamp to vdd} 2090 280 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 460 0 0 {name=CPAD_dummy W=4.5 L=4.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 430 0 1 {name=l73 lab=in_dummy}
C {devices/lab_pin.sym} 2000 490 0 1 {name=l74 lab=vss_pd}
T {MIM 4.5 x 4.5: 43 fF, like the pad plate of in over its shield} 2090 440 0 0 0.25 0.25 {}
C {devices/capa.sym} 1340 200 0 0 {name=C_pd_dummy m=1 value=2f lvs_ignore=open}
C {devices/lab_pin.sym} 1340 170 0 1 {name=l60 lab=pd_dummy}
C {devices/lab_pin.sym} 1340 230 0 1 {name=l61 lab=vss_pd}
T {wire estimate} 1210 195 0 0 0.2 0.2 {}
T {pad and ESD of in} -460 40 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} -420 140 0 0 {name=MESD_N_main L=0.5 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -400 110 0 1 {name=l104 lab=in}
C {devices/lab_pin.sym} -440 140 0 0 {name=l105 lab=vss}
C {devices/lab_pin.sym} -400 170 0 1 {name=l106 lab=vss}
C {devices/lab_pin.sym} -400 140 0 1 {name=l107 lab=vss}
T {grounded-gate clamp to vss} -310 120 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} -420 300 0 0 {name=MESD_P_main L=0.5 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -400 270 0 1 {name=l108 lab=vdd}
C {devices/lab_pin.sym} -440 300 0 0 {name=l109 lab=vdd}
C {devices/lab_pin.sym} -400 330 0 1 {name=l110 lab=in}
C {devices/lab_pin.sym} -400 300 0 1 {name=l111 lab=vdd}
T {gate-tied clamp to vdd} -310 280 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -400 460 0 0 {name=CPAD_main W=4.5 L=4.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} -400 430 0 1 {name=l112 lab=in}
C {devices/lab_pin.sym} -400 490 0 1 {name=l113 lab=vss_pd}
T {MIM 4.5 x 4.5: 43 fF, the pad plate of in over its vss_pd shield} -310 440 0 0 0.25 0.25 {}
T {bias mirror} 340 60 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 140 0 0 {name=MREF L=3 W=3.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 110 0 1 {name=l62 lab=ib}
C {devices/lab_pin.sym} 400 140 0 0 {name=l63 lab=ib}
C {devices/lab_pin.sym} 440 170 0 1 {name=l64 lab=vss_pd}
C {devices/lab_pin.sym} 440 140 0 1 {name=l65 lab=vss_pd}
T {W 3.15 L 3: 20 uA in, 267 uA in each sink} 530 120 0 0 0.25 0.25 {}
T {deep n-well} 340 300 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 420 380 0 0 {name=RW W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 350 0 1 {name=l114 lab=vdd}
C {devices/lab_pin.sym} 420 410 0 1 {name=l115 lab=well}
C {devices/lab_pin.sym} 400 380 0 0 {name=l116 lab=vss}
T {W 0.35 L 20: about 20 k, puts the well junction's corner near 20 MHz, far below the supplies' 1.5 GHz ringing} 510 360 0 0 0.25 0.25 {}
T {junction of the input devices' p-well (1437.5 um2, 157.5 um around) on vss_pd to the deep n-well on well: 382 fF at tt by the kit's pw2dn model at 1.8 V reverse} 510 430 0 0 0.25 0.25 {}
T {Magic extracts 182 fF of it, and the channel's netlist adds the rest beside the cell} 510 460 0 0 0.25 0.25 {}
