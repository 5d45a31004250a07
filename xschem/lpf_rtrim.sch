v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Trimmed reference resistor} 0 -560 0 0 0.4 0.4 {}
T {Every strip is one unit of res_high_po, W=0.69 L=8.4, about 4.4 kOhm at tt and 27 C, so R_lsb is half a unit.
To move the whole range, change L on every strip together. To change R_fixed, add or remove strips in the fixed chain.} 0 -520 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=rs}
C {devices/iopin.sym} -400 -360 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -400 -320 0 0 {name=p3 lab=trim0}
C {devices/iopin.sym} -400 -280 0 0 {name=p4 lab=trim1}
C {devices/iopin.sym} -400 -240 0 0 {name=p5 lab=trim2}
C {devices/iopin.sym} -400 -200 0 0 {name=p6 lab=trim3}
T {R_fixed: seven units in series, 14 x R_lsb, so code 0 gives twice the resistance of code 15} 0 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 -300 0 0 {name=RF1 W=0.69 L=8.4 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -330 0 1 {name=l1 lab=rs}
C {devices/lab_pin.sym} 0 -270 0 1 {name=l2 lab=fixed1}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l3 lab=vss}
T {unit} 10 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 150 -300 0 0 {name=RF2 W=0.69 L=8.4 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 150 -330 0 1 {name=l4 lab=fixed1}
C {devices/lab_pin.sym} 150 -270 0 1 {name=l5 lab=fixed2}
C {devices/lab_pin.sym} 130 -300 0 0 {name=l6 lab=vss}
T {unit} 160 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 -300 0 0 {name=RF3 W=0.69 L=8.4 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 -330 0 1 {name=l7 lab=fixed2}
C {devices/lab_pin.sym} 300 -270 0 1 {name=l8 lab=fixed3}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l9 lab=vss}
T {unit} 310 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 450 -300 0 0 {name=RF4 W=0.69 L=8.4 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 450 -330 0 1 {name=l10 lab=fixed3}
C {devices/lab_pin.sym} 450 -270 0 1 {name=l11 lab=fixed4}
C {devices/lab_pin.sym} 430 -300 0 0 {name=l12 lab=vss}
T {unit} 460 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 -300 0 0 {name=RF5 W=0.69 L=8.4 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 -330 0 1 {name=l13 lab=fixed4}
C {devices/lab_pin.sym} 600 -270 0 1 {name=l14 lab=fixed5}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l15 lab=vss}
T {unit} 610 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 750 -300 0 0 {name=RF6 W=0.69 L=8.4 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 750 -330 0 1 {name=l16 lab=fixed5}
C {devices/lab_pin.sym} 750 -270 0 1 {name=l17 lab=fixed6}
C {devices/lab_pin.sym} 730 -300 0 0 {name=l18 lab=vss}
T {unit} 760 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 -300 0 0 {name=RF7 W=0.69 L=8.4 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 -330 0 1 {name=l19 lab=fixed6}
C {devices/lab_pin.sym} 900 -270 0 1 {name=l20 lab=tap0}
C {devices/lab_pin.sym} 880 -300 0 0 {name=l21 lab=vss}
T {unit} 910 -380 0 0 0.2 0.2 {}
T {bit 0: two units in parallel, 1 x R_lsb} 0 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=RB0A W=0.69 L=8.4 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l31 lab=tap0}
C {devices/lab_pin.sym} 0 30 0 1 {name=l32 lab=tap1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l33 lab=vss}
T {unit} 10 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 150 0 0 0 {name=RB0B W=0.69 L=8.4 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 150 -30 0 1 {name=l34 lab=tap0}
C {devices/lab_pin.sym} 150 30 0 1 {name=l35 lab=tap1}
C {devices/lab_pin.sym} 130 0 0 0 {name=l36 lab=vss}
T {unit} 160 -80 0 0 0.2 0.2 {}
T {bit 1: one unit, 2 x R_lsb} 350 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 0 0 0 {name=RB1 W=0.69 L=8.4 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 -30 0 1 {name=l37 lab=tap1}
C {devices/lab_pin.sym} 400 30 0 1 {name=l38 lab=tap2}
C {devices/lab_pin.sym} 380 0 0 0 {name=l39 lab=vss}
T {unit} 410 -80 0 0 0.2 0.2 {}
T {bit 2: two units in series, 4 x R_lsb} 600 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 650 0 0 0 {name=RB2A W=0.69 L=8.4 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 650 -30 0 1 {name=l40 lab=tap2}
C {devices/lab_pin.sym} 650 30 0 1 {name=l41 lab=bit2_1}
C {devices/lab_pin.sym} 630 0 0 0 {name=l42 lab=vss}
T {unit} 660 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 0 0 0 {name=RB2B W=0.69 L=8.4 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 -30 0 1 {name=l43 lab=bit2_1}
C {devices/lab_pin.sym} 800 30 0 1 {name=l44 lab=tap3}
C {devices/lab_pin.sym} 780 0 0 0 {name=l45 lab=vss}
T {unit} 810 -80 0 0 0.2 0.2 {}
T {bit 3: four units in series, 8 x R_lsb} 1000 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1050 0 0 0 {name=RB3A W=0.69 L=8.4 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1050 -30 0 1 {name=l46 lab=tap3}
C {devices/lab_pin.sym} 1050 30 0 1 {name=l47 lab=bit3_1}
C {devices/lab_pin.sym} 1030 0 0 0 {name=l48 lab=vss}
T {unit} 1060 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 0 0 0 {name=RB3B W=0.69 L=8.4 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 -30 0 1 {name=l49 lab=bit3_1}
C {devices/lab_pin.sym} 1200 30 0 1 {name=l50 lab=bit3_2}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l51 lab=vss}
T {unit} 1210 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1350 0 0 0 {name=RB3C W=0.69 L=8.4 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1350 -30 0 1 {name=l52 lab=bit3_2}
C {devices/lab_pin.sym} 1350 30 0 1 {name=l53 lab=bit3_3}
C {devices/lab_pin.sym} 1330 0 0 0 {name=l54 lab=vss}
T {unit} 1360 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 0 0 0 {name=RB3D W=0.69 L=8.4 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 -30 0 1 {name=l55 lab=bit3_3}
C {devices/lab_pin.sym} 1500 30 0 1 {name=l56 lab=vss}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l57 lab=vss}
T {unit} 1510 -80 0 0 0.2 0.2 {}
T {Bypass switches. W/L = 267 keeps each under 27 Ohm, 1.2% of R_lsb at tt.} 0 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 300 0 0 {name=MS0 L=0.15 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 270 0 1 {name=l58 lab=tap0}
C {devices/lab_pin.sym} 80 300 0 0 {name=l59 lab=trim0}
C {devices/lab_pin.sym} 120 330 0 1 {name=l60 lab=tap1}
C {devices/lab_pin.sym} 120 300 0 1 {name=l61 lab=vss}
T {W=40 nf=8: low on-resistance} 180 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 300 0 0 {name=MS1 L=0.15 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 270 0 1 {name=l62 lab=tap1}
C {devices/lab_pin.sym} 480 300 0 0 {name=l63 lab=trim1}
C {devices/lab_pin.sym} 520 330 0 1 {name=l64 lab=tap2}
C {devices/lab_pin.sym} 520 300 0 1 {name=l65 lab=vss}
T {same as MS0} 580 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 300 0 0 {name=MS2 L=0.15 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 270 0 1 {name=l66 lab=tap2}
C {devices/lab_pin.sym} 880 300 0 0 {name=l67 lab=trim2}
C {devices/lab_pin.sym} 920 330 0 1 {name=l68 lab=tap3}
C {devices/lab_pin.sym} 920 300 0 1 {name=l69 lab=vss}
T {same as MS0} 980 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 300 0 0 {name=MS3 L=0.15 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 270 0 1 {name=l70 lab=tap3}
C {devices/lab_pin.sym} 1280 300 0 0 {name=l71 lab=trim3}
C {devices/lab_pin.sym} 1320 330 0 1 {name=l72 lab=vss}
C {devices/lab_pin.sym} 1320 300 0 1 {name=l73 lab=vss}
T {same as MS0} 1380 290 0 0 0.2 0.2 {}
