v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias start-up} 0 -560 0 0 0.4 0.4 {}
T {Weak pull-up of the sense node: four long PMOS in series keep it near 0.2 uA once the reference runs} 0 -520 0 0 0.2 0.2 {}
C {devices/iopin.sym} -300 -440 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -300 -400 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -300 -360 0 0 {name=p3 lab=vbn}
C {devices/iopin.sym} -300 -320 0 0 {name=p4 lab=vbp}
C {sky130_fd_pr/pfet_01v8.sym} 100 -400 0 0 {name=MU1 L=15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -430 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 80 -400 0 0 {name=l2 lab=vss}
C {devices/lab_pin.sym} 120 -370 0 1 {name=l3 lab=pull1}
C {devices/lab_pin.sym} 120 -400 0 1 {name=l4 lab=vdd}
T {L=15: one quarter of the pull-up, W=0.42 L=20 breaks the ss model bin} 180 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -260 0 0 {name=MU2 L=15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -290 0 1 {name=l5 lab=pull1}
C {devices/lab_pin.sym} 80 -260 0 0 {name=l6 lab=vss}
C {devices/lab_pin.sym} 120 -230 0 1 {name=l7 lab=pull2}
C {devices/lab_pin.sym} 120 -260 0 1 {name=l8 lab=vdd}
T {same as MU1} 180 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -120 0 0 {name=MU3 L=15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -150 0 1 {name=l9 lab=pull2}
C {devices/lab_pin.sym} 80 -120 0 0 {name=l10 lab=vss}
C {devices/lab_pin.sym} 120 -90 0 1 {name=l11 lab=pull3}
C {devices/lab_pin.sym} 120 -120 0 1 {name=l12 lab=vdd}
T {same as MU1} 180 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 20 0 0 {name=MU4 L=15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -10 0 1 {name=l13 lab=pull3}
C {devices/lab_pin.sym} 80 20 0 0 {name=l14 lab=vss}
C {devices/lab_pin.sym} 120 50 0 1 {name=l15 lab=sense}
C {devices/lab_pin.sym} 120 20 0 1 {name=l16 lab=vdd}
T {same as MU1} 180 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 200 0 0 {name=MSN L=2 W=0.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 170 0 1 {name=l17 lab=sense}
C {devices/lab_pin.sym} 80 200 0 0 {name=l18 lab=vbn}
C {devices/lab_pin.sym} 120 230 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 120 200 0 1 {name=l20 lab=vss}
T {sense sink on vbn: W = 0.7, L = 2 sinks the pull-up's 0.10 to 0.27 uA in triode once the reference runs, which holds the sense node below vbn and the injector off. It takes no current of its own from the reference} 180 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 200 0 0 {name=MSI L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 170 0 1 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 480 200 0 0 {name=l22 lab=sense}
C {devices/lab_pin.sym} 520 230 0 1 {name=l23 lab=vbn}
C {devices/lab_pin.sym} 520 200 0 1 {name=l24 lab=vss}
T {injector: small and regular Vt, off once the sense node falls below vbn} 580 190 0 0 0.2 0.2 {}
T {vbp is part of the block interface and is not used by this start-up} -300 -270 0 0 0.2 0.2 {}
