v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------
vitreg_bias.sch  Vth/R loop, tail generator and trim segment
--------------------------------------------------------} -900 -1000 0 0 0.4 0.4 {}
C {iopin.sym} -860 -900 0 0 {name=p1 lab=vin}
C {iopin.sym} -860 -870 0 0 {name=p2 lab=gnd}
C {ipin.sym} -860 -840 0 0 {name=p3 lab=cal}
C {ipin.sym} -860 -390 0 0 {name=p18 lab=cmpen}
C {opin.sym} -860 -810 0 0 {name=p4 lab=pbias}
C {opin.sym} -860 -780 0 0 {name=p5 lab=nbias}
C {opin.sym} -860 -750 0 0 {name=p6 lab=ntail}
C {iopin.sym} -860 -720 0 0 {name=p7 lab=kick}
C {opin.sym} -860 -690 0 0 {name=p8 lab=sense}
C {iopin.sym} -860 -660 0 0 {name=p9 lab=kick_tail}
C {opin.sym} -860 -630 0 0 {name=p10 lab=sense_tail}
C {iopin.sym} -860 -600 0 0 {name=p11 lab=trim}
C {ipin.sym} -860 -570 0 0 {name=p12 lab=code5}
C {ipin.sym} -860 -540 0 0 {name=p13 lab=code4}
C {ipin.sym} -860 -510 0 0 {name=p14 lab=code3}
C {ipin.sym} -860 -480 0 0 {name=p15 lab=code2}
C {ipin.sym} -860 -450 0 0 {name=p16 lab=code1}
C {ipin.sym} -860 -420 0 0 {name=p17 lab=code0}
T {Vth/R loop} -400 -300 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 -200 0 0 {name=MP1
W=16
L=2
nf=1
mult=1
ad=4.64
as=4.64
pd=32.58
ps=32.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -380 -230 0 1 {name=l18 sig_type=std_logic lab=vin}
C {lab_pin.sym} -380 -170 0 1 {name=l19 sig_type=std_logic lab=diode}
C {lab_pin.sym} -420 -200 0 0 {name=l20 sig_type=std_logic lab=pbias}
C {lab_pin.sym} -380 -200 0 1 {name=l21 sig_type=std_logic lab=vin}
T {16/2: reference side of the mirror, 10 uA} -330 -225 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} -100 -200 0 0 {name=MP2
W=16
L=2
nf=1
mult=1
ad=4.64
as=4.64
pd=32.58
ps=32.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -80 -230 0 1 {name=l22 sig_type=std_logic lab=vin}
C {lab_pin.sym} -80 -170 0 1 {name=l23 sig_type=std_logic lab=kick}
C {lab_pin.sym} -120 -200 0 0 {name=l24 sig_type=std_logic lab=pbias}
C {lab_pin.sym} -80 -200 0 1 {name=l25 sig_type=std_logic lab=vin}
T {16/2: 10 uA into the compare node, matched to MP1} -30 -225 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -700 -200 0 0 {name=MF
W=4
L=1
nf=1
mult=1
ad=1.16
as=1.16
pd=8.58
ps=8.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} -680 -230 0 1 {name=l26 sig_type=std_logic lab=vin}
C {lab_pin.sym} -680 -170 0 1 {name=l27 sig_type=std_logic lab=pbias}
C {lab_pin.sym} -720 -200 0 0 {name=l28 sig_type=std_logic lab=diode}
C {lab_pin.sym} -680 -200 0 1 {name=l29 sig_type=std_logic lab=gnd}
T {4/1 follower: MP1 is a diode through it. Its drain stays one VGS above pbias, so M2 keeps its VDS at 1.62 V, ss, 0 C} -630 -225 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_0p35.sym} -700 20 0 0 {name=RL[1:0]
L=100
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} -700 -10 0 1 {name=l30 sig_type=std_logic lab=pbias,rl[0]}
C {lab_pin.sym} -700 50 0 1 {name=l31 sig_type=std_logic lab=rl[0],gnd}
C {lab_pin.sym} -720 20 0 0 {name=l32 sig_type=std_logic lab=gnd}
T {follower load, 2 x 0.35/100 (100 kOhm each, the drawn 0.35 um width), 2 to 5 uA} -630 -5 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -400 0 0 0 {name=M2
W=16
L=1
nf=1
mult=1
ad=4.64
as=4.64
pd=32.58
ps=32.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} -380 -30 0 1 {name=l33 sig_type=std_logic lab=diode}
C {lab_pin.sym} -380 30 0 1 {name=l34 sig_type=std_logic lab=sense}
C {lab_pin.sym} -420 0 0 0 {name=l35 sig_type=std_logic lab=kick}
C {lab_pin.sym} -380 0 0 1 {name=l36 sig_type=std_logic lab=gnd}
T {16/1 lvt follower: low VGS keeps the compare node below vin - 0.2 V} -330 -25 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -100 0 0 0 {name=M1
W=4
L=2
nf=1
mult=1
ad=1.16
as=1.16
pd=8.58
ps=8.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} -80 -30 0 1 {name=l37 sig_type=std_logic lab=kick}
C {lab_pin.sym} -80 30 0 1 {name=l38 sig_type=std_logic lab=gnd}
C {lab_pin.sym} -120 0 0 0 {name=l39 sig_type=std_logic lab=sense}
C {lab_pin.sym} -80 0 0 1 {name=l40 sig_type=std_logic lab=gnd}
T {4/2 lvt: VGS1 near 0.65 V at 10 uA sets I = VGS1/R} -30 -25 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_1p41.sym} -400 150 0 0 {name=RB[79:0]
L=2.31
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} -400 120 0 1 {name=l41 sig_type=std_logic lab=sense,rb[78:0]}
C {lab_pin.sym} -400 180 0 1 {name=l42 sig_type=std_logic lab=rb[78:0],gnd}
C {lab_pin.sym} -420 150 0 0 {name=l43 sig_type=std_logic lab=gnd}
T {R: 80 units of 1.41/2.31 (810 Ohm at tt) in series, the trim unit, so the step ratio tracks. 1.41 um is a width the kit draws, and L = 2.31 keeps the unit of the 2/3.75 design} -330 125 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -700 300 0 0 {name=CC model=cap_mim_m3_1 W=22 L=22 MF=2 spiceprefix=X}
C {lab_pin.sym} -700 270 0 1 {name=l44 sig_type=std_logic lab=diode}
C {lab_pin.sym} -700 330 0 1 {name=l45 sig_type=std_logic lab=pbias}
T {speed-up cap: pbias follows the drain of MP1 at high frequency, so MP1 acts as a plain diode and the follower adds no second pole} -630 275 0 0 0.18 0.18 {}
T {Bias output} 500 -300 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -200 0 0 {name=MP4
W=16
L=2
nf=1
mult=1
ad=4.64
as=4.64
pd=32.58
ps=32.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 520 -230 0 1 {name=l46 sig_type=std_logic lab=vin}
C {lab_pin.sym} 520 -170 0 1 {name=l47 sig_type=std_logic lab=mp4d}
C {lab_pin.sym} 480 -200 0 0 {name=l48 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 520 -200 0 1 {name=l49 sig_type=std_logic lab=vin}
T {16/2: copy of the loop current} 570 -225 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=MN1
W=2
L=1
nf=1
mult=1
ad=0.58
as=0.58
pd=4.58
ps=4.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 520 -30 0 1 {name=l50 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 520 30 0 1 {name=l51 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 480 0 0 0 {name=l52 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 520 0 0 1 {name=l53 sig_type=std_logic lab=gnd}
T {2/1 unit diode, 10 uA at tt} 570 -25 0 0 0.18 0.18 {}
T {Constant-gm tail generator} -400 300 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 400 0 0 {name=MP5
W=32
L=4
nf=1
mult=1
ad=9.28
as=9.28
pd=64.58
ps=64.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -380 370 0 1 {name=l54 sig_type=std_logic lab=vin}
C {lab_pin.sym} -380 430 0 1 {name=l55 sig_type=std_logic lab=kick_tail}
C {lab_pin.sym} -420 400 0 0 {name=l56 sig_type=std_logic lab=kick_tail}
C {lab_pin.sym} -380 400 0 1 {name=l57 sig_type=std_logic lab=vin}
T {32/4 diode, core branch} -330 375 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} -100 400 0 0 {name=MP6
W=32
L=4
nf=1
mult=1
ad=9.28
as=9.28
pd=64.58
ps=64.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -80 370 0 1 {name=l58 sig_type=std_logic lab=vin}
C {lab_pin.sym} -80 430 0 1 {name=l59 sig_type=std_logic lab=sense_tail}
C {lab_pin.sym} -120 400 0 0 {name=l60 sig_type=std_logic lab=kick_tail}
C {lab_pin.sym} -80 400 0 1 {name=l61 sig_type=std_logic lab=vin}
T {32/4, core branch} -30 375 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 400 0 0 {name=MP7
W=128
L=4
nf=1
mult=1
ad=37.12
as=37.12
pd=256.58
ps=256.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 370 0 1 {name=l62 sig_type=std_logic lab=vin}
C {lab_pin.sym} 220 430 0 1 {name=l63 sig_type=std_logic lab=ntail}
C {lab_pin.sym} 180 400 0 0 {name=l64 sig_type=std_logic lab=kick_tail}
C {lab_pin.sym} 220 400 0 1 {name=l65 sig_type=std_logic lab=vin}
T {128/4: output copy} 270 375 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} -100 600 0 0 {name=MN5
W=16
L=4
nf=1
mult=1
ad=4.64
as=4.64
pd=32.58
ps=32.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -80 570 0 1 {name=l66 sig_type=std_logic lab=sense_tail}
C {lab_pin.sym} -80 630 0 1 {name=l67 sig_type=std_logic lab=gnd}
C {lab_pin.sym} -120 600 0 0 {name=l68 sig_type=std_logic lab=sense_tail}
C {lab_pin.sym} -80 600 0 1 {name=l69 sig_type=std_logic lab=gnd}
T {16/4 core diode, weak inversion} -30 575 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -700 500 0 0 {name=MN8
W=16
L=1
nf=1
mult=1
ad=4.64
as=4.64
pd=32.58
ps=32.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} -680 470 0 1 {name=l70 sig_type=std_logic lab=kick_tail}
C {lab_pin.sym} -680 530 0 1 {name=l71 sig_type=std_logic lab=tdrain}
C {lab_pin.sym} -720 500 0 0 {name=l72 sig_type=std_logic lab=ntail}
C {lab_pin.sym} -680 500 0 1 {name=l73 sig_type=std_logic lab=gnd}
T {16/1 lvt cascode: holds the drain of MN6, whose DIBL otherwise moves the tail 1 % per 0.2 V of vin} -630 475 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 600 0 0 {name=MN6
W=128
L=4
nf=1
mult=1
ad=37.12
as=37.12
pd=256.58
ps=256.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -380 570 0 1 {name=l74 sig_type=std_logic lab=tdrain}
C {lab_pin.sym} -380 630 0 1 {name=l75 sig_type=std_logic lab=tsource}
C {lab_pin.sym} -420 600 0 0 {name=l76 sig_type=std_logic lab=sense_tail}
C {lab_pin.sym} -380 600 0 1 {name=l77 sig_type=std_logic lab=gnd}
T {128/4: 8 times MN5, source degenerated} -330 575 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_1p41.sym} -400 750 0 0 {name=RT[36:0]
L=2.31
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} -400 720 0 1 {name=l78 sig_type=std_logic lab=tsource,rt[35:0]}
C {lab_pin.sym} -400 780 0 1 {name=l79 sig_type=std_logic lab=rt[35:0],gnd}
C {lab_pin.sym} -420 750 0 0 {name=l80 sig_type=std_logic lab=gnd}
T {37 trim units: sets gm of the core} -330 725 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 600 0 0 {name=MN7
W=2
L=1
nf=1
mult=1
ad=0.58
as=0.58
pd=4.58
ps=4.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 570 0 1 {name=l81 sig_type=std_logic lab=ntail}
C {lab_pin.sym} 220 630 0 1 {name=l82 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 180 600 0 0 {name=l83 sig_type=std_logic lab=ntail}
C {lab_pin.sym} 220 600 0 1 {name=l84 sig_type=std_logic lab=gnd}
T {2/1 unit diode, 10 uA at tt} 270 575 0 0 0.18 0.18 {}
T {Trim segment} 900 -300 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 900 -200 0 0 {name=RF[1:0]
L=2.31
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 900 -230 0 1 {name=l85 sig_type=std_logic lab=trim,rf[0]}
C {lab_pin.sym} 900 -170 0 1 {name=l86 sig_type=std_logic lab=rf[0],tap0}
C {lab_pin.sym} 880 -200 0 0 {name=l87 sig_type=std_logic lab=gnd}
T {fixed part, 2 trim units: tt calibrates near code 20} 970 -225 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 900 -60 0 0 {name=RS0
L=2.31
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 900 -90 0 1 {name=l88 sig_type=std_logic lab=tap0}
C {lab_pin.sym} 900 -30 0 1 {name=l89 sig_type=std_logic lab=tap1}
C {lab_pin.sym} 880 -60 0 0 {name=l90 sig_type=std_logic lab=gnd}
T {bit 0, 1 unit(s)} 970 -85 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -60 0 0 {name=MS0
W=40
L=0.15
nf=1
mult=1
ad=11.6
as=11.6
pd=80.58
ps=80.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 -90 0 1 {name=l91 sig_type=std_logic lab=tap0}
C {lab_pin.sym} 1220 -30 0 1 {name=l92 sig_type=std_logic lab=tap1}
C {lab_pin.sym} 1180 -60 0 0 {name=l93 sig_type=std_logic lab=on0}
C {lab_pin.sym} 1220 -60 0 1 {name=l94 sig_type=std_logic lab=gnd}
T {40/0.15: on-resistance far below one unit} 1270 -85 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -95 0 0 {name=MI0P
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1520 -125 0 1 {name=l95 sig_type=std_logic lab=vin}
C {lab_pin.sym} 1520 -65 0 1 {name=l96 sig_type=std_logic lab=on0}
C {lab_pin.sym} 1480 -95 0 0 {name=l97 sig_type=std_logic lab=code0}
C {lab_pin.sym} 1520 -95 0 1 {name=l98 sig_type=std_logic lab=vin}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -25 0 0 {name=MI0N
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1520 -55 0 1 {name=l99 sig_type=std_logic lab=on0}
C {lab_pin.sym} 1520 5 0 1 {name=l100 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1480 -25 0 0 {name=l101 sig_type=std_logic lab=code0}
C {lab_pin.sym} 1520 -25 0 1 {name=l102 sig_type=std_logic lab=gnd}
T {inverter: a set bit opens its switch} 1570 -50 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 900 80 0 0 {name=RS1[1:0]
L=2.31
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 900 50 0 1 {name=l103 sig_type=std_logic lab=tap1,rs1[0]}
C {lab_pin.sym} 900 110 0 1 {name=l104 sig_type=std_logic lab=rs1[0],tap2}
C {lab_pin.sym} 880 80 0 0 {name=l105 sig_type=std_logic lab=gnd}
T {bit 1, 2 unit(s)} 970 55 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 80 0 0 {name=MS1
W=40
L=0.15
nf=1
mult=1
ad=11.6
as=11.6
pd=80.58
ps=80.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 50 0 1 {name=l106 sig_type=std_logic lab=tap1}
C {lab_pin.sym} 1220 110 0 1 {name=l107 sig_type=std_logic lab=tap2}
C {lab_pin.sym} 1180 80 0 0 {name=l108 sig_type=std_logic lab=on1}
C {lab_pin.sym} 1220 80 0 1 {name=l109 sig_type=std_logic lab=gnd}
C {sky130_fd_pr/pfet_01v8.sym} 1500 45 0 0 {name=MI1P
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1520 15 0 1 {name=l110 sig_type=std_logic lab=vin}
C {lab_pin.sym} 1520 75 0 1 {name=l111 sig_type=std_logic lab=on1}
C {lab_pin.sym} 1480 45 0 0 {name=l112 sig_type=std_logic lab=code1}
C {lab_pin.sym} 1520 45 0 1 {name=l113 sig_type=std_logic lab=vin}
C {sky130_fd_pr/nfet_01v8.sym} 1500 115 0 0 {name=MI1N
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1520 85 0 1 {name=l114 sig_type=std_logic lab=on1}
C {lab_pin.sym} 1520 145 0 1 {name=l115 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1480 115 0 0 {name=l116 sig_type=std_logic lab=code1}
C {lab_pin.sym} 1520 115 0 1 {name=l117 sig_type=std_logic lab=gnd}
C {sky130_fd_pr/res_high_po_1p41.sym} 900 220 0 0 {name=RS2[3:0]
L=2.31
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 900 190 0 1 {name=l118 sig_type=std_logic lab=tap2,rs2[2:0]}
C {lab_pin.sym} 900 250 0 1 {name=l119 sig_type=std_logic lab=rs2[2:0],tap3}
C {lab_pin.sym} 880 220 0 0 {name=l120 sig_type=std_logic lab=gnd}
T {bit 2, 4 unit(s)} 970 195 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 220 0 0 {name=MS2
W=40
L=0.15
nf=1
mult=1
ad=11.6
as=11.6
pd=80.58
ps=80.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 190 0 1 {name=l121 sig_type=std_logic lab=tap2}
C {lab_pin.sym} 1220 250 0 1 {name=l122 sig_type=std_logic lab=tap3}
C {lab_pin.sym} 1180 220 0 0 {name=l123 sig_type=std_logic lab=on2}
C {lab_pin.sym} 1220 220 0 1 {name=l124 sig_type=std_logic lab=gnd}
C {sky130_fd_pr/pfet_01v8.sym} 1500 185 0 0 {name=MI2P
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1520 155 0 1 {name=l125 sig_type=std_logic lab=vin}
C {lab_pin.sym} 1520 215 0 1 {name=l126 sig_type=std_logic lab=on2}
C {lab_pin.sym} 1480 185 0 0 {name=l127 sig_type=std_logic lab=code2}
C {lab_pin.sym} 1520 185 0 1 {name=l128 sig_type=std_logic lab=vin}
C {sky130_fd_pr/nfet_01v8.sym} 1500 255 0 0 {name=MI2N
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1520 225 0 1 {name=l129 sig_type=std_logic lab=on2}
C {lab_pin.sym} 1520 285 0 1 {name=l130 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1480 255 0 0 {name=l131 sig_type=std_logic lab=code2}
C {lab_pin.sym} 1520 255 0 1 {name=l132 sig_type=std_logic lab=gnd}
C {sky130_fd_pr/res_high_po_1p41.sym} 900 360 0 0 {name=RS3[7:0]
L=2.31
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 900 330 0 1 {name=l133 sig_type=std_logic lab=tap3,rs3[6:0]}
C {lab_pin.sym} 900 390 0 1 {name=l134 sig_type=std_logic lab=rs3[6:0],tap4}
C {lab_pin.sym} 880 360 0 0 {name=l135 sig_type=std_logic lab=gnd}
T {bit 3, 8 unit(s)} 970 335 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 360 0 0 {name=MS3
W=40
L=0.15
nf=1
mult=1
ad=11.6
as=11.6
pd=80.58
ps=80.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 330 0 1 {name=l136 sig_type=std_logic lab=tap3}
C {lab_pin.sym} 1220 390 0 1 {name=l137 sig_type=std_logic lab=tap4}
C {lab_pin.sym} 1180 360 0 0 {name=l138 sig_type=std_logic lab=on3}
C {lab_pin.sym} 1220 360 0 1 {name=l139 sig_type=std_logic lab=gnd}
C {sky130_fd_pr/pfet_01v8.sym} 1500 325 0 0 {name=MI3P
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1520 295 0 1 {name=l140 sig_type=std_logic lab=vin}
C {lab_pin.sym} 1520 355 0 1 {name=l141 sig_type=std_logic lab=on3}
C {lab_pin.sym} 1480 325 0 0 {name=l142 sig_type=std_logic lab=code3}
C {lab_pin.sym} 1520 325 0 1 {name=l143 sig_type=std_logic lab=vin}
C {sky130_fd_pr/nfet_01v8.sym} 1500 395 0 0 {name=MI3N
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1520 365 0 1 {name=l144 sig_type=std_logic lab=on3}
C {lab_pin.sym} 1520 425 0 1 {name=l145 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1480 395 0 0 {name=l146 sig_type=std_logic lab=code3}
C {lab_pin.sym} 1520 395 0 1 {name=l147 sig_type=std_logic lab=gnd}
C {sky130_fd_pr/res_high_po_1p41.sym} 900 500 0 0 {name=RS4[15:0]
L=2.31
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 900 470 0 1 {name=l148 sig_type=std_logic lab=tap4,rs4[14:0]}
C {lab_pin.sym} 900 530 0 1 {name=l149 sig_type=std_logic lab=rs4[14:0],tap5}
C {lab_pin.sym} 880 500 0 0 {name=l150 sig_type=std_logic lab=gnd}
T {bit 4, 16 unit(s)} 970 475 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 500 0 0 {name=MS4
W=40
L=0.15
nf=1
mult=1
ad=11.6
as=11.6
pd=80.58
ps=80.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 470 0 1 {name=l151 sig_type=std_logic lab=tap4}
C {lab_pin.sym} 1220 530 0 1 {name=l152 sig_type=std_logic lab=tap5}
C {lab_pin.sym} 1180 500 0 0 {name=l153 sig_type=std_logic lab=on4}
C {lab_pin.sym} 1220 500 0 1 {name=l154 sig_type=std_logic lab=gnd}
C {sky130_fd_pr/pfet_01v8.sym} 1500 465 0 0 {name=MI4P
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1520 435 0 1 {name=l155 sig_type=std_logic lab=vin}
C {lab_pin.sym} 1520 495 0 1 {name=l156 sig_type=std_logic lab=on4}
C {lab_pin.sym} 1480 465 0 0 {name=l157 sig_type=std_logic lab=code4}
C {lab_pin.sym} 1520 465 0 1 {name=l158 sig_type=std_logic lab=vin}
C {sky130_fd_pr/nfet_01v8.sym} 1500 535 0 0 {name=MI4N
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1520 505 0 1 {name=l159 sig_type=std_logic lab=on4}
C {lab_pin.sym} 1520 565 0 1 {name=l160 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1480 535 0 0 {name=l161 sig_type=std_logic lab=code4}
C {lab_pin.sym} 1520 535 0 1 {name=l162 sig_type=std_logic lab=gnd}
C {sky130_fd_pr/res_high_po_1p41.sym} 900 640 0 0 {name=RS5[31:0]
L=2.31
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 900 610 0 1 {name=l163 sig_type=std_logic lab=tap5,rs5[30:0]}
C {lab_pin.sym} 900 670 0 1 {name=l164 sig_type=std_logic lab=rs5[30:0],tap6}
C {lab_pin.sym} 880 640 0 0 {name=l165 sig_type=std_logic lab=gnd}
T {bit 5, 32 unit(s)} 970 615 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 640 0 0 {name=MS5
W=40
L=0.15
nf=1
mult=1
ad=11.6
as=11.6
pd=80.58
ps=80.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 610 0 1 {name=l166 sig_type=std_logic lab=tap5}
C {lab_pin.sym} 1220 670 0 1 {name=l167 sig_type=std_logic lab=tap6}
C {lab_pin.sym} 1180 640 0 0 {name=l168 sig_type=std_logic lab=on5}
C {lab_pin.sym} 1220 640 0 1 {name=l169 sig_type=std_logic lab=gnd}
C {sky130_fd_pr/pfet_01v8.sym} 1500 605 0 0 {name=MI5P
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1520 575 0 1 {name=l170 sig_type=std_logic lab=vin}
C {lab_pin.sym} 1520 635 0 1 {name=l171 sig_type=std_logic lab=on5}
C {lab_pin.sym} 1480 605 0 0 {name=l172 sig_type=std_logic lab=code5}
C {lab_pin.sym} 1520 605 0 1 {name=l173 sig_type=std_logic lab=vin}
C {sky130_fd_pr/nfet_01v8.sym} 1500 675 0 0 {name=MI5N
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1520 645 0 1 {name=l174 sig_type=std_logic lab=on5}
C {lab_pin.sym} 1520 705 0 1 {name=l175 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1480 675 0 0 {name=l176 sig_type=std_logic lab=code5}
C {lab_pin.sym} 1520 675 0 1 {name=l177 sig_type=std_logic lab=gnd}
C {sky130_fd_pr/res_high_po_1p41.sym} 900 780 0 0 {name=RH[1:0]
L=2.31
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 900 750 0 1 {name=l178 sig_type=std_logic lab=tap6,tap6}
C {lab_pin.sym} 900 810 0 1 {name=l179 sig_type=std_logic lab=gnd,gnd}
C {lab_pin.sym} 880 780 0 0 {name=l180 sig_type=std_logic lab=gnd}
T {half step: two units in parallel} 970 755 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 780 0 0 {name=MSH
W=40
L=0.15
nf=1
mult=1
ad=11.6
as=11.6
pd=80.58
ps=80.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 750 0 1 {name=l181 sig_type=std_logic lab=tap6}
C {lab_pin.sym} 1220 810 0 1 {name=l182 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1180 780 0 0 {name=l183 sig_type=std_logic lab=cal}
C {lab_pin.sym} 1220 780 0 1 {name=l184 sig_type=std_logic lab=gnd}
T {shorts the half step while cal is high} 1270 755 0 0 0.18 0.18 {}
T {Comparator bias gating} 500 150 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -100 0 0 {name=MPG
W=2
L=0.15
nf=1
mult=1
ad=0.58
as=0.58
pd=4.58
ps=4.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 520 -130 0 1 {name=l185 sig_type=std_logic lab=mp4d}
C {lab_pin.sym} 520 -70 0 1 {name=l186 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 480 -100 0 0 {name=l187 sig_type=std_logic lab=cmpenb}
C {lab_pin.sym} 520 -100 0 1 {name=l188 sig_type=std_logic lab=vin}
T {2/0.15 drain switch: MP4 keeps its VSG, and 0.5 V of VSD at ss, 0 C} 570 -125 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 250 0 0 {name=MNG
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 520 220 0 1 {name=l189 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 520 280 0 1 {name=l190 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 480 250 0 0 {name=l191 sig_type=std_logic lab=cmpenb}
C {lab_pin.sym} 520 250 0 1 {name=l192 sig_type=std_logic lab=gnd}
T {minimum size: holds nbias at gnd while cmpen is low} 570 225 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 380 0 0 {name=MIGP
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 520 350 0 1 {name=l193 sig_type=std_logic lab=vin}
C {lab_pin.sym} 520 410 0 1 {name=l194 sig_type=std_logic lab=cmpenb}
C {lab_pin.sym} 480 380 0 0 {name=l195 sig_type=std_logic lab=cmpen}
C {lab_pin.sym} 520 380 0 1 {name=l196 sig_type=std_logic lab=vin}
T {inverter of cmpen, minimum size} 570 355 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 450 0 0 {name=MIGN
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 520 420 0 1 {name=l197 sig_type=std_logic lab=cmpenb}
C {lab_pin.sym} 520 480 0 1 {name=l198 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 480 450 0 0 {name=l199 sig_type=std_logic lab=cmpen}
C {lab_pin.sym} 520 450 0 1 {name=l200 sig_type=std_logic lab=gnd}
T {inverter of cmpen, minimum size} 570 425 0 0 0.18 0.18 {}
T {Antenna diodes} 500 550 0 0 0.25 0.25 {}
C {sky130_fd_pr/diode.sym} 500 650 0 0 {name=DAE
model=diode_pw2nd_05v5
area=2.025e11
perim=1.8e6
spiceprefix=X
}
C {lab_pin.sym} 500 680 0 1 {name=l201 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 500 620 0 1 {name=l202 sig_type=std_logic lab=cmpen}
T {0.45 x 0.45 antenna diode on the long cmpen lane} 570 635 0 0 0.18 0.18 {}
C {sky130_fd_pr/diode.sym} 500 750 0 0 {name=DA5
model=diode_pw2nd_05v5
area=2.025e11
perim=1.8e6
spiceprefix=X
}
C {lab_pin.sym} 500 780 0 1 {name=l203 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 500 720 0 1 {name=l204 sig_type=std_logic lab=code5}
T {0.45 x 0.45 antenna diode on the long code5 lane} 570 735 0 0 0.18 0.18 {}
C {sky130_fd_pr/diode.sym} 500 850 0 0 {name=DA4
model=diode_pw2nd_05v5
area=2.025e11
perim=1.8e6
spiceprefix=X
}
C {lab_pin.sym} 500 880 0 1 {name=l205 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 500 820 0 1 {name=l206 sig_type=std_logic lab=code4}
T {0.45 x 0.45 antenna diode on the long code4 lane} 570 835 0 0 0.18 0.18 {}
C {sky130_fd_pr/diode.sym} 500 950 0 0 {name=DA3
model=diode_pw2nd_05v5
area=2.025e11
perim=1.8e6
spiceprefix=X
}
C {lab_pin.sym} 500 980 0 1 {name=l207 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 500 920 0 1 {name=l208 sig_type=std_logic lab=code3}
T {0.45 x 0.45 antenna diode on the long code3 lane} 570 935 0 0 0.18 0.18 {}
C {sky130_fd_pr/diode.sym} 500 1050 0 0 {name=DA2
model=diode_pw2nd_05v5
area=2.025e11
perim=1.8e6
spiceprefix=X
}
C {lab_pin.sym} 500 1080 0 1 {name=l209 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 500 1020 0 1 {name=l210 sig_type=std_logic lab=code2}
T {0.45 x 0.45 antenna diode on the long code2 lane} 570 1035 0 0 0.18 0.18 {}
C {sky130_fd_pr/diode.sym} 500 1150 0 0 {name=DA1
model=diode_pw2nd_05v5
area=2.025e11
perim=1.8e6
spiceprefix=X
}
C {lab_pin.sym} 500 1180 0 1 {name=l211 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 500 1120 0 1 {name=l212 sig_type=std_logic lab=code1}
T {0.45 x 0.45 antenna diode on the long code1 lane} 570 1135 0 0 0.18 0.18 {}
C {sky130_fd_pr/diode.sym} 500 1250 0 0 {name=DA0
model=diode_pw2nd_05v5
area=2.025e11
perim=1.8e6
spiceprefix=X
}
C {lab_pin.sym} 500 1280 0 1 {name=l213 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 500 1220 0 1 {name=l214 sig_type=std_logic lab=code0}
T {0.45 x 0.45 antenna diode on the long code0 lane} 570 1235 0 0 0.18 0.18 {}
