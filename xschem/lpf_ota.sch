v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lpf_ota symmetric OTA} -400 -720 0 0 0.4 0.4 {}
T {Written by xschem/lpf_ota.py from its size and reason tables.} -400 -680 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 -520 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -440 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -400 -360 0 0 {name=p3 lab=ib}
C {devices/iopin.sym} -400 -280 0 0 {name=p4 lab=inp}
C {devices/iopin.sym} -400 -200 0 0 {name=p5 lab=inn}
C {devices/iopin.sym} -400 -120 0 0 {name=p6 lab=out}
C {devices/iopin.sym} -400 -40 0 0 {name=p7 lab=trim0}
C {devices/iopin.sym} -400 40 0 0 {name=p8 lab=trim1}
C {devices/iopin.sym} -400 120 0 0 {name=p9 lab=trim2}
C {devices/iopin.sym} -400 200 0 0 {name=p10 lab=trim3}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -500 0 0 {name=MP1 L=2 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -530 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 20 -470 0 1 {name=l2 lab=ap}
C {devices/lab_pin.sym} -20 -500 0 0 {name=l3 lab=dp}
C {devices/lab_pin.sym} 20 -500 0 1 {name=l4 lab=vdd}
T {mirror diode unit under MP1C, carrying I0 = ib/2. L = 2 keeps Vsg 0.19 V above Vdsat at ff and 125 C, which leaves room for the diode cascode, and W = 3 keeps Vdsat low enough for the output stack with out at 1.02 V at ss and 125 C. The six units set most of the offset sigma} 40 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -500 0 0 {name=MP3A L=2 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -530 0 1 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 320 -470 0 1 {name=l6 lab=bp}
C {devices/lab_pin.sym} 280 -500 0 0 {name=l7 lab=dp}
C {devices/lab_pin.sym} 320 -500 0 1 {name=l8 lab=vdd}
T {B = 2, first unit} 340 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -500 0 0 {name=MP3B L=2 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -530 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 620 -470 0 1 {name=l10 lab=bp}
C {devices/lab_pin.sym} 580 -500 0 0 {name=l11 lab=dp}
C {devices/lab_pin.sym} 620 -500 0 1 {name=l12 lab=vdd}
T {B = 2, second unit} 640 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -500 0 0 {name=MP4A L=2 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 -530 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 920 -470 0 1 {name=l14 lab=bn}
C {devices/lab_pin.sym} 880 -500 0 0 {name=l15 lab=dn}
C {devices/lab_pin.sym} 920 -500 0 1 {name=l16 lab=vdd}
T {B = 2, first unit} 940 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -500 0 0 {name=MP4B L=2 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 -530 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 1220 -470 0 1 {name=l18 lab=bn}
C {devices/lab_pin.sym} 1180 -500 0 0 {name=l19 lab=dn}
C {devices/lab_pin.sym} 1220 -500 0 1 {name=l20 lab=vdd}
T {B = 2, second unit} 1240 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -500 0 0 {name=MP2 L=2 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 -530 0 1 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 1520 -470 0 1 {name=l22 lab=an}
C {devices/lab_pin.sym} 1480 -500 0 0 {name=l23 lab=dn}
C {devices/lab_pin.sym} 1520 -500 0 1 {name=l24 lab=vdd}
T {mirror diode unit, same as MP1} 1540 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -250 0 0 {name=MP1C L=1.25 W=50 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -280 0 1 {name=l25 lab=ap}
C {devices/lab_pin.sym} 20 -220 0 1 {name=l26 lab=dp}
C {devices/lab_pin.sym} -20 -250 0 0 {name=l27 lab=vbpc}
C {devices/lab_pin.sym} 20 -250 0 1 {name=l28 lab=vdd}
T {low-voltage cascode of the diode unit, gate on vbpc, the unit's gate at its drain. The same device at the same current as each output cascode, so MP1 and MP3A see the same Vsd and B holds within 0.6% over the crossings. L = 1.25 holds the ratio within 0.15% over the supply range} 40 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -250 0 0 {name=MP3C L=1.25 W=50 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -280 0 1 {name=l29 lab=bp}
C {devices/lab_pin.sym} 320 -220 0 1 {name=l30 lab=out}
C {devices/lab_pin.sym} 280 -250 0 0 {name=l31 lab=vbpc}
C {devices/lab_pin.sym} 320 -250 0 1 {name=l32 lab=vdd}
T {output cascode, same as MP1C} 340 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -250 0 0 {name=MP3D L=1.25 W=50 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -280 0 1 {name=l33 lab=bp}
C {devices/lab_pin.sym} 620 -220 0 1 {name=l34 lab=out}
C {devices/lab_pin.sym} 580 -250 0 0 {name=l35 lab=vbpc}
C {devices/lab_pin.sym} 620 -250 0 1 {name=l36 lab=vdd}
T {output cascode, same as MP1C} 640 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -250 0 0 {name=MP4C L=1.25 W=50 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 -280 0 1 {name=l37 lab=bn}
C {devices/lab_pin.sym} 920 -220 0 1 {name=l38 lab=ym}
C {devices/lab_pin.sym} 880 -250 0 0 {name=l39 lab=vbpc}
C {devices/lab_pin.sym} 920 -250 0 1 {name=l40 lab=vdd}
T {cascode, same as MP1C} 940 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -250 0 0 {name=MP4D L=1.25 W=50 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 -280 0 1 {name=l41 lab=bn}
C {devices/lab_pin.sym} 1220 -220 0 1 {name=l42 lab=ym}
C {devices/lab_pin.sym} 1180 -250 0 0 {name=l43 lab=vbpc}
C {devices/lab_pin.sym} 1220 -250 0 1 {name=l44 lab=vdd}
T {cascode, same as MP1C} 1240 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -250 0 0 {name=MP2C L=1.25 W=50 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 -280 0 1 {name=l45 lab=an}
C {devices/lab_pin.sym} 1520 -220 0 1 {name=l46 lab=dn}
C {devices/lab_pin.sym} 1480 -250 0 0 {name=l47 lab=vbpc}
C {devices/lab_pin.sym} 1520 -250 0 1 {name=l48 lab=vdd}
T {diode cascode, same as MP1C} 1540 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 -500 0 0 {name=MPB L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 -530 0 1 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 1820 -470 0 1 {name=l50 lab=vbpc}
C {devices/lab_pin.sym} 1780 -500 0 0 {name=l51 lab=vbpc}
C {devices/lab_pin.sym} 1820 -500 0 1 {name=l52 lab=vdd}
T {cascode bias diode fed by MC, a narrow unit at about 2.4 times the units' current density. The cascode sources then sit one Vsg of MPB, less the cascode's own Vsg, below vdd, which holds the units 40 to 111 mV above Vdsat and the cascodes 43 mV or more over the crossings} 1840 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1 L=4 W=7.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l53 lab=dp}
C {devices/lab_pin.sym} 20 30 0 1 {name=l54 lab=s1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l55 lab=inp}
C {devices/lab_pin.sym} 20 0 0 1 {name=l56 lab=tap}
T {input pair, W/L = 1.9 in moderate inversion (gm/Id 15.6 at tt, 21 at ff and -40 C). Vgs stays near 0.6 V at ss and 125 C, so the tails keep 0.2 V at a 0.78 V input. L = 4 holds the pair's share of the offset sigma to about 2.6 mV. Both bodies on tap, in one p-well} 40 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 0 0 0 {name=M2 L=4 W=7.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l57 lab=dn}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l58 lab=s2}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l59 lab=inn}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l60 lab=tap}
T {input pair, same as M1} 1540 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 250 0 0 {name=MT1 L=2 W=40 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 220 0 1 {name=l61 lab=s1}
C {devices/lab_pin.sym} 20 280 0 1 {name=l62 lab=vss}
C {devices/lab_pin.sym} -20 250 0 0 {name=l63 lab=ibl}
C {devices/lab_pin.sym} 20 250 0 1 {name=l64 lab=vss}
T {split tail, half of MB, so it carries I0 = ib/2. Weak inversion, with its Vds 116 mV or more above 4 UT at every crossing} 40 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 250 0 0 {name=MT2 L=2 W=40 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 220 0 1 {name=l65 lab=s2}
C {devices/lab_pin.sym} 1520 280 0 1 {name=l66 lab=vss}
C {devices/lab_pin.sym} 1480 250 0 0 {name=l67 lab=ibl}
C {devices/lab_pin.sym} 1520 250 0 1 {name=l68 lab=vss}
T {split tail, same as MT1} 1540 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 600 0 0 {name=RFP1 W=1.41 L=5.1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 570 0 1 {name=l69 lab=s1}
C {devices/lab_pin.sym} 0 630 0 1 {name=l70 lab=pf1}
C {devices/lab_pin.sym} -20 600 0 0 {name=l71 lab=vss}
T {degeneration, s1 to tap: a copy of the trim ladder (ten fixed strips, then segments of 1, 2, 4 and 8) in strips of twice the width, so it is half the reference resistor at every code and corner. With the bodies on tap, x = (gm + gmb) Rs stays near 1 and Gm = B gm/(1 + x) stays a multiple of 1/R, which an untrimmed Rs would not (the OTA note)} 30 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 120 600 0 0 {name=RFP2 W=1.41 L=5.1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 120 570 0 1 {name=l72 lab=pf1}
C {devices/lab_pin.sym} 120 630 0 1 {name=l73 lab=pf2}
C {devices/lab_pin.sym} 100 600 0 0 {name=l74 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 240 600 0 0 {name=RFP3 W=1.41 L=5.1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 240 570 0 1 {name=l75 lab=pf2}
C {devices/lab_pin.sym} 240 630 0 1 {name=l76 lab=pf3}
C {devices/lab_pin.sym} 220 600 0 0 {name=l77 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 360 600 0 0 {name=RFP4 W=1.41 L=5.1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 360 570 0 1 {name=l78 lab=pf3}
C {devices/lab_pin.sym} 360 630 0 1 {name=l79 lab=pf4}
C {devices/lab_pin.sym} 340 600 0 0 {name=l80 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 480 600 0 0 {name=RFP5 W=1.41 L=5.1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 480 570 0 1 {name=l81 lab=pf4}
C {devices/lab_pin.sym} 480 630 0 1 {name=l82 lab=pf5}
C {devices/lab_pin.sym} 460 600 0 0 {name=l83 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600 600 0 0 {name=RFP6 W=1.41 L=5.1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 570 0 1 {name=l84 lab=pf5}
C {devices/lab_pin.sym} 600 630 0 1 {name=l85 lab=pf6}
C {devices/lab_pin.sym} 580 600 0 0 {name=l86 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 720 600 0 0 {name=RFP7 W=1.41 L=5.1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 570 0 1 {name=l87 lab=pf6}
C {devices/lab_pin.sym} 720 630 0 1 {name=l88 lab=pf7}
C {devices/lab_pin.sym} 700 600 0 0 {name=l89 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 840 600 0 0 {name=RFP8 W=1.41 L=5.1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 840 570 0 1 {name=l90 lab=pf7}
C {devices/lab_pin.sym} 840 630 0 1 {name=l91 lab=pf8}
C {devices/lab_pin.sym} 820 600 0 0 {name=l92 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 960 600 0 0 {name=RFP9 W=1.41 L=5.1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 960 570 0 1 {name=l93 lab=pf8}
C {devices/lab_pin.sym} 960 630 0 1 {name=l94 lab=pf9}
C {devices/lab_pin.sym} 940 600 0 0 {name=l95 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1080 600 0 0 {name=RFP10 W=1.41 L=5.1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1080 570 0 1 {name=l96 lab=pf9}
C {devices/lab_pin.sym} 1080 630 0 1 {name=l97 lab=pt0}
C {devices/lab_pin.sym} 1060 600 0 0 {name=l98 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1200 850 0 0 {name=RBP0 W=1.41 L=5.1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 820 0 1 {name=l99 lab=pt0}
C {devices/lab_pin.sym} 1200 880 0 1 {name=l100 lab=pt1}
C {devices/lab_pin.sym} 1180 850 0 0 {name=l101 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 1100 0 0 {name=MSP0 L=0.15 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l102 lab=pt0}
C {devices/lab_pin.sym} 20 1130 0 1 {name=l103 lab=pt1}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l104 lab=trim0}
C {devices/lab_pin.sym} 20 1100 0 1 {name=l105 lab=vss}
T {bypass switches of bits 0 to 3 on the s1 half, gates on the trim bits. About 65 Ohm at tt, 5% of a strip} 40 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1320 850 0 0 {name=RBP1A W=1.41 L=5.1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1320 820 0 1 {name=l106 lab=pt1}
C {devices/lab_pin.sym} 1320 880 0 1 {name=l107 lab=pb1_1}
C {devices/lab_pin.sym} 1300 850 0 0 {name=l108 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1440 850 0 0 {name=RBP1B W=1.41 L=5.1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1440 820 0 1 {name=l109 lab=pb1_1}
C {devices/lab_pin.sym} 1440 880 0 1 {name=l110 lab=pt2}
C {devices/lab_pin.sym} 1420 850 0 0 {name=l111 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 1100 0 0 {name=MSP1 L=0.15 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1070 0 1 {name=l112 lab=pt1}
C {devices/lab_pin.sym} 420 1130 0 1 {name=l113 lab=pt2}
C {devices/lab_pin.sym} 380 1100 0 0 {name=l114 lab=trim1}
C {devices/lab_pin.sym} 420 1100 0 1 {name=l115 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1560 850 0 0 {name=RBP2A W=1.41 L=5.1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1560 820 0 1 {name=l116 lab=pt2}
C {devices/lab_pin.sym} 1560 880 0 1 {name=l117 lab=pb2_1}
C {devices/lab_pin.sym} 1540 850 0 0 {name=l118 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1680 850 0 0 {name=RBP2B W=1.41 L=5.1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1680 820 0 1 {name=l119 lab=pb2_1}
C {devices/lab_pin.sym} 1680 880 0 1 {name=l120 lab=pb2_2}
C {devices/lab_pin.sym} 1660 850 0 0 {name=l121 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1800 850 0 0 {name=RBP2C W=1.41 L=5.1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 820 0 1 {name=l122 lab=pb2_2}
C {devices/lab_pin.sym} 1800 880 0 1 {name=l123 lab=pb2_3}
C {devices/lab_pin.sym} 1780 850 0 0 {name=l124 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1920 850 0 0 {name=RBP2D W=1.41 L=5.1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1920 820 0 1 {name=l125 lab=pb2_3}
C {devices/lab_pin.sym} 1920 880 0 1 {name=l126 lab=pt3}
C {devices/lab_pin.sym} 1900 850 0 0 {name=l127 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 1100 0 0 {name=MSP2 L=0.15 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1070 0 1 {name=l128 lab=pt2}
C {devices/lab_pin.sym} 820 1130 0 1 {name=l129 lab=pt3}
C {devices/lab_pin.sym} 780 1100 0 0 {name=l130 lab=trim2}
C {devices/lab_pin.sym} 820 1100 0 1 {name=l131 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2040 850 0 0 {name=RBP3A W=1.41 L=5.1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2040 820 0 1 {name=l132 lab=pt3}
C {devices/lab_pin.sym} 2040 880 0 1 {name=l133 lab=pb3_1}
C {devices/lab_pin.sym} 2020 850 0 0 {name=l134 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2160 850 0 0 {name=RBP3B W=1.41 L=5.1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2160 820 0 1 {name=l135 lab=pb3_1}
C {devices/lab_pin.sym} 2160 880 0 1 {name=l136 lab=pb3_2}
C {devices/lab_pin.sym} 2140 850 0 0 {name=l137 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2280 850 0 0 {name=RBP3C W=1.41 L=5.1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2280 820 0 1 {name=l138 lab=pb3_2}
C {devices/lab_pin.sym} 2280 880 0 1 {name=l139 lab=pb3_3}
C {devices/lab_pin.sym} 2260 850 0 0 {name=l140 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2400 850 0 0 {name=RBP3D W=1.41 L=5.1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2400 820 0 1 {name=l141 lab=pb3_3}
C {devices/lab_pin.sym} 2400 880 0 1 {name=l142 lab=pb3_4}
C {devices/lab_pin.sym} 2380 850 0 0 {name=l143 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2520 850 0 0 {name=RBP3E W=1.41 L=5.1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2520 820 0 1 {name=l144 lab=pb3_4}
C {devices/lab_pin.sym} 2520 880 0 1 {name=l145 lab=pb3_5}
C {devices/lab_pin.sym} 2500 850 0 0 {name=l146 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2640 850 0 0 {name=RBP3F W=1.41 L=5.1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2640 820 0 1 {name=l147 lab=pb3_5}
C {devices/lab_pin.sym} 2640 880 0 1 {name=l148 lab=pb3_6}
C {devices/lab_pin.sym} 2620 850 0 0 {name=l149 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2760 850 0 0 {name=RBP3G W=1.41 L=5.1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2760 820 0 1 {name=l150 lab=pb3_6}
C {devices/lab_pin.sym} 2760 880 0 1 {name=l151 lab=pb3_7}
C {devices/lab_pin.sym} 2740 850 0 0 {name=l152 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2880 850 0 0 {name=RBP3H W=1.41 L=5.1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2880 820 0 1 {name=l153 lab=pb3_7}
C {devices/lab_pin.sym} 2880 880 0 1 {name=l154 lab=tap}
C {devices/lab_pin.sym} 2860 850 0 0 {name=l155 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1100 0 0 {name=MSP3 L=0.15 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1070 0 1 {name=l156 lab=pt3}
C {devices/lab_pin.sym} 1220 1130 0 1 {name=l157 lab=tap}
C {devices/lab_pin.sym} 1180 1100 0 0 {name=l158 lab=trim3}
C {devices/lab_pin.sym} 1220 1100 0 1 {name=l159 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2400 600 0 0 {name=RFN1 W=1.41 L=5.1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2400 570 0 1 {name=l160 lab=s2}
C {devices/lab_pin.sym} 2400 630 0 1 {name=l161 lab=nf1}
C {devices/lab_pin.sym} 2380 600 0 0 {name=l162 lab=vss}
T {degeneration, s2 to tap, same as the s1 half} 2430 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2520 600 0 0 {name=RFN2 W=1.41 L=5.1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2520 570 0 1 {name=l163 lab=nf1}
C {devices/lab_pin.sym} 2520 630 0 1 {name=l164 lab=nf2}
C {devices/lab_pin.sym} 2500 600 0 0 {name=l165 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2640 600 0 0 {name=RFN3 W=1.41 L=5.1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2640 570 0 1 {name=l166 lab=nf2}
C {devices/lab_pin.sym} 2640 630 0 1 {name=l167 lab=nf3}
C {devices/lab_pin.sym} 2620 600 0 0 {name=l168 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2760 600 0 0 {name=RFN4 W=1.41 L=5.1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2760 570 0 1 {name=l169 lab=nf3}
C {devices/lab_pin.sym} 2760 630 0 1 {name=l170 lab=nf4}
C {devices/lab_pin.sym} 2740 600 0 0 {name=l171 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2880 600 0 0 {name=RFN5 W=1.41 L=5.1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2880 570 0 1 {name=l172 lab=nf4}
C {devices/lab_pin.sym} 2880 630 0 1 {name=l173 lab=nf5}
C {devices/lab_pin.sym} 2860 600 0 0 {name=l174 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3000 600 0 0 {name=RFN6 W=1.41 L=5.1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3000 570 0 1 {name=l175 lab=nf5}
C {devices/lab_pin.sym} 3000 630 0 1 {name=l176 lab=nf6}
C {devices/lab_pin.sym} 2980 600 0 0 {name=l177 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3120 600 0 0 {name=RFN7 W=1.41 L=5.1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3120 570 0 1 {name=l178 lab=nf6}
C {devices/lab_pin.sym} 3120 630 0 1 {name=l179 lab=nf7}
C {devices/lab_pin.sym} 3100 600 0 0 {name=l180 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3240 600 0 0 {name=RFN8 W=1.41 L=5.1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3240 570 0 1 {name=l181 lab=nf7}
C {devices/lab_pin.sym} 3240 630 0 1 {name=l182 lab=nf8}
C {devices/lab_pin.sym} 3220 600 0 0 {name=l183 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3360 600 0 0 {name=RFN9 W=1.41 L=5.1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3360 570 0 1 {name=l184 lab=nf8}
C {devices/lab_pin.sym} 3360 630 0 1 {name=l185 lab=nf9}
C {devices/lab_pin.sym} 3340 600 0 0 {name=l186 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3480 600 0 0 {name=RFN10 W=1.41 L=5.1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3480 570 0 1 {name=l187 lab=nf9}
C {devices/lab_pin.sym} 3480 630 0 1 {name=l188 lab=nt0}
C {devices/lab_pin.sym} 3460 600 0 0 {name=l189 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3600 850 0 0 {name=RBN0 W=1.41 L=5.1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3600 820 0 1 {name=l190 lab=nt0}
C {devices/lab_pin.sym} 3600 880 0 1 {name=l191 lab=nt1}
C {devices/lab_pin.sym} 3580 850 0 0 {name=l192 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1100 0 0 {name=MSN0 L=0.15 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 1070 0 1 {name=l193 lab=nt0}
C {devices/lab_pin.sym} 2420 1130 0 1 {name=l194 lab=nt1}
C {devices/lab_pin.sym} 2380 1100 0 0 {name=l195 lab=trim0}
C {devices/lab_pin.sym} 2420 1100 0 1 {name=l196 lab=vss}
T {bypass switches of bits 0 to 3 on the s2 half, same as MSP0 to MSP3} 2440 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3720 850 0 0 {name=RBN1A W=1.41 L=5.1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3720 820 0 1 {name=l197 lab=nt1}
C {devices/lab_pin.sym} 3720 880 0 1 {name=l198 lab=nb1_1}
C {devices/lab_pin.sym} 3700 850 0 0 {name=l199 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3840 850 0 0 {name=RBN1B W=1.41 L=5.1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3840 820 0 1 {name=l200 lab=nb1_1}
C {devices/lab_pin.sym} 3840 880 0 1 {name=l201 lab=nt2}
C {devices/lab_pin.sym} 3820 850 0 0 {name=l202 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2800 1100 0 0 {name=MSN1 L=0.15 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 1070 0 1 {name=l203 lab=nt1}
C {devices/lab_pin.sym} 2820 1130 0 1 {name=l204 lab=nt2}
C {devices/lab_pin.sym} 2780 1100 0 0 {name=l205 lab=trim1}
C {devices/lab_pin.sym} 2820 1100 0 1 {name=l206 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3960 850 0 0 {name=RBN2A W=1.41 L=5.1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3960 820 0 1 {name=l207 lab=nt2}
C {devices/lab_pin.sym} 3960 880 0 1 {name=l208 lab=nb2_1}
C {devices/lab_pin.sym} 3940 850 0 0 {name=l209 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 4080 850 0 0 {name=RBN2B W=1.41 L=5.1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4080 820 0 1 {name=l210 lab=nb2_1}
C {devices/lab_pin.sym} 4080 880 0 1 {name=l211 lab=nb2_2}
C {devices/lab_pin.sym} 4060 850 0 0 {name=l212 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 4200 850 0 0 {name=RBN2C W=1.41 L=5.1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4200 820 0 1 {name=l213 lab=nb2_2}
C {devices/lab_pin.sym} 4200 880 0 1 {name=l214 lab=nb2_3}
C {devices/lab_pin.sym} 4180 850 0 0 {name=l215 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 4320 850 0 0 {name=RBN2D W=1.41 L=5.1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4320 820 0 1 {name=l216 lab=nb2_3}
C {devices/lab_pin.sym} 4320 880 0 1 {name=l217 lab=nt3}
C {devices/lab_pin.sym} 4300 850 0 0 {name=l218 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3200 1100 0 0 {name=MSN2 L=0.15 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 1070 0 1 {name=l219 lab=nt2}
C {devices/lab_pin.sym} 3220 1130 0 1 {name=l220 lab=nt3}
C {devices/lab_pin.sym} 3180 1100 0 0 {name=l221 lab=trim2}
C {devices/lab_pin.sym} 3220 1100 0 1 {name=l222 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 4440 850 0 0 {name=RBN3A W=1.41 L=5.1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4440 820 0 1 {name=l223 lab=nt3}
C {devices/lab_pin.sym} 4440 880 0 1 {name=l224 lab=nb3_1}
C {devices/lab_pin.sym} 4420 850 0 0 {name=l225 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 4560 850 0 0 {name=RBN3B W=1.41 L=5.1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4560 820 0 1 {name=l226 lab=nb3_1}
C {devices/lab_pin.sym} 4560 880 0 1 {name=l227 lab=nb3_2}
C {devices/lab_pin.sym} 4540 850 0 0 {name=l228 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 4680 850 0 0 {name=RBN3C W=1.41 L=5.1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4680 820 0 1 {name=l229 lab=nb3_2}
C {devices/lab_pin.sym} 4680 880 0 1 {name=l230 lab=nb3_3}
C {devices/lab_pin.sym} 4660 850 0 0 {name=l231 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 4800 850 0 0 {name=RBN3D W=1.41 L=5.1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4800 820 0 1 {name=l232 lab=nb3_3}
C {devices/lab_pin.sym} 4800 880 0 1 {name=l233 lab=nb3_4}
C {devices/lab_pin.sym} 4780 850 0 0 {name=l234 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 4920 850 0 0 {name=RBN3E W=1.41 L=5.1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4920 820 0 1 {name=l235 lab=nb3_4}
C {devices/lab_pin.sym} 4920 880 0 1 {name=l236 lab=nb3_5}
C {devices/lab_pin.sym} 4900 850 0 0 {name=l237 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 5040 850 0 0 {name=RBN3F W=1.41 L=5.1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 5040 820 0 1 {name=l238 lab=nb3_5}
C {devices/lab_pin.sym} 5040 880 0 1 {name=l239 lab=nb3_6}
C {devices/lab_pin.sym} 5020 850 0 0 {name=l240 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 5160 850 0 0 {name=RBN3G W=1.41 L=5.1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 5160 820 0 1 {name=l241 lab=nb3_6}
C {devices/lab_pin.sym} 5160 880 0 1 {name=l242 lab=nb3_7}
C {devices/lab_pin.sym} 5140 850 0 0 {name=l243 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 5280 850 0 0 {name=RBN3H W=1.41 L=5.1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 5280 820 0 1 {name=l244 lab=nb3_7}
C {devices/lab_pin.sym} 5280 880 0 1 {name=l245 lab=tap}
C {devices/lab_pin.sym} 5260 850 0 0 {name=l246 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3600 1100 0 0 {name=MSN3 L=0.15 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 1070 0 1 {name=l247 lab=nt3}
C {devices/lab_pin.sym} 3620 1130 0 1 {name=l248 lab=tap}
C {devices/lab_pin.sym} 3580 1100 0 0 {name=l249 lab=trim3}
C {devices/lab_pin.sym} 3620 1100 0 1 {name=l250 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1400 0 0 {name=MBC L=2 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1370 0 1 {name=l251 lab=ib}
C {devices/lab_pin.sym} 20 1430 0 1 {name=l252 lab=ibl}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l253 lab=ib}
C {devices/lab_pin.sym} 20 1400 0 1 {name=l254 lab=ibl}
T {ib diode, upper half, in its own p-well with the body on ibl. It lifts ib to 0.79 to 1.12 V, which biases MN1C and MN2C without a branch of their own} 40 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1650 0 0 {name=MB L=2 W=80 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1620 0 1 {name=l255 lab=ibl}
C {devices/lab_pin.sym} 20 1680 0 1 {name=l256 lab=vss}
C {devices/lab_pin.sym} -20 1650 0 0 {name=l257 lab=ibl}
C {devices/lab_pin.sym} 20 1650 0 1 {name=l258 lab=vss}
T {ib diode, lower half. W/L = 40 keeps it in weak inversion, and MT1 and MT2 are each half of it} 40 1680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1650 0 0 {name=MC L=2 W=13.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1620 0 1 {name=l259 lab=vbpc}
C {devices/lab_pin.sym} 320 1680 0 1 {name=l260 lab=vss}
C {devices/lab_pin.sym} 280 1650 0 0 {name=l261 lab=ibl}
C {devices/lab_pin.sym} 320 1650 0 1 {name=l262 lab=vss}
T {cascode bias sink, a sixth of ib. With the width of MPB it sets the units' Vsd} 340 1680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1650 0 0 {name=MN1 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1620 0 1 {name=l263 lab=yl}
C {devices/lab_pin.sym} 920 1680 0 1 {name=l264 lab=vss}
C {devices/lab_pin.sym} 880 1650 0 0 {name=l265 lab=ym}
C {devices/lab_pin.sym} 920 1650 0 1 {name=l266 lab=vss}
T {output mirror diode, B I0, gate on ym above MN1C. W = 4 and L = 4 cut its flicker noise and offset, which at 2 by 2 set nearly half of the output noise} 940 1680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1650 0 0 {name=MN2 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1620 0 1 {name=l267 lab=ol}
C {devices/lab_pin.sym} 1220 1680 0 1 {name=l268 lab=vss}
C {devices/lab_pin.sym} 1180 1650 0 0 {name=l269 lab=ym}
C {devices/lab_pin.sym} 1220 1650 0 1 {name=l270 lab=vss}
T {output sink, 1:1 with MN1, with the same Vds as MN1 under MN2C} 1240 1680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 1400 0 0 {name=MN1C L=1 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 1370 0 1 {name=l271 lab=ym}
C {devices/lab_pin.sym} 920 1430 0 1 {name=l272 lab=yl}
C {devices/lab_pin.sym} 880 1400 0 0 {name=l273 lab=ib}
C {devices/lab_pin.sym} 920 1400 0 1 {name=l274 lab=vss}
T {low-voltage cascode of the output mirror diode, gate on ib. W = 16 lifts yl, so MN1 keeps 95 mV above Vdsat at ff and 125 C} 940 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 1400 0 0 {name=MN2C L=1 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 1370 0 1 {name=l275 lab=out}
C {devices/lab_pin.sym} 1220 1430 0 1 {name=l276 lab=ol}
C {devices/lab_pin.sym} 1180 1400 0 0 {name=l277 lab=ib}
C {devices/lab_pin.sym} 1220 1400 0 1 {name=l278 lab=vss}
T {output cascode, same as MN1C} 1240 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 1400 0 0 {name=MCD1 L=10 W=13.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 1370 0 1 {name=l279 lab=vdd}
C {devices/lab_pin.sym} 1820 1430 0 1 {name=l280 lab=vdd}
C {devices/lab_pin.sym} 1780 1400 0 0 {name=l281 lab=s1}
C {devices/lab_pin.sym} 1820 1400 0 1 {name=l282 lab=vdd}
T {lead for the mirror poles: gate capacitance from s1 to vdd beside half of Rs adds a zero that cancels most of the 2.5 degrees that the mirrors lag at 1 MHz. A MOS capacitor, not MIM, because the lag goes as gate capacitance over gm and so does this lead once the trim has set Rs, which leaves a lead of 0.64 to a lag of 0.58 degrees over the crossings} 1840 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 1400 0 0 {name=MCD2 L=10 W=13.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2120 1370 0 1 {name=l283 lab=vdd}
C {devices/lab_pin.sym} 2120 1430 0 1 {name=l284 lab=vdd}
C {devices/lab_pin.sym} 2080 1400 0 0 {name=l285 lab=s2}
C {devices/lab_pin.sym} 2120 1400 0 1 {name=l286 lab=vdd}
T {lead capacitor on s2, same as MCD1} 2140 1430 0 0 0.2 0.2 {}
T {Estimated loads until the OTA is drawn: 10f of wire on each inner net, 2f on each strap between abutting strips, and the p-well to deep n-well junctions under the pair (on tap) and under MBC (on ibl) as capacitors worked out from the kit's pw2dn diode at the planned outlines. The diode itself is left out, because in the kit's combined model set its series resistance is 900e-12 Ohm over the area, a conductance that stops the operating point from converging} 0 1900 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 2000 0 0 {name=CW_DP m=1 value=10f}
C {devices/lab_pin.sym} 0 1970 0 1 {name=l287 lab=dp}
C {devices/lab_pin.sym} 0 2030 0 1 {name=l288 lab=vss}
C {devices/capa.sym} 100 2000 0 0 {name=CW_DN m=1 value=10f}
C {devices/lab_pin.sym} 100 1970 0 1 {name=l289 lab=dn}
C {devices/lab_pin.sym} 100 2030 0 1 {name=l290 lab=vss}
C {devices/capa.sym} 200 2000 0 0 {name=CW_AP m=1 value=10f}
C {devices/lab_pin.sym} 200 1970 0 1 {name=l291 lab=ap}
C {devices/lab_pin.sym} 200 2030 0 1 {name=l292 lab=vss}
C {devices/capa.sym} 300 2000 0 0 {name=CW_AN m=1 value=10f}
C {devices/lab_pin.sym} 300 1970 0 1 {name=l293 lab=an}
C {devices/lab_pin.sym} 300 2030 0 1 {name=l294 lab=vss}
C {devices/capa.sym} 400 2000 0 0 {name=CW_BP m=1 value=10f}
C {devices/lab_pin.sym} 400 1970 0 1 {name=l295 lab=bp}
C {devices/lab_pin.sym} 400 2030 0 1 {name=l296 lab=vss}
C {devices/capa.sym} 500 2000 0 0 {name=CW_BN m=1 value=10f}
C {devices/lab_pin.sym} 500 1970 0 1 {name=l297 lab=bn}
C {devices/lab_pin.sym} 500 2030 0 1 {name=l298 lab=vss}
C {devices/capa.sym} 600 2000 0 0 {name=CW_YM m=1 value=10f}
C {devices/lab_pin.sym} 600 1970 0 1 {name=l299 lab=ym}
C {devices/lab_pin.sym} 600 2030 0 1 {name=l300 lab=vss}
C {devices/capa.sym} 700 2000 0 0 {name=CW_YL m=1 value=10f}
C {devices/lab_pin.sym} 700 1970 0 1 {name=l301 lab=yl}
C {devices/lab_pin.sym} 700 2030 0 1 {name=l302 lab=vss}
C {devices/capa.sym} 800 2000 0 0 {name=CW_OL m=1 value=10f}
C {devices/lab_pin.sym} 800 1970 0 1 {name=l303 lab=ol}
C {devices/lab_pin.sym} 800 2030 0 1 {name=l304 lab=vss}
C {devices/capa.sym} 900 2000 0 0 {name=CW_VBPC m=1 value=10f}
C {devices/lab_pin.sym} 900 1970 0 1 {name=l305 lab=vbpc}
C {devices/lab_pin.sym} 900 2030 0 1 {name=l306 lab=vss}
C {devices/capa.sym} 1000 2000 0 0 {name=CW_IBL m=1 value=10f}
C {devices/lab_pin.sym} 1000 1970 0 1 {name=l307 lab=ibl}
C {devices/lab_pin.sym} 1000 2030 0 1 {name=l308 lab=vss}
C {devices/capa.sym} 1100 2000 0 0 {name=CW_S1 m=1 value=10f}
C {devices/lab_pin.sym} 1100 1970 0 1 {name=l309 lab=s1}
C {devices/lab_pin.sym} 1100 2030 0 1 {name=l310 lab=vss}
C {devices/capa.sym} 1200 2000 0 0 {name=CW_S2 m=1 value=10f}
C {devices/lab_pin.sym} 1200 1970 0 1 {name=l311 lab=s2}
C {devices/lab_pin.sym} 1200 2030 0 1 {name=l312 lab=vss}
C {devices/capa.sym} 1300 2000 0 0 {name=CW_TAP m=1 value=10f}
C {devices/lab_pin.sym} 1300 1970 0 1 {name=l313 lab=tap}
C {devices/lab_pin.sym} 1300 2030 0 1 {name=l314 lab=vss}
C {devices/capa.sym} 1400 2000 0 0 {name=CW_PT0 m=1 value=10f}
C {devices/lab_pin.sym} 1400 1970 0 1 {name=l315 lab=pt0}
C {devices/lab_pin.sym} 1400 2030 0 1 {name=l316 lab=vss}
C {devices/capa.sym} 1500 2000 0 0 {name=CW_PT1 m=1 value=10f}
C {devices/lab_pin.sym} 1500 1970 0 1 {name=l317 lab=pt1}
C {devices/lab_pin.sym} 1500 2030 0 1 {name=l318 lab=vss}
C {devices/capa.sym} 1600 2000 0 0 {name=CW_PT2 m=1 value=10f}
C {devices/lab_pin.sym} 1600 1970 0 1 {name=l319 lab=pt2}
C {devices/lab_pin.sym} 1600 2030 0 1 {name=l320 lab=vss}
C {devices/capa.sym} 1700 2000 0 0 {name=CW_PT3 m=1 value=10f}
C {devices/lab_pin.sym} 1700 1970 0 1 {name=l321 lab=pt3}
C {devices/lab_pin.sym} 1700 2030 0 1 {name=l322 lab=vss}
C {devices/capa.sym} 1800 2000 0 0 {name=CW_NT0 m=1 value=10f}
C {devices/lab_pin.sym} 1800 1970 0 1 {name=l323 lab=nt0}
C {devices/lab_pin.sym} 1800 2030 0 1 {name=l324 lab=vss}
C {devices/capa.sym} 1900 2000 0 0 {name=CW_NT1 m=1 value=10f}
C {devices/lab_pin.sym} 1900 1970 0 1 {name=l325 lab=nt1}
C {devices/lab_pin.sym} 1900 2030 0 1 {name=l326 lab=vss}
C {devices/capa.sym} 2000 2000 0 0 {name=CW_NT2 m=1 value=10f}
C {devices/lab_pin.sym} 2000 1970 0 1 {name=l327 lab=nt2}
C {devices/lab_pin.sym} 2000 2030 0 1 {name=l328 lab=vss}
C {devices/capa.sym} 2100 2000 0 0 {name=CW_NT3 m=1 value=10f}
C {devices/lab_pin.sym} 2100 1970 0 1 {name=l329 lab=nt3}
C {devices/lab_pin.sym} 2100 2030 0 1 {name=l330 lab=vss}
C {devices/capa.sym} 2200 2000 0 0 {name=CPW_TAP m=1 value=82f}
C {devices/lab_pin.sym} 2200 1970 0 1 {name=l331 lab=tap}
C {devices/lab_pin.sym} 2200 2030 0 1 {name=l332 lab=vdd}
T {pair and dummies, two fingers each in ABBA, about 18 by 14 um of p-well (250 um2, 64 um of edge)} 2230 2030 0 0 0.2 0.2 {}
C {devices/capa.sym} 2300 2000 0 0 {name=CPW_IBL m=1 value=67f}
C {devices/lab_pin.sym} 2300 1970 0 1 {name=l333 lab=ibl}
C {devices/lab_pin.sym} 2300 2030 0 1 {name=l334 lab=vdd}
T {MBC in four fingers, about 14 by 14 um of p-well (196 um2, 56 um of edge)} 2330 2030 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 2250 0 0 {name=CJ_PF1 m=1 value=2f}
C {devices/lab_pin.sym} 0 2220 0 1 {name=l335 lab=pf1}
C {devices/lab_pin.sym} 0 2280 0 1 {name=l336 lab=vss}
C {devices/capa.sym} 100 2250 0 0 {name=CJ_PF2 m=1 value=2f}
C {devices/lab_pin.sym} 100 2220 0 1 {name=l337 lab=pf2}
C {devices/lab_pin.sym} 100 2280 0 1 {name=l338 lab=vss}
C {devices/capa.sym} 200 2250 0 0 {name=CJ_PF3 m=1 value=2f}
C {devices/lab_pin.sym} 200 2220 0 1 {name=l339 lab=pf3}
C {devices/lab_pin.sym} 200 2280 0 1 {name=l340 lab=vss}
C {devices/capa.sym} 300 2250 0 0 {name=CJ_PF4 m=1 value=2f}
C {devices/lab_pin.sym} 300 2220 0 1 {name=l341 lab=pf4}
C {devices/lab_pin.sym} 300 2280 0 1 {name=l342 lab=vss}
C {devices/capa.sym} 400 2250 0 0 {name=CJ_PF5 m=1 value=2f}
C {devices/lab_pin.sym} 400 2220 0 1 {name=l343 lab=pf5}
C {devices/lab_pin.sym} 400 2280 0 1 {name=l344 lab=vss}
C {devices/capa.sym} 500 2250 0 0 {name=CJ_PF6 m=1 value=2f}
C {devices/lab_pin.sym} 500 2220 0 1 {name=l345 lab=pf6}
C {devices/lab_pin.sym} 500 2280 0 1 {name=l346 lab=vss}
C {devices/capa.sym} 600 2250 0 0 {name=CJ_PF7 m=1 value=2f}
C {devices/lab_pin.sym} 600 2220 0 1 {name=l347 lab=pf7}
C {devices/lab_pin.sym} 600 2280 0 1 {name=l348 lab=vss}
C {devices/capa.sym} 700 2250 0 0 {name=CJ_PF8 m=1 value=2f}
C {devices/lab_pin.sym} 700 2220 0 1 {name=l349 lab=pf8}
C {devices/lab_pin.sym} 700 2280 0 1 {name=l350 lab=vss}
C {devices/capa.sym} 800 2250 0 0 {name=CJ_PF9 m=1 value=2f}
C {devices/lab_pin.sym} 800 2220 0 1 {name=l351 lab=pf9}
C {devices/lab_pin.sym} 800 2280 0 1 {name=l352 lab=vss}
C {devices/capa.sym} 900 2250 0 0 {name=CJ_PB1_1 m=1 value=2f}
C {devices/lab_pin.sym} 900 2220 0 1 {name=l353 lab=pb1_1}
C {devices/lab_pin.sym} 900 2280 0 1 {name=l354 lab=vss}
C {devices/capa.sym} 1000 2250 0 0 {name=CJ_PB2_1 m=1 value=2f}
C {devices/lab_pin.sym} 1000 2220 0 1 {name=l355 lab=pb2_1}
C {devices/lab_pin.sym} 1000 2280 0 1 {name=l356 lab=vss}
C {devices/capa.sym} 1100 2250 0 0 {name=CJ_PB2_2 m=1 value=2f}
C {devices/lab_pin.sym} 1100 2220 0 1 {name=l357 lab=pb2_2}
C {devices/lab_pin.sym} 1100 2280 0 1 {name=l358 lab=vss}
C {devices/capa.sym} 1200 2250 0 0 {name=CJ_PB2_3 m=1 value=2f}
C {devices/lab_pin.sym} 1200 2220 0 1 {name=l359 lab=pb2_3}
C {devices/lab_pin.sym} 1200 2280 0 1 {name=l360 lab=vss}
C {devices/capa.sym} 1300 2250 0 0 {name=CJ_PB3_1 m=1 value=2f}
C {devices/lab_pin.sym} 1300 2220 0 1 {name=l361 lab=pb3_1}
C {devices/lab_pin.sym} 1300 2280 0 1 {name=l362 lab=vss}
C {devices/capa.sym} 1400 2250 0 0 {name=CJ_PB3_2 m=1 value=2f}
C {devices/lab_pin.sym} 1400 2220 0 1 {name=l363 lab=pb3_2}
C {devices/lab_pin.sym} 1400 2280 0 1 {name=l364 lab=vss}
C {devices/capa.sym} 1500 2250 0 0 {name=CJ_PB3_3 m=1 value=2f}
C {devices/lab_pin.sym} 1500 2220 0 1 {name=l365 lab=pb3_3}
C {devices/lab_pin.sym} 1500 2280 0 1 {name=l366 lab=vss}
C {devices/capa.sym} 1600 2250 0 0 {name=CJ_PB3_4 m=1 value=2f}
C {devices/lab_pin.sym} 1600 2220 0 1 {name=l367 lab=pb3_4}
C {devices/lab_pin.sym} 1600 2280 0 1 {name=l368 lab=vss}
C {devices/capa.sym} 1700 2250 0 0 {name=CJ_PB3_5 m=1 value=2f}
C {devices/lab_pin.sym} 1700 2220 0 1 {name=l369 lab=pb3_5}
C {devices/lab_pin.sym} 1700 2280 0 1 {name=l370 lab=vss}
C {devices/capa.sym} 1800 2250 0 0 {name=CJ_PB3_6 m=1 value=2f}
C {devices/lab_pin.sym} 1800 2220 0 1 {name=l371 lab=pb3_6}
C {devices/lab_pin.sym} 1800 2280 0 1 {name=l372 lab=vss}
C {devices/capa.sym} 1900 2250 0 0 {name=CJ_PB3_7 m=1 value=2f}
C {devices/lab_pin.sym} 1900 2220 0 1 {name=l373 lab=pb3_7}
C {devices/lab_pin.sym} 1900 2280 0 1 {name=l374 lab=vss}
C {devices/capa.sym} 2000 2250 0 0 {name=CJ_NF1 m=1 value=2f}
C {devices/lab_pin.sym} 2000 2220 0 1 {name=l375 lab=nf1}
C {devices/lab_pin.sym} 2000 2280 0 1 {name=l376 lab=vss}
C {devices/capa.sym} 2100 2250 0 0 {name=CJ_NF2 m=1 value=2f}
C {devices/lab_pin.sym} 2100 2220 0 1 {name=l377 lab=nf2}
C {devices/lab_pin.sym} 2100 2280 0 1 {name=l378 lab=vss}
C {devices/capa.sym} 2200 2250 0 0 {name=CJ_NF3 m=1 value=2f}
C {devices/lab_pin.sym} 2200 2220 0 1 {name=l379 lab=nf3}
C {devices/lab_pin.sym} 2200 2280 0 1 {name=l380 lab=vss}
C {devices/capa.sym} 2300 2250 0 0 {name=CJ_NF4 m=1 value=2f}
C {devices/lab_pin.sym} 2300 2220 0 1 {name=l381 lab=nf4}
C {devices/lab_pin.sym} 2300 2280 0 1 {name=l382 lab=vss}
C {devices/capa.sym} 2400 2250 0 0 {name=CJ_NF5 m=1 value=2f}
C {devices/lab_pin.sym} 2400 2220 0 1 {name=l383 lab=nf5}
C {devices/lab_pin.sym} 2400 2280 0 1 {name=l384 lab=vss}
C {devices/capa.sym} 2500 2250 0 0 {name=CJ_NF6 m=1 value=2f}
C {devices/lab_pin.sym} 2500 2220 0 1 {name=l385 lab=nf6}
C {devices/lab_pin.sym} 2500 2280 0 1 {name=l386 lab=vss}
C {devices/capa.sym} 2600 2250 0 0 {name=CJ_NF7 m=1 value=2f}
C {devices/lab_pin.sym} 2600 2220 0 1 {name=l387 lab=nf7}
C {devices/lab_pin.sym} 2600 2280 0 1 {name=l388 lab=vss}
C {devices/capa.sym} 2700 2250 0 0 {name=CJ_NF8 m=1 value=2f}
C {devices/lab_pin.sym} 2700 2220 0 1 {name=l389 lab=nf8}
C {devices/lab_pin.sym} 2700 2280 0 1 {name=l390 lab=vss}
C {devices/capa.sym} 2800 2250 0 0 {name=CJ_NF9 m=1 value=2f}
C {devices/lab_pin.sym} 2800 2220 0 1 {name=l391 lab=nf9}
C {devices/lab_pin.sym} 2800 2280 0 1 {name=l392 lab=vss}
C {devices/capa.sym} 2900 2250 0 0 {name=CJ_NB1_1 m=1 value=2f}
C {devices/lab_pin.sym} 2900 2220 0 1 {name=l393 lab=nb1_1}
C {devices/lab_pin.sym} 2900 2280 0 1 {name=l394 lab=vss}
C {devices/capa.sym} 3000 2250 0 0 {name=CJ_NB2_1 m=1 value=2f}
C {devices/lab_pin.sym} 3000 2220 0 1 {name=l395 lab=nb2_1}
C {devices/lab_pin.sym} 3000 2280 0 1 {name=l396 lab=vss}
C {devices/capa.sym} 3100 2250 0 0 {name=CJ_NB2_2 m=1 value=2f}
C {devices/lab_pin.sym} 3100 2220 0 1 {name=l397 lab=nb2_2}
C {devices/lab_pin.sym} 3100 2280 0 1 {name=l398 lab=vss}
C {devices/capa.sym} 3200 2250 0 0 {name=CJ_NB2_3 m=1 value=2f}
C {devices/lab_pin.sym} 3200 2220 0 1 {name=l399 lab=nb2_3}
C {devices/lab_pin.sym} 3200 2280 0 1 {name=l400 lab=vss}
C {devices/capa.sym} 3300 2250 0 0 {name=CJ_NB3_1 m=1 value=2f}
C {devices/lab_pin.sym} 3300 2220 0 1 {name=l401 lab=nb3_1}
C {devices/lab_pin.sym} 3300 2280 0 1 {name=l402 lab=vss}
C {devices/capa.sym} 3400 2250 0 0 {name=CJ_NB3_2 m=1 value=2f}
C {devices/lab_pin.sym} 3400 2220 0 1 {name=l403 lab=nb3_2}
C {devices/lab_pin.sym} 3400 2280 0 1 {name=l404 lab=vss}
C {devices/capa.sym} 3500 2250 0 0 {name=CJ_NB3_3 m=1 value=2f}
C {devices/lab_pin.sym} 3500 2220 0 1 {name=l405 lab=nb3_3}
C {devices/lab_pin.sym} 3500 2280 0 1 {name=l406 lab=vss}
C {devices/capa.sym} 3600 2250 0 0 {name=CJ_NB3_4 m=1 value=2f}
C {devices/lab_pin.sym} 3600 2220 0 1 {name=l407 lab=nb3_4}
C {devices/lab_pin.sym} 3600 2280 0 1 {name=l408 lab=vss}
C {devices/capa.sym} 3700 2250 0 0 {name=CJ_NB3_5 m=1 value=2f}
C {devices/lab_pin.sym} 3700 2220 0 1 {name=l409 lab=nb3_5}
C {devices/lab_pin.sym} 3700 2280 0 1 {name=l410 lab=vss}
C {devices/capa.sym} 3800 2250 0 0 {name=CJ_NB3_6 m=1 value=2f}
C {devices/lab_pin.sym} 3800 2220 0 1 {name=l411 lab=nb3_6}
C {devices/lab_pin.sym} 3800 2280 0 1 {name=l412 lab=vss}
C {devices/capa.sym} 3900 2250 0 0 {name=CJ_NB3_7 m=1 value=2f}
C {devices/lab_pin.sym} 3900 2220 0 1 {name=l413 lab=nb3_7}
C {devices/lab_pin.sym} 3900 2280 0 1 {name=l414 lab=vss}
