v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -280 0 0 {name=p2 lab=vss}
T {damping of the supply against the package's 1 nH and 10 pF, Q of 100 without it} -40 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 0 -160 0 0 {name=RD W=4 L=0.8 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -190 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 0 -130 0 1 {name=l2 lab=plate}
T {W 4 L 0.8: 10 Ohm, the resonance's sqrt(L/C)} 90 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -20 40 0 0 {name=MC L=4 W=5 nf=1 mult=64 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -40 40 0 0 {name=l3 lab=plate}
C {devices/lab_pin.sym} 0 10 0 1 {name=l4 lab=vss}
C {devices/lab_pin.sym} 0 70 0 1 {name=l5 lab=vss}
C {devices/lab_pin.sym} 0 40 0 1 {name=l6 lab=vss}
T {64 x W 5 L 4: 10 pF of gate oxide in inversion, as large as the package's own} 90 -10 0 0 0.2 0.2 {}
