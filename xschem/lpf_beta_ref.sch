v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Beta multiplier reference} 0 -640 0 0 0.4 0.4 {}
T {M1 and M2A to M2D are the same unit (K = 4) and must be drawn as one common-centroid array} 0 -600 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 -520 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -480 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -400 -440 0 0 {name=p3 lab=rs}
C {devices/iopin.sym} -400 -400 0 0 {name=p4 lab=vbn}
C {devices/iopin.sym} -400 -360 0 0 {name=p5 lab=vbp}
C {devices/iopin.sym} -400 -320 0 0 {name=p6 lab=vbpc}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -400 0 0 {name=MP1 L=8 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -430 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l2 lab=vbp}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l3 lab=cascode1}
C {devices/lab_pin.sym} 20 -400 0 1 {name=l4 lab=vdd}
T {mirror unit: W/L = 2 keeps Vsg near 0.8 V at ss_cold. Four 4 um fingers at L = 8 for the 2% I_ref sigma budget, because the pfet_01v8_lvt threshold spread is twice the nfet's and at K = 4 a mirror ratio error moves I_ref one for one} 80 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -240 0 0 {name=MPC1 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l5 lab=cascode1}
C {devices/lab_pin.sym} -20 -240 0 0 {name=l6 lab=vbpc}
C {devices/lab_pin.sym} 20 -210 0 1 {name=l7 lab=vbn}
C {devices/lab_pin.sym} 20 -240 0 1 {name=l8 lab=vdd}
T {cascode unit: W/L = 4 for a small Vdsat} 80 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -40 0 0 {name=M1 L=8 W=2.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l9 lab=mid1}
C {devices/lab_pin.sym} -20 -40 0 0 {name=l10 lab=vbn}
C {devices/lab_pin.sym} 20 -10 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 20 -40 0 1 {name=l12 lab=vss}
T {reference unit U: W/L = 0.35 with K = 4 sets gm1 near 1/R at 2.5 uA, and 2.8 by 8 um holds I_ref sigma near 2%. The OTA pair is another device at its own density, so Gm/gm1 is a sized ratio} 80 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -400 0 0 {name=MP2 L=8 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -430 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 580 -400 0 0 {name=l14 lab=vbp}
C {devices/lab_pin.sym} 620 -370 0 1 {name=l15 lab=cascode2}
C {devices/lab_pin.sym} 620 -400 0 1 {name=l16 lab=vdd}
T {mirror unit, diode side} 680 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -240 0 0 {name=MPC2 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -270 0 1 {name=l17 lab=cascode2}
C {devices/lab_pin.sym} 580 -240 0 0 {name=l18 lab=vbpc}
C {devices/lab_pin.sym} 620 -210 0 1 {name=l19 lab=vbp}
C {devices/lab_pin.sym} 620 -240 0 1 {name=l20 lab=vdd}
T {cascode unit; the diode is taken at its drain (low-voltage cascode)} 680 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -40 0 0 {name=M2A L=8 W=2.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -70 0 1 {name=l21 lab=mid2a}
C {devices/lab_pin.sym} 580 -40 0 0 {name=l22 lab=vbn}
C {devices/lab_pin.sym} 620 -10 0 1 {name=l23 lab=rs}
C {devices/lab_pin.sym} 620 -40 0 1 {name=l24 lab=vss}
T {unit U, one of four for K = 4} 680 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 120 0 0 {name=M2B L=8 W=2.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 90 0 1 {name=l25 lab=mid2b}
C {devices/lab_pin.sym} 580 120 0 0 {name=l26 lab=vbn}
C {devices/lab_pin.sym} 620 150 0 1 {name=l27 lab=rs}
C {devices/lab_pin.sym} 620 120 0 1 {name=l28 lab=vss}
T {unit U, two of four} 680 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 280 0 0 {name=M2C L=8 W=2.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 250 0 1 {name=l29 lab=mid2c}
C {devices/lab_pin.sym} 580 280 0 0 {name=l30 lab=vbn}
C {devices/lab_pin.sym} 620 310 0 1 {name=l31 lab=rs}
C {devices/lab_pin.sym} 620 280 0 1 {name=l32 lab=vss}
T {unit U, three of four} 680 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 440 0 0 {name=M2D L=8 W=2.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 410 0 1 {name=l33 lab=mid2d}
C {devices/lab_pin.sym} 580 440 0 0 {name=l34 lab=vbn}
C {devices/lab_pin.sym} 620 470 0 1 {name=l35 lab=rs}
C {devices/lab_pin.sym} 620 440 0 1 {name=l36 lab=vss}
T {unit U, four of four} 680 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -400 0 0 {name=MPB L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 -430 0 1 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 1180 -400 0 0 {name=l38 lab=vbpc}
C {devices/lab_pin.sym} 1220 -370 0 1 {name=l39 lab=vbpc}
C {devices/lab_pin.sym} 1220 -400 0 1 {name=l40 lab=vdd}
T {cascode bias diode: W/L = 0.5, a quarter of the mirror unit, leaves 0.18 V on the mirror at ss_cold and 0.4 V at ff_hot} 1280 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 -40 0 0 {name=MNB L=8 W=2.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 -70 0 1 {name=l41 lab=midb}
C {devices/lab_pin.sym} 1180 -40 0 0 {name=l42 lab=vbn}
C {devices/lab_pin.sym} 1220 -10 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 1220 -40 0 1 {name=l44 lab=vss}
T {unit U mirrored from M1: I_ref into the bias diode} 1280 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -40 0 0 {name=M1T L=4 W=11.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -70 0 1 {name=l1001 lab=vbn}
C {devices/lab_pin.sym} 280 -40 0 0 {name=l1002 lab=vbn}
C {devices/lab_pin.sym} 320 -10 0 1 {name=l1003 lab=mid1}
C {devices/lab_pin.sym} 320 -40 0 1 {name=l1004 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 -40 0 0 {name=M2AT L=4 W=11.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 -70 0 1 {name=l1005 lab=vbp}
C {devices/lab_pin.sym} 880 -40 0 0 {name=l1006 lab=vbn}
C {devices/lab_pin.sym} 920 -10 0 1 {name=l1007 lab=mid2a}
C {devices/lab_pin.sym} 920 -40 0 1 {name=l1008 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 120 0 0 {name=M2BT L=4 W=11.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 90 0 1 {name=l1009 lab=vbp}
C {devices/lab_pin.sym} 880 120 0 0 {name=l1010 lab=vbn}
C {devices/lab_pin.sym} 920 150 0 1 {name=l1011 lab=mid2b}
C {devices/lab_pin.sym} 920 120 0 1 {name=l1012 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 280 0 0 {name=M2CT L=4 W=11.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 250 0 1 {name=l1013 lab=vbp}
C {devices/lab_pin.sym} 880 280 0 0 {name=l1014 lab=vbn}
C {devices/lab_pin.sym} 920 310 0 1 {name=l1015 lab=mid2c}
C {devices/lab_pin.sym} 920 280 0 1 {name=l1016 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 440 0 0 {name=M2DT L=4 W=11.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 410 0 1 {name=l1017 lab=vbp}
C {devices/lab_pin.sym} 880 440 0 0 {name=l1018 lab=vbn}
C {devices/lab_pin.sym} 920 470 0 1 {name=l1019 lab=mid2d}
C {devices/lab_pin.sym} 920 440 0 1 {name=l1020 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 -40 0 0 {name=MNBT L=4 W=11.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 -70 0 1 {name=l1021 lab=vbpc}
C {devices/lab_pin.sym} 1480 -40 0 0 {name=l1022 lab=vbn}
C {devices/lab_pin.sym} 1520 -10 0 1 {name=l1023 lab=midb}
C {devices/lab_pin.sym} 1520 -40 0 1 {name=l1024 lab=vss}

T {self-cascode top of M1, eight times wider per length: holds M1's drain near a fixed voltage, so I_ref moves 0.3% over 1.62 to 1.98 V against the 0.5% supply budget} 380 -20 0 0 0.2 0.2 {}
T {self-cascode top of M2A, as M1T, so every unit of K = 4 sits at M1's drain voltage} 980 -20 0 0 0.2 0.2 {}
T {self-cascode top of M2B, as M2AT} 980 140 0 0 0.2 0.2 {}
T {self-cascode top of M2C, as M2AT} 980 300 0 0 0.2 0.2 {}
T {self-cascode top of M2D, as M2AT} 980 460 0 0 0.2 0.2 {}
T {self-cascode top of MNB, as M1T, so the cascode bias current copies I_ref at any vbpc} 1580 -20 0 0 0.2 0.2 {}
