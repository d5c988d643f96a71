v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------
vitreg_refstage.sch  diode-pair reference and noise filter
--------------------------------------------------------} -900 -1000 0 0 0.4 0.4 {}
C {iopin.sym} -860 -900 0 0 {name=p1 lab=vin}
C {iopin.sym} -860 -870 0 0 {name=p2 lab=gnd}
C {ipin.sym} -860 -840 0 0 {name=p3 lab=done}
C {ipin.sym} -860 -810 0 0 {name=p4 lab=pbias}
C {iopin.sym} -860 -780 0 0 {name=p5 lab=trim}
C {opin.sym} -860 -750 0 0 {name=p6 lab=vref}
C {opin.sym} -860 -720 0 0 {name=p7 lab=vflt}
T {Reference mirror and lvt pair} -400 -300 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 -200 0 0 {name=MP8
W=32
L=2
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
C {lab_pin.sym} -380 -230 0 1 {name=l8 sig_type=std_logic lab=vin}
C {lab_pin.sym} -380 -170 0 1 {name=l9 sig_type=std_logic lab=vref}
C {lab_pin.sym} -420 -200 0 0 {name=l10 sig_type=std_logic lab=pbias}
C {lab_pin.sym} -380 -200 0 1 {name=l11 sig_type=std_logic lab=vin}
T {32/2: twice the loop current, 20 uA} -330 -225 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -400 0 0 0 {name=MA
W=800
L=1
nf=40
mult=1
ad=116
as=121.8
pd=811.6
ps=852.18
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} -380 -30 0 1 {name=l12 sig_type=std_logic lab=vref}
C {lab_pin.sym} -380 30 0 1 {name=l13 sig_type=std_logic lab=mid}
C {lab_pin.sym} -420 0 0 0 {name=l14 sig_type=std_logic lab=vref}
C {lab_pin.sym} -380 0 0 1 {name=l15 sig_type=std_logic lab=mid}
T {800/1, 40 fingers: deep weak inversion for a low VGS, large area for low 1/f noise; body on source in deep n-well} -330 -25 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -400 200 0 0 {name=MB
W=800
L=1
nf=40
mult=1
ad=116
as=121.8
pd=811.6
ps=852.18
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} -380 170 0 1 {name=l16 sig_type=std_logic lab=mid}
C {lab_pin.sym} -380 230 0 1 {name=l17 sig_type=std_logic lab=trim}
C {lab_pin.sym} -420 200 0 0 {name=l18 sig_type=std_logic lab=mid}
C {lab_pin.sym} -380 200 0 1 {name=l19 sig_type=std_logic lab=trim}
T {matched to MA} -330 175 0 0 0.18 0.18 {}
T {Noise filter} 200 -300 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 -100 0 0 {name=RF[39:0]
L=100
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 -130 0 1 {name=l20 sig_type=std_logic lab=vref,rflt[38:0]}
C {lab_pin.sym} 200 -70 0 1 {name=l21 sig_type=std_logic lab=rflt[38:0],vflt}
C {lab_pin.sym} 180 -100 0 0 {name=l22 sig_type=std_logic lab=gnd}
T {40 x 0.35/100 in series, 4.0 MOhm (100 kOhm a unit in the sign-off models): a small CF keeps vref fast while bypassed} 270 -125 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 150 0 0 {name=CF model=cap_mim_m3_1 W=30 L=30 MF=6 spiceprefix=X}
C {lab_pin.sym} 200 120 0 1 {name=l23 sig_type=std_logic lab=vflt}
C {lab_pin.sym} 200 180 0 1 {name=l24 sig_type=std_logic lab=gnd}
T {6 x 30/30: corner below 5 kHz at low R and low C, 100 C} 270 125 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -100 0 0 {name=MP9
W=2
L=0.35
nf=1
mult=1
ad=0.58
as=0.58
pd=4.58
ps=4.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 520 -130 0 1 {name=l25 sig_type=std_logic lab=vref}
C {lab_pin.sym} 520 -70 0 1 {name=l26 sig_type=std_logic lab=vflt}
C {lab_pin.sym} 480 -100 0 0 {name=l27 sig_type=std_logic lab=done}
C {lab_pin.sym} 520 -100 0 1 {name=l28 sig_type=std_logic lab=vin}
T {2/0.35 bypass: conducts while done is low, off with done at vin} 570 -125 0 0 0.18 0.18 {}
