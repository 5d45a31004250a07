v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Trimmed reference resistor} 0 -560 0 0 0.4 0.4 {}
T {Written by xschem/lpf_rtrim.py. Every strip is one res_high_po unit, W=0.69 L=5.1, and R_lsb is one unit.} 0 -520 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=rs}
C {devices/iopin.sym} -400 -360 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -400 -320 0 0 {name=p3 lab=trim0}
C {devices/iopin.sym} -400 -280 0 0 {name=p4 lab=trim1}
C {devices/iopin.sym} -400 -240 0 0 {name=p5 lab=trim2}
C {devices/iopin.sym} -400 -200 0 0 {name=p6 lab=trim3}
T {R_fixed: 10 units in series, so code 0 gives 2.50 times the resistance of code 15} 0 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 -300 0 0 {name=RF1 W=0.69 L=5.1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -330 0 1 {name=l7 lab=rs}
C {devices/lab_pin.sym} 0 -270 0 1 {name=l8 lab=fixed1}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l9 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 150 -300 0 0 {name=RF2 W=0.69 L=5.1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 150 -330 0 1 {name=l10 lab=fixed1}
C {devices/lab_pin.sym} 150 -270 0 1 {name=l11 lab=fixed2}
C {devices/lab_pin.sym} 130 -300 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 300 -300 0 0 {name=RF3 W=0.69 L=5.1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 -330 0 1 {name=l13 lab=fixed2}
C {devices/lab_pin.sym} 300 -270 0 1 {name=l14 lab=fixed3}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l15 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 450 -300 0 0 {name=RF4 W=0.69 L=5.1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 450 -330 0 1 {name=l16 lab=fixed3}
C {devices/lab_pin.sym} 450 -270 0 1 {name=l17 lab=fixed4}
C {devices/lab_pin.sym} 430 -300 0 0 {name=l18 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600 -300 0 0 {name=RF5 W=0.69 L=5.1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 -330 0 1 {name=l19 lab=fixed4}
C {devices/lab_pin.sym} 600 -270 0 1 {name=l20 lab=fixed5}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l21 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 750 -300 0 0 {name=RF6 W=0.69 L=5.1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 750 -330 0 1 {name=l22 lab=fixed5}
C {devices/lab_pin.sym} 750 -270 0 1 {name=l23 lab=fixed6}
C {devices/lab_pin.sym} 730 -300 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 900 -300 0 0 {name=RF7 W=0.69 L=5.1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 -330 0 1 {name=l25 lab=fixed6}
C {devices/lab_pin.sym} 900 -270 0 1 {name=l26 lab=fixed7}
C {devices/lab_pin.sym} 880 -300 0 0 {name=l27 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1050 -300 0 0 {name=RF8 W=0.69 L=5.1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1050 -330 0 1 {name=l28 lab=fixed7}
C {devices/lab_pin.sym} 1050 -270 0 1 {name=l29 lab=fixed8}
C {devices/lab_pin.sym} 1030 -300 0 0 {name=l30 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1200 -300 0 0 {name=RF9 W=0.69 L=5.1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 -330 0 1 {name=l31 lab=fixed8}
C {devices/lab_pin.sym} 1200 -270 0 1 {name=l32 lab=fixed9}
C {devices/lab_pin.sym} 1180 -300 0 0 {name=l33 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1350 -300 0 0 {name=RF10 W=0.69 L=5.1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1350 -330 0 1 {name=l34 lab=fixed9}
C {devices/lab_pin.sym} 1350 -270 0 1 {name=l35 lab=tap0}
C {devices/lab_pin.sym} 1330 -300 0 0 {name=l36 lab=vss}
T {bit 0: 1 x R_lsb, bypassed by MS0 when trim0 is high} 0 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=RB0 W=0.69 L=5.1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l37 lab=tap0}
C {devices/lab_pin.sym} 0 30 0 1 {name=l38 lab=tap1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l39 lab=vss}
T {bit 1: 2 x R_lsb, bypassed by MS1 when trim1 is high} 250 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 250 0 0 0 {name=RB1A W=0.69 L=5.1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 250 -30 0 1 {name=l40 lab=tap1}
C {devices/lab_pin.sym} 250 30 0 1 {name=l41 lab=bit1_1}
C {devices/lab_pin.sym} 230 0 0 0 {name=l42 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 400 0 0 0 {name=RB1B W=0.69 L=5.1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 -30 0 1 {name=l43 lab=bit1_1}
C {devices/lab_pin.sym} 400 30 0 1 {name=l44 lab=tap2}
C {devices/lab_pin.sym} 380 0 0 0 {name=l45 lab=vss}
T {bit 2: 4 x R_lsb, bypassed by MS2 when trim2 is high} 650 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 650 0 0 0 {name=RB2A W=0.69 L=5.1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 650 -30 0 1 {name=l46 lab=tap2}
C {devices/lab_pin.sym} 650 30 0 1 {name=l47 lab=bit2_1}
C {devices/lab_pin.sym} 630 0 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 800 0 0 0 {name=RB2B W=0.69 L=5.1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 -30 0 1 {name=l49 lab=bit2_1}
C {devices/lab_pin.sym} 800 30 0 1 {name=l50 lab=bit2_2}
C {devices/lab_pin.sym} 780 0 0 0 {name=l51 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 950 0 0 0 {name=RB2C W=0.69 L=5.1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 950 -30 0 1 {name=l52 lab=bit2_2}
C {devices/lab_pin.sym} 950 30 0 1 {name=l53 lab=bit2_3}
C {devices/lab_pin.sym} 930 0 0 0 {name=l54 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1100 0 0 0 {name=RB2D W=0.69 L=5.1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1100 -30 0 1 {name=l55 lab=bit2_3}
C {devices/lab_pin.sym} 1100 30 0 1 {name=l56 lab=tap3}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l57 lab=vss}
T {bit 3: 8 x R_lsb, bypassed by MS3 when trim3 is high} 1350 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1350 0 0 0 {name=RB3A W=0.69 L=5.1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1350 -30 0 1 {name=l58 lab=tap3}
C {devices/lab_pin.sym} 1350 30 0 1 {name=l59 lab=bit3_1}
C {devices/lab_pin.sym} 1330 0 0 0 {name=l60 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1500 0 0 0 {name=RB3B W=0.69 L=5.1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 -30 0 1 {name=l61 lab=bit3_1}
C {devices/lab_pin.sym} 1500 30 0 1 {name=l62 lab=bit3_2}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l63 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1650 0 0 0 {name=RB3C W=0.69 L=5.1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1650 -30 0 1 {name=l64 lab=bit3_2}
C {devices/lab_pin.sym} 1650 30 0 1 {name=l65 lab=bit3_3}
C {devices/lab_pin.sym} 1630 0 0 0 {name=l66 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1800 0 0 0 {name=RB3D W=0.69 L=5.1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 -30 0 1 {name=l67 lab=bit3_3}
C {devices/lab_pin.sym} 1800 30 0 1 {name=l68 lab=bit3_4}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l69 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1950 0 0 0 {name=RB3E W=0.69 L=5.1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1950 -30 0 1 {name=l70 lab=bit3_4}
C {devices/lab_pin.sym} 1950 30 0 1 {name=l71 lab=bit3_5}
C {devices/lab_pin.sym} 1930 0 0 0 {name=l72 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2100 0 0 0 {name=RB3F W=0.69 L=5.1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2100 -30 0 1 {name=l73 lab=bit3_5}
C {devices/lab_pin.sym} 2100 30 0 1 {name=l74 lab=bit3_6}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l75 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2250 0 0 0 {name=RB3G W=0.69 L=5.1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2250 -30 0 1 {name=l76 lab=bit3_6}
C {devices/lab_pin.sym} 2250 30 0 1 {name=l77 lab=bit3_7}
C {devices/lab_pin.sym} 2230 0 0 0 {name=l78 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2400 0 0 0 {name=RB3H W=0.69 L=5.1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2400 -30 0 1 {name=l79 lab=bit3_7}
C {devices/lab_pin.sym} 2400 30 0 1 {name=l80 lab=vss}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l81 lab=vss}
T {Bypass switches: W/L = 267 keeps each near 20 Ohm, under 2% of R_lsb} 0 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 300 0 0 {name=MS0 L=0.15 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 270 0 1 {name=l82 lab=tap0}
C {devices/lab_pin.sym} 80 300 0 0 {name=l83 lab=trim0}
C {devices/lab_pin.sym} 120 330 0 1 {name=l84 lab=tap1}
C {devices/lab_pin.sym} 120 300 0 1 {name=l85 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 300 0 0 {name=MS1 L=0.15 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 270 0 1 {name=l86 lab=tap1}
C {devices/lab_pin.sym} 480 300 0 0 {name=l87 lab=trim1}
C {devices/lab_pin.sym} 520 330 0 1 {name=l88 lab=tap2}
C {devices/lab_pin.sym} 520 300 0 1 {name=l89 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 300 0 0 {name=MS2 L=0.15 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 270 0 1 {name=l90 lab=tap2}
C {devices/lab_pin.sym} 880 300 0 0 {name=l91 lab=trim2}
C {devices/lab_pin.sym} 920 330 0 1 {name=l92 lab=tap3}
C {devices/lab_pin.sym} 920 300 0 1 {name=l93 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 300 0 0 {name=MS3 L=0.15 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 270 0 1 {name=l94 lab=tap3}
C {devices/lab_pin.sym} 1280 300 0 0 {name=l95 lab=trim3}
C {devices/lab_pin.sym} 1320 330 0 1 {name=l96 lab=vss}
C {devices/lab_pin.sym} 1320 300 0 1 {name=l97 lab=vss}
