v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vitreg_erramp: error amplifier, NMOS pair, 4:3:1 load} -600 -520 0 0 0.4 0.4 {}
C {iopin.sym} -560 -420 0 0 {name=p1 lab=vin}
C {iopin.sym} -560 -390 0 0 {name=p2 lab=gnd}
C {ipin.sym} -560 -360 0 0 {name=p3 lab=ntail}
C {ipin.sym} -560 -330 0 0 {name=p4 lab=inp}
C {ipin.sym} -560 -300 0 0 {name=p5 lab=inn}
C {opin.sym} -560 -270 0 0 {name=p6 lab=gate}
C {sky130_fd_pr/pfet_01v8.sym} 0 -250 0 0 {name=M3
W=60
L=0.25
nf=12
mult=4
ad=8.7
as=10.15
pd=63.48
ps=74.06
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -280 0 1 {name=l7 sig_type=std_logic lab=vin}
C {lab_pin.sym} 20 -220 0 1 {name=l8 sig_type=std_logic lab=mirror}
C {lab_pin.sym} -20 -250 0 0 {name=l9 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 20 -250 0 1 {name=l10 sig_type=std_logic lab=vin}
T {4 x 60/0.25: diode on the inn side, pass unit and length} 60 -295 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 -250 0 0 {name=M4
W=60
L=0.25
nf=12
mult=3
ad=8.7
as=10.15
pd=63.48
ps=74.06
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 340 -280 0 1 {name=l11 sig_type=std_logic lab=vin}
C {lab_pin.sym} 340 -220 0 1 {name=l12 sig_type=std_logic lab=gate}
C {lab_pin.sym} 300 -250 0 0 {name=l13 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 340 -250 0 1 {name=l14 sig_type=std_logic lab=vin}
T {3 x 60/0.25: 3/4 of the inn-side current onto gate} 380 -295 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 -250 0 0 {name=M5
W=60
L=0.25
nf=12
mult=1
ad=8.7
as=10.15
pd=63.48
ps=74.06
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 660 -280 0 1 {name=l15 sig_type=std_logic lab=vin}
C {lab_pin.sym} 660 -220 0 1 {name=l16 sig_type=std_logic lab=gate}
C {lab_pin.sym} 620 -250 0 0 {name=l17 sig_type=std_logic lab=gate}
C {lab_pin.sym} 660 -250 0 1 {name=l18 sig_type=std_logic lab=vin}
T {1 x 60/0.25: diode, one pass unit, N = 40} 700 -295 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M2
W=400
L=1
nf=40
mult=1
ad=58
as=60.9
pd=411.6
ps=432.2
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 1 {name=l19 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 20 30 0 1 {name=l20 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 0 0 0 {name=l21 sig_type=std_logic lab=inn}
C {lab_pin.sym} 20 0 0 1 {name=l22 sig_type=std_logic lab=gnd}
T {400/1: weak inversion at 115 uA for gm, area for 1/f noise, VGS 0.62 to 0.73 V} 60 -45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 0 0 0 {name=M1
W=400
L=1
nf=40
mult=1
ad=58
as=60.9
pd=411.6
ps=432.2
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 340 -30 0 1 {name=l23 sig_type=std_logic lab=gate}
C {lab_pin.sym} 340 30 0 1 {name=l24 sig_type=std_logic lab=tail}
C {lab_pin.sym} 300 0 0 0 {name=l25 sig_type=std_logic lab=inp}
C {lab_pin.sym} 340 0 0 1 {name=l26 sig_type=std_logic lab=gnd}
T {400/1: matched to M2 as its own instance} 380 -45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 160 230 0 0 {name=M0
W=2
L=1
nf=1
mult=24
ad=0.58
as=0.58
pd=4.58
ps=4.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 180 200 0 1 {name=l27 sig_type=std_logic lab=tail}
C {lab_pin.sym} 180 260 0 1 {name=l28 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 140 230 0 0 {name=l29 sig_type=std_logic lab=ntail}
C {lab_pin.sym} 180 230 0 1 {name=l30 sig_type=std_logic lab=gnd}
T {24 x 2/1 ntail units: 240 uA tail at tt} 220 185 0 0 0.2 0.2 {}
C {capa.sym} 960 -120 0 0 {name=C1
m=1
value=5f
footprint=1206
device="wire load"}
C {lab_pin.sym} 960 -150 0 0 {name=l31 sig_type=std_logic lab=gate}
C {lab_pin.sym} 960 -90 0 0 {name=l32 sig_type=std_logic lab=gnd}
T {wire load} 980 -130 0 0 0.2 0.2 {}
C {capa.sym} 1080 -120 0 0 {name=C2
m=1
value=3f
footprint=1206
device="wire load"}
C {lab_pin.sym} 1080 -150 0 0 {name=l33 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 1080 -90 0 0 {name=l34 sig_type=std_logic lab=gnd}
T {wire load} 1100 -130 0 0 0.2 0.2 {}
C {capa.sym} 1200 -120 0 0 {name=C3
m=1
value=3f
footprint=1206
device="wire load"}
C {lab_pin.sym} 1200 -150 0 0 {name=l35 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1200 -90 0 0 {name=l36 sig_type=std_logic lab=gnd}
T {wire load} 1220 -130 0 0 0.2 0.2 {}
