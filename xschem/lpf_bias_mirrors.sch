v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {OTA bias mirrors} 0 -640 0 0 0.4 0.4 {}
T {Every device repeats the reference mirror unit or its cascode, so each output is 2 * I_ref} 0 -600 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 -520 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -480 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -400 -440 0 0 {name=p3 lab=vbp}
C {devices/iopin.sym} -400 -400 0 0 {name=p4 lab=vbpc}
C {devices/iopin.sym} -400 -360 0 0 {name=p5 lab=ib1}
C {devices/iopin.sym} -400 -320 0 0 {name=p6 lab=ib2}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -400 0 0 {name=MO1A L=8 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -430 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l2 lab=vbp}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l3 lab=cascode1}
C {devices/lab_pin.sym} 20 -400 0 1 {name=l4 lab=vdd}
T {reference mirror unit, one of two for ib1} 80 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -400 0 0 {name=MO1B L=8 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -430 0 1 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 280 -400 0 0 {name=l6 lab=vbp}
C {devices/lab_pin.sym} 320 -370 0 1 {name=l7 lab=cascode1}
C {devices/lab_pin.sym} 320 -400 0 1 {name=l8 lab=vdd}
T {two of two for ib1} 380 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -240 0 0 {name=MOC1A L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l9 lab=cascode1}
C {devices/lab_pin.sym} -20 -240 0 0 {name=l10 lab=vbpc}
C {devices/lab_pin.sym} 20 -210 0 1 {name=l11 lab=ib1}
C {devices/lab_pin.sym} 20 -240 0 1 {name=l12 lab=vdd}
T {reference cascode unit: keeps ib1 flat up to 1.1 V at ss_cold} 80 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -240 0 0 {name=MOC1B L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -270 0 1 {name=l13 lab=cascode1}
C {devices/lab_pin.sym} 280 -240 0 0 {name=l14 lab=vbpc}
C {devices/lab_pin.sym} 320 -210 0 1 {name=l15 lab=ib1}
C {devices/lab_pin.sym} 320 -240 0 1 {name=l16 lab=vdd}
T {cascode unit, two of two} 380 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -400 0 0 {name=MO2A L=8 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 -430 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 780 -400 0 0 {name=l18 lab=vbp}
C {devices/lab_pin.sym} 820 -370 0 1 {name=l19 lab=cascode2}
C {devices/lab_pin.sym} 820 -400 0 1 {name=l20 lab=vdd}
T {reference mirror unit, one of two for ib2} 880 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 -400 0 0 {name=MO2B L=8 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1120 -430 0 1 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 1080 -400 0 0 {name=l22 lab=vbp}
C {devices/lab_pin.sym} 1120 -370 0 1 {name=l23 lab=cascode2}
C {devices/lab_pin.sym} 1120 -400 0 1 {name=l24 lab=vdd}
T {two of two for ib2} 1180 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -240 0 0 {name=MOC2A L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 -270 0 1 {name=l25 lab=cascode2}
C {devices/lab_pin.sym} 780 -240 0 0 {name=l26 lab=vbpc}
C {devices/lab_pin.sym} 820 -210 0 1 {name=l27 lab=ib2}
C {devices/lab_pin.sym} 820 -240 0 1 {name=l28 lab=vdd}
T {reference cascode unit for ib2} 880 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 -240 0 0 {name=MOC2B L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1120 -270 0 1 {name=l29 lab=cascode2}
C {devices/lab_pin.sym} 1080 -240 0 0 {name=l30 lab=vbpc}
C {devices/lab_pin.sym} 1120 -210 0 1 {name=l31 lab=ib2}
C {devices/lab_pin.sym} 1120 -240 0 1 {name=l32 lab=vdd}
T {cascode unit, two of two} 1180 -250 0 0 0.2 0.2 {}
