v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lpf_ota symmetric OTA} -400 -720 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 -500 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -400 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -400 -300 0 0 {name=p3 lab=ib}
C {devices/iopin.sym} -400 -200 0 0 {name=p4 lab=inp}
C {devices/iopin.sym} -400 -100 0 0 {name=p5 lab=inn}
C {devices/iopin.sym} -400 0 0 0 {name=p6 lab=out}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -500 0 0 {name=MPB L=4 W=0.75 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -530 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 20 -470 0 1 {name=l2 lab=vbpc}
C {devices/lab_pin.sym} -20 -500 0 1 {name=l3 lab=vbpc}
C {devices/lab_pin.sym} 20 -500 0 1 {name=l4 lab=vdd}
T {cascode bias diode, fed by MC and MCT. Strong inversion, so the mirrors get 0.39 to 0.53 V of Vsd over the corners, clear of their knee where the mirror gain moves 0.07%/mV with Vsd, and W = 0.75 leaves the output cascodes saturated at 1.62 V} 40 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -500 0 0 {name=MP1 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -530 0 1 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 320 -470 0 1 {name=l6 lab=dp}
C {devices/lab_pin.sym} 280 -500 0 1 {name=l7 lab=dp}
C {devices/lab_pin.sym} 320 -500 0 1 {name=l8 lab=vdd}
T {mirror unit, 2.2 uA. L = 1 keeps the diode node pole near 100 MHz, W = 2 keeps Vsg under 1.1 V at ss_cold. The six units set 2.4% of the untrimmed cutoff sigma, and any larger unit costs the 50 MHz excess-phase budget} 340 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -500 0 0 {name=MP3A L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -530 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 620 -470 0 1 {name=l10 lab=bp}
C {devices/lab_pin.sym} 580 -500 0 1 {name=l11 lab=dp}
C {devices/lab_pin.sym} 620 -500 0 1 {name=l12 lab=vdd}
T {B = 2, first unit} 640 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -500 0 0 {name=MP3B L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 -530 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 920 -470 0 1 {name=l14 lab=bp}
C {devices/lab_pin.sym} 880 -500 0 1 {name=l15 lab=dp}
C {devices/lab_pin.sym} 920 -500 0 1 {name=l16 lab=vdd}
T {B = 2, second unit} 940 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -500 0 0 {name=MP4A L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 -530 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 1220 -470 0 1 {name=l18 lab=bn}
C {devices/lab_pin.sym} 1180 -500 0 1 {name=l19 lab=dn}
C {devices/lab_pin.sym} 1220 -500 0 1 {name=l20 lab=vdd}
T {B = 2, first unit} 1240 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -500 0 0 {name=MP4B L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 -530 0 1 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 1520 -470 0 1 {name=l22 lab=bn}
C {devices/lab_pin.sym} 1480 -500 0 1 {name=l23 lab=dn}
C {devices/lab_pin.sym} 1520 -500 0 1 {name=l24 lab=vdd}
T {B = 2, second unit} 1540 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 -500 0 0 {name=MP2 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 -530 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 1820 -470 0 1 {name=l26 lab=dn}
C {devices/lab_pin.sym} 1780 -500 0 1 {name=l27 lab=dn}
C {devices/lab_pin.sym} 1820 -500 0 1 {name=l28 lab=vdd}
T {mirror unit, same as MP1} 1840 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -250 0 0 {name=MP3C L=0.5 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -280 0 1 {name=l29 lab=bp}
C {devices/lab_pin.sym} 620 -220 0 1 {name=l30 lab=out}
C {devices/lab_pin.sym} 580 -250 0 1 {name=l31 lab=vbpc}
C {devices/lab_pin.sym} 620 -250 0 1 {name=l32 lab=vdd}
T {output cascode, one per mirror unit. Short and wide for a low Vdsat: W = 8 keeps 0.26 V of saturation margin with out at 0.9 V at ss_cold, 1.62 V} 640 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -250 0 0 {name=MP3D L=0.5 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 -280 0 1 {name=l33 lab=bp}
C {devices/lab_pin.sym} 920 -220 0 1 {name=l34 lab=out}
C {devices/lab_pin.sym} 880 -250 0 1 {name=l35 lab=vbpc}
C {devices/lab_pin.sym} 920 -250 0 1 {name=l36 lab=vdd}
T {output cascode, same as MP3C} 940 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -250 0 0 {name=MP4C L=0.5 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 -280 0 1 {name=l37 lab=bn}
C {devices/lab_pin.sym} 1220 -220 0 1 {name=l38 lab=ym}
C {devices/lab_pin.sym} 1180 -250 0 1 {name=l39 lab=vbpc}
C {devices/lab_pin.sym} 1220 -250 0 1 {name=l40 lab=vdd}
T {cascode matching MP3C, so both halves of B see the same Vsd} 1240 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -250 0 0 {name=MP4D L=0.5 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 -280 0 1 {name=l41 lab=bn}
C {devices/lab_pin.sym} 1520 -220 0 1 {name=l42 lab=ym}
C {devices/lab_pin.sym} 1480 -250 0 1 {name=l43 lab=vbpc}
C {devices/lab_pin.sym} 1520 -250 0 1 {name=l44 lab=vdd}
T {cascode, same as MP4C} 1540 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 0 0 0 {name=M1 L=2 W=0.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l45 lab=dp}
C {devices/lab_pin.sym} 320 30 0 1 {name=l46 lab=tail}
C {devices/lab_pin.sym} 280 0 0 1 {name=l47 lab=inp}
C {devices/lab_pin.sym} 320 0 0 1 {name=l48 lab=tail}
T {sets gm/Id near 7.9 at tt and 27 C and 12.3 at ff_hot and -40 C, where the input bound is 130 mV. Body on the common source, in its own p-well} 340 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 0 0 0 {name=M2 L=2 W=0.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l49 lab=dn}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l50 lab=tail}
C {devices/lab_pin.sym} 1780 0 0 1 {name=l51 lab=inn}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l52 lab=tail}
T {one reference unit, same as M1} 1840 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 250 0 0 {name=MB L=2 W=80 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 220 0 1 {name=l53 lab=ibl}
C {devices/lab_pin.sym} 20 280 0 1 {name=l54 lab=vss}
C {devices/lab_pin.sym} -20 250 0 1 {name=l55 lab=ibl}
C {devices/lab_pin.sym} 20 250 0 1 {name=l56 lab=vss}
T {ib diode, lower half, 4.4 uA. W/L = 40 keeps it in weak inversion, L = 2 halves the tail mirror's share of the cutoff sigma (0.64% to 0.35%)} 40 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 250 0 0 {name=MT L=2 W=80 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 220 0 1 {name=l57 lab=tail}
C {devices/lab_pin.sym} 320 280 0 1 {name=l58 lab=vss}
C {devices/lab_pin.sym} 280 250 0 1 {name=l59 lab=ibl}
C {devices/lab_pin.sym} 320 250 0 1 {name=l60 lab=vss}
T {tail, 1:1 with MB. Weak inversion and no cascode, so it needs only a few UT: at ss_cold and a 0.78 V input it keeps 48 mV, 7 mV above Vdsat, because the pair needs 0.73 V of Vgs there} 340 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 250 0 0 {name=MC L=1 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 220 0 1 {name=l61 lab=cmid}
C {devices/lab_pin.sym} 620 280 0 1 {name=l62 lab=vss}
C {devices/lab_pin.sym} 580 250 0 1 {name=l63 lab=ibl}
C {devices/lab_pin.sym} 620 250 0 1 {name=l64 lab=vss}
T {cascode bias sink, lower half, 1.3 uA at tt. MCT holds its drain 12 to 20 mV above Vdsat, so vbpc no longer sets its current: it moves 1.1% over 1.62 to 1.98 V in place of 5.3%} 640 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 250 0 0 {name=MN1 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 220 0 1 {name=l65 lab=yl}
C {devices/lab_pin.sym} 1220 280 0 1 {name=l66 lab=vss}
C {devices/lab_pin.sym} 1180 250 0 1 {name=l67 lab=ym}
C {devices/lab_pin.sym} 1220 250 0 1 {name=l68 lab=vss}
T {output mirror diode, 4.4 uA, gate on ym above MN1C. The cascodes carry the gain, so L = 2 only balances the lag at ym (0.4 degrees at 1 MHz) against its 0.6% share of the cutoff sigma} 1240 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 250 0 0 {name=MN2 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 220 0 1 {name=l69 lab=ol}
C {devices/lab_pin.sym} 920 280 0 1 {name=l70 lab=vss}
C {devices/lab_pin.sym} 880 250 0 1 {name=l71 lab=ym}
C {devices/lab_pin.sym} 920 250 0 1 {name=l72 lab=vss}
T {output sink, 1:1 with MN1, with the same Vds as MN1 under MN2C} 940 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 500 0 0 {name=MBC L=2 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 470 0 1 {name=l73 lab=ib}
C {devices/lab_pin.sym} 20 530 0 1 {name=l74 lab=ibl}
C {devices/lab_pin.sym} -20 500 0 1 {name=l75 lab=ib}
C {devices/lab_pin.sym} 20 500 0 1 {name=l76 lab=ibl}
T {ib diode, upper half, in its own p-well with the body on ibl. It lifts ib to 0.79 to 1.12 V over the corners, which biases MN1C and MN2C without a branch of their own and stays below 1.15 V at ss_cold, where the bias core's output is within 0.6% of its low-voltage value} 40 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 500 0 0 {name=MCT L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 470 0 1 {name=l77 lab=vbpc}
C {devices/lab_pin.sym} 620 530 0 1 {name=l78 lab=cmid}
C {devices/lab_pin.sym} 580 500 0 1 {name=l79 lab=ibl}
C {devices/lab_pin.sym} 620 500 0 1 {name=l80 lab=vss}
T {self-cascode over MC, gate on ibl. Low-Vt and wide, so MC stays just saturated while MCT takes the supply swing of vbpc} 640 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 500 0 0 {name=MN1C L=1 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 470 0 1 {name=l81 lab=ym}
C {devices/lab_pin.sym} 1220 530 0 1 {name=l82 lab=yl}
C {devices/lab_pin.sym} 1180 500 0 1 {name=l83 lab=ib}
C {devices/lab_pin.sym} 1220 500 0 1 {name=l84 lab=vss}
T {low-voltage cascode of the mirror diode, gate on ib. MN1 and MN2 see the same Vds, so the mirror ratio holds over supply and common mode} 1240 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 500 0 0 {name=MN2C L=1 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 470 0 1 {name=l85 lab=out}
C {devices/lab_pin.sym} 920 530 0 1 {name=l86 lab=ol}
C {devices/lab_pin.sym} 880 500 0 1 {name=l87 lab=ib}
C {devices/lab_pin.sym} 920 500 0 1 {name=l88 lab=vss}
T {output cascode, same as MN1C. It lifts the DC gain from 44 dB to 56 dB} 940 530 0 0 0.2 0.2 {}